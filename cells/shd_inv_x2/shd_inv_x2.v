// shd_inv_x2 -- static CMOS inverter placed between domino stages,
// twice the drive of shd_inv_x1.
`timescale 1ns/1ps
module shd_inv_x2 (input A, output Y);
  assign Y = ~A;
endmodule
