// shd_inv_x1 -- static CMOS inverter placed between domino stages.
`timescale 1ns/1ps
module shd_inv_x1 (input A, output Y);
  assign Y = ~A;
endmodule
