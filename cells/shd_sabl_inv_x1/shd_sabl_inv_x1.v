// shd_sabl_inv_x1 -- SABL inverter: Y = !A, Y_N = A while CLK = 1.
//
// Phase semantics:
//   CLK = 0  pre-charge : Y = Y_N = 1
//   CLK = 1  evaluate   : inputs start low; when a pull-down branch conducts
//                         (A high pulls Y, A_N high pulls Y_N) that rail falls
//                         and the sense amplifier holds the other high
//   both branches conducting before either rail fell, or CLK unknown: X.
`timescale 1ns/1ps
module shd_sabl_inv_x1 (input A, A_N, CLK, output reg Y, Y_N);
  // pull-down conditions, evaluated inside the always block (a continuous
  // assignment could lag the input change that triggers it)
  reg y_pd, yn_pd;
  initial begin Y = 1'bx; Y_N = 1'bx; end
  always @(A or A_N or CLK) begin
    y_pd  = A;
    yn_pd = A_N;
    if (CLK === 1'b0) begin Y = 1'b1; Y_N = 1'b1; end
    else if (CLK === 1'b1) begin
      if (y_pd === 1'b1 && yn_pd === 1'b1 && Y === 1'b1 && Y_N === 1'b1)
        begin Y = 1'bx; Y_N = 1'bx; end
      else begin
        if (y_pd === 1'b1 && Y_N === 1'b1) Y = 1'b0;
        if (yn_pd === 1'b1 && Y === 1'b1) Y_N = 1'b0;
        if (y_pd === 1'bx || yn_pd === 1'bx) begin Y = 1'bx; Y_N = 1'bx; end
      end
    end
    else begin Y = 1'bx; Y_N = 1'bx; end
  end
endmodule
