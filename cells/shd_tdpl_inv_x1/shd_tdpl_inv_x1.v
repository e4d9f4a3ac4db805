// shd_tdpl_inv_x1 -- TDPL inverter: Y = !A, Y_N = A in evaluate.
//
// Phase semantics, controls (PRE_N, EVAL, DIS):
//   (0,0,0) pre-charge : Y = Y_N = 1
//   (1,0,0) idle       : outputs hold (gap between phases)
//   (1,1,0) evaluate   : inputs start low; when a pull-down branch conducts
//                        (A high pulls Y, A_N high pulls Y_N) that rail falls
//                        and the cross-coupled pair holds the other high
//   (1,1,1) discharge  : Y = Y_N = 0
//   any other control combination, or both branches conducting before either
//   rail has fallen, gives X on both outputs.
`timescale 1ns/1ps
module shd_tdpl_inv_x1 (input A, A_N, PRE_N, EVAL, DIS, output reg Y, Y_N);
  // pull-down conditions, evaluated inside the always block (a continuous
  // assignment could lag the input change that triggers it)
  reg y_pd, yn_pd;
  initial begin Y = 1'bx; Y_N = 1'bx; end
  always @(A or A_N or PRE_N or EVAL or DIS) begin
    y_pd  = A;     // Y-side pull-down network conducts
    yn_pd = A_N;   // Y_N-side pull-down network conducts
    case ({PRE_N, EVAL, DIS})
      3'b000: begin Y = 1'b1; Y_N = 1'b1; end
      3'b100: ;
      3'b110: begin
        if (y_pd === 1'b1 && yn_pd === 1'b1 && Y === 1'b1 && Y_N === 1'b1)
          begin Y = 1'bx; Y_N = 1'bx; end
        else begin
          if (y_pd === 1'b1 && Y_N === 1'b1) Y = 1'b0;
          if (yn_pd === 1'b1 && Y === 1'b1) Y_N = 1'b0;
          if (y_pd === 1'bx || yn_pd === 1'bx) begin Y = 1'bx; Y_N = 1'bx; end
        end
      end
      3'b111: begin Y = 1'b0; Y_N = 1'b0; end
      default: begin Y = 1'bx; Y_N = 1'bx; end
    endcase
  end
endmodule
