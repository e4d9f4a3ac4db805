// shd_tdpl_phgen_x1 -- three-phase generator for TDPL: PRE_N, EVAL, DIS
// from one base clock CK at three times the TDPL cycle rate.
//
// State (A, B) of two rising-edge flip-flops, next A = B & !A, next B = !A:
//   00 -> 01 -> 11 -> 00 ...   (10 -> 00: self-starting from any state)
// One TDPL cycle is three CK periods:
//   state 00 : pre-charge   PRE_N = 0, EVAL = 0, DIS = 0
//   state 01 : evaluate     PRE_N = 1, EVAL = 1, DIS = 0
//   state 11 : discharge    PRE_N = 1, EVAL = 1, DIS = 1 (EVAL held)
// The outputs interlock, each one waiting for the lines it must not
// overlap (the cell's gates compute the same functions):
//   PRE_N = B | EVAL | DIS      (PRE_N falls only after EVAL and DIS fell)
//   EVAL  = (B & PRE_N) | DIS   (EVAL rises only after PRE_N rose, and
//                                falls only after DIS fell)
//   DIS   = A & EVAL            (DIS only inside EVAL)
// The delays below stand for the driver chains; they only order the edges.
// The state is unknown (X) until the bench or a testbench sets it: the
// circuit settles into one of the three phases at power-up.
`timescale 1ns/1ps
module shd_tdpl_phgen_x1 (input CK, output PRE_N, EVAL, DIS);
  reg A, B;
  initial begin A = 1'bx; B = 1'bx; end
  always @(posedge CK) begin
    A <= B & ~A;
    B <= ~A;
  end
  assign #0.1 PRE_N = B | EVAL | DIS;
  assign #0.1 EVAL  = (B & PRE_N) | DIS;
  assign #0.1 DIS   = A & EVAL;
endmodule
