// ----------------------------------------------------------------------------
// dubramp_lockdet.sv    lock detector releasing CLK_READY
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module dubramp_lockdet (
  input  logic clk,        // REFI
  input  logic run,        // low clears the detector
  input  logic slip,       // last compare fell outside the lock window
  output logic clk_ready
);

  // ------------------------------------------------------------ agreement count
  // count holds the number of consecutive SLIP-free samples, up to three.
  // The fourth raises clk_ready, which then holds until run falls.
  logic [1:0] count;

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      count     <= 2'd0;
      clk_ready <= 1'b0;
    end else if (!clk_ready) begin
      if (slip)
        count <= 2'd0;
      else if (count == 2'd3)
        clk_ready <= 1'b1;
      else
        count <= count + 2'd1;
    end
  end

endmodule
