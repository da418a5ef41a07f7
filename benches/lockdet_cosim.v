// ----------------------------------------------------------------------------
// lockdet_cosim.v    d_cosim wrapper of the lock detector
// ----------------------------------------------------------------------------

// d_cosim maps the first node of an A-device vector to the most significant
// bit, and quantises events to the timescale's unit, so 1 ps is used.
`timescale 1ps/1ps

module lockdet_cosim (
  input  wire [2:0] in,    // {clk, run, slip}
  output wire [0:0] out    // {clk_ready}
);

  dubramp_lockdet detector (
    .clk       (in[2]),
    .run       (in[1]),
    .slip      (in[0]),
    .clk_ready (out[0])
  );

endmodule
