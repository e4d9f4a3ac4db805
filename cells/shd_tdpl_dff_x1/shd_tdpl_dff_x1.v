// shd_tdpl_dff_x1 -- TDPL data flip-flop: Q = D of the previous cycle.
//
// One phase set for logic and registers, controls (PRE_N, EVAL, DIS):
//   (0,0,0) pre-charge : Q = Q_N = 1; the input stage pre-charges too
//   (1,0,0) idle       : outputs hold (gap between phases)
//   (1,1,0) evaluate   : the output inverter evaluates from the value the SR
//                        latch holds on entry (Q_N falls for a stored 1, Q
//                        falls for a stored 0); its cross-coupled pair keeps
//                        that result whatever the latch does later in the
//                        same phase.  The input inverter captures the first
//                        data rail to rise (D: 1, D_N: 0) and the latch takes
//                        that value; later input changes are ignored.
//   (1,1,1) discharge  : Q = Q_N = 0; the latch holds (set = reset = 1)
//   The (1,1,0) that follows discharge (DIS falls before EVAL) changes
//   nothing: both output rails stay low and the input stage is spent.
//   Any other control combination gives X on both outputs; both data rails
//   high before the input stage has evaluated make the stored value X.
//   Latency: D captured in cycle n appears on Q/Q_N in cycle n+1.
`timescale 1ns/1ps
module shd_tdpl_dff_x1 (input D, D_N, PRE_N, EVAL, DIS, output reg Q, Q_N);
  reg ql;     // SR latch (1 = stored one)
  reg spent;  // input stage has evaluated (or been discharged) this cycle
  initial begin Q = 1'bx; Q_N = 1'bx; ql = 1'bx; spent = 1'b0; end
  always @(D or D_N or PRE_N or EVAL or DIS) begin
    case ({PRE_N, EVAL, DIS})
      3'b000: begin Q = 1'b1; Q_N = 1'b1; spent = 1'b0; end
      3'b100: ;
      3'b110: begin
        // output inverter first: it decides from the value held on entry
        if (Q === 1'b1 && Q_N === 1'b1) begin
          if (ql === 1'b1) Q_N = 1'b0;
          else if (ql === 1'b0) Q = 1'b0;
          else begin Q = 1'bx; Q_N = 1'bx; end
        end
        // then the input inverter captures the first data rail
        if (!spent) begin
          if (D === 1'b1 && D_N === 1'b1) begin ql = 1'bx; spent = 1'b1; end
          else if (D === 1'b1) begin ql = 1'b1; spent = 1'b1; end
          else if (D_N === 1'b1) begin ql = 1'b0; spent = 1'b1; end
          else if (D === 1'bx || D_N === 1'bx) ql = 1'bx;
        end
      end
      3'b111: begin Q = 1'b0; Q_N = 1'b0; spent = 1'b1; end
      default: begin Q = 1'bx; Q_N = 1'bx; end
    endcase
  end
endmodule
