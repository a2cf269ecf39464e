// santos_seq_cosim: santos_seq behind one input and one output vector, for
// ngspice's d_cosim with Icarus (simulation="ivlng"). d_cosim maps the first
// node of its input list to the vector's most significant bit, so the instance
// lists [clk_raw en fast wake] and [clk_out ready boost hold] in that order.
// The time unit equals the precision (1 ps) so that ivlng's tick length and
// Icarus's simulation ticks are the same whichever of the two it reads.
`timescale 1ps/1ps

module santos_seq_cosim (
  input  wire [3:0] din,   // {clk_raw, en, fast, wake}
  output wire [3:0] dout   // {clk_out, ready, boost, hold}
);

  santos_seq u_seq (
    .clk_raw (din[3]),
    .en      (din[2]),
    .fast    (din[1]),
    .wake    (din[0]),
    .clk_out (dout[3]),
    .ready   (dout[2]),
    .boost   (dout[1]),
    .hold    (dout[0])
  );

endmodule
