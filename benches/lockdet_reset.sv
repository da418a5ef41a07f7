// ----------------------------------------------------------------------------
// lockdet_reset.sv    lock detector outputs known after RUN low
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module lockdet_reset;

  localparam real HALF_NS = 125.0;

  // ------------------------------------------------------------------ detectors
  // Every input starts unknown. The first detector sees RUN fall with REFI
  // and SLIP still unknown, the second sees REFI running before RUN falls.
  logic refi_a, run_a, slip_a, ready_a;
  logic refi_b, run_b, slip_b, ready_b;

  dubramp_lockdet detector_a (.clk(refi_a), .run(run_a), .slip(slip_a), .clk_ready(ready_a));
  dubramp_lockdet detector_b (.clk(refi_b), .run(run_b), .slip(slip_b), .clk_ready(ready_b));

  // ------------------------------------------------------------------ checks
  int checks          = 0;
  int unknown_outputs = 0;

  task automatic expect_known(input string where);
    checks += 2;
    if ($isunknown(ready_a)) begin
      unknown_outputs++;
      $display("UNKNOWN %0.3f ns: detector a CLK_READY %b, %s", $realtime, ready_a, where);
    end
    if ($isunknown(ready_b)) begin
      unknown_outputs++;
      $display("UNKNOWN %0.3f ns: detector b CLK_READY %b, %s", $realtime, ready_b, where);
    end
  endtask

  // ------------------------------------------------------------------ stimulus
  initial begin
    // power-up
    #40.0 run_a = 1'b0;
    #10.0 refi_b = 1'b0;
    #(HALF_NS) refi_b = 1'b1;
    #(HALF_NS) refi_b = 1'b0;
    #20.0 run_b = 1'b0;

    // RUN low, REFI and SLIP unknown
    #0.1  expect_known("just after RUN fell");
    #50.0 expect_known("RUN low, REFI and SLIP unknown");

    // REFI starts while RUN is low, SLIP still unknown
    refi_a = 1'b0;
    refi_b = 1'b0;
    repeat (3) begin
      #(HALF_NS) {refi_a, refi_b} = 2'b11;
      #1.0       expect_known("REFI edge, RUN low, SLIP unknown");
      #(HALF_NS - 1.0) {refi_a, refi_b} = 2'b00;
    end

    // SLIP known, then RUN released between edges
    {slip_a, slip_b} = 2'b11;
    #(HALF_NS) {refi_a, refi_b} = 2'b11;
    #1.0       expect_known("REFI edge, SLIP high");
    #99.0      {run_a, run_b} = 2'b11;
    #1.0       expect_known("RUN released");
    #(HALF_NS - 101.0) {refi_a, refi_b} = 2'b00;

    // count to CLK_READY and clear it again
    {slip_a, slip_b} = 2'b00;
    repeat (6) begin
      #(HALF_NS) {refi_a, refi_b} = 2'b11;
      #1.0       expect_known("counting");
      #(HALF_NS - 1.0) {refi_a, refi_b} = 2'b00;
    end
    #50.0 {run_a, run_b} = 2'b00;
    #0.1  expect_known("RUN low after CLK_READY");

    // RUN low while SLIP goes unknown again
    {slip_a, slip_b} = 2'bxx;
    repeat (2) begin
      #(HALF_NS) {refi_a, refi_b} = 2'b11;
      #1.0       expect_known("REFI edge, RUN low, SLIP unknown again");
      #(HALF_NS - 1.0) {refi_a, refi_b} = 2'b00;
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("lockdet_reset complete");
    $finish;
  end

endmodule
