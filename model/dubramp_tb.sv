// ----------------------------------------------------------------------------
// dubramp_tb.sv    model cold lock, wake and lock from the window ends
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module dubramp_tb;

  localparam real REF_PERIOD_NS = 250.0;
  localparam real REF_START_NS  = 50.0;
  localparam real EN_RISE_NS    = 200.0;
  localparam real STOP_NS       = 40000.0;
  localparam real RECORD_NS     = 5.0;
  // EN falls 3 ns after reference edge 42, inside a CLK pulse, and rises
  // 62 ns after an edge, as in the transistor wake bench
  localparam int  SLEEP_EDGE    = 42;
  localparam real SLEEP_AFTER   = 3.0;
  localparam real WAKE_AFTER    = 62.0;
  // VCTRL is read once the last pump pulse has spread from C2 into C1
  localparam real SETTLE_NS     = 1000.0;
  // locked window of the transistor loop bench, from 2 us to 7 us after ready
  localparam real LOCK_FROM_NS  = 2000.0;
  localparam real LOCK_SPAN_NS  = 5000.0;
  localparam real LOCK_STEP_NS  = 1.0;

  logic  ref_clock = 1'b0;
  logic  en        = 1'b0;
  logic  clk, clk_ready;
  real   vctrl;
  real   sleep_us, vctrl_start, t_sleep, t_wake, v_asleep, v_waking, vctrl_sum;
  int    record = 0;
  string case_name, record_name;

  dubramp_model dut (
    .REF       (ref_clock),
    .EN        (en),
    .CLK       (clk),
    .CLK_READY (clk_ready),
    .VCTRL     (vctrl)
  );

  // ------------------------------------------------------------ stimulus
  initial begin
    #(REF_START_NS * 1ns);
    forever begin
      ref_clock = 1'b1;
      #(REF_PERIOD_NS / 2 * 1ns);
      ref_clock = 1'b0;
      #(REF_PERIOD_NS / 2 * 1ns);
    end
  end

  // ------------------------------------------------------------ VCTRL record
  initial
    if ($value$plusargs("vctrl_file=%s", record_name)) begin
      record = $fopen(record_name, "w");
      if (record == 0) $fatal(1, "dubramp_tb: cannot open %s", record_name);
      forever begin
        $fdisplay(record, "%.3f %.6f", $realtime, vctrl);
        #(RECORD_NS * 1ns);
      end
    end

  // ------------------------------------------------------------ ready or stop
  task automatic wait_ready(input real from_ns, input string label);
    fork
      @(posedge clk_ready);
      #(STOP_NS * 1ns);
    join_any
    disable fork;
    if (!clk_ready)
      $fatal(1, "dubramp_tb: CLK_READY never rose in %0.0f ns (%s)", STOP_NS, label);
    $display("%s = %.4f", label, ($realtime - from_ns) / REF_PERIOD_NS);
  endtask

  // ------------------------------------------------------------ cases
  initial begin
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "dubramp_tb: +case=cold, sleep, low or high is missing");

    if (case_name == "cold") begin
      #(EN_RISE_NS * 1ns);
      en = 1'b1;
      wait_ready(EN_RISE_NS, "model_ready_cycles");
      #(LOCK_FROM_NS * 1ns);
      vctrl_sum = 0.0;
      for (int i = 0; i < int'(LOCK_SPAN_NS / LOCK_STEP_NS); i++) begin
        vctrl_sum += vctrl;
        #(LOCK_STEP_NS * 1ns);
      end
      $display("model_vctrl_lock_v = %.4f", vctrl_sum / (LOCK_SPAN_NS / LOCK_STEP_NS));
    end else if (case_name == "sleep") begin
      if (!$value$plusargs("sleep_us=%f", sleep_us)) sleep_us = 1000.0;
      $display("model_sleep_us = %.1f", sleep_us);
      t_sleep = REF_START_NS + SLEEP_EDGE * REF_PERIOD_NS + SLEEP_AFTER;
      t_wake  = REF_START_NS + (SLEEP_EDGE + $rtoi(sleep_us * 1e3 / REF_PERIOD_NS)) * REF_PERIOD_NS
                + WAKE_AFTER;

      #(EN_RISE_NS * 1ns);
      en = 1'b1;
      wait_ready(EN_RISE_NS, "model_ready_cycles");
      if ($realtime > t_sleep)
        $fatal(1, "dubramp_tb: no lock before sleep at %0.1f ns", t_sleep);

      #((t_sleep - $realtime) * 1ns);
      en = 1'b0;
      #(SETTLE_NS * 1ns);
      v_asleep = vctrl;
      #((t_wake - $realtime) * 1ns);
      v_waking = vctrl;
      en = 1'b1;
      wait_ready(t_wake, "model_wake_ready_cycles");
      $display("model_droop_mv = %.4f", 1e3 * (v_asleep - v_waking));
    end else if (case_name == "low" || case_name == "high") begin
      vctrl_start = (case_name == "low") ? 0.45 : 1.05;
      dut.vctrl_start = vctrl_start;
      $display("model_vctrl_start_v = %.3f", vctrl_start);
      #(EN_RISE_NS * 1ns);
      en = 1'b1;
      wait_ready(EN_RISE_NS, "model_ready_cycles");
      $display("model_vctrl_ready_v = %.4f", vctrl);
    end else
      $fatal(1, "dubramp_tb: unknown case %s", case_name);

    if (record != 0) $fclose(record);
    $finish;
  end

endmodule
