//------------------------------------------------------------------------------
// santos_seq_cosim.sv  santos_seq behind vectors for ngspice's d_cosim
//------------------------------------------------------------------------------
// d_cosim maps the first node of its input list to the vector's most significant
// bit. The time unit equals the precision (1 ps), so that ivlng's tick and
// Icarus's ticks agree whichever of the two it reads.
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
