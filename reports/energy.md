# Energy per cycle, extracted netlists

Bench (scripts/sim/bench.tcl): every input transition (de Bruijn sequence), each input pair driven
by a real driver of the same style and two shd_inv_x1; energy from the supply of the cell under
test only, integrated over each 9.0 ns cycle. Loads: *case* = asserted rail Y 4 fF to VDD +
1.5 fF to VSS, negated rail Y_N 0.5 fF + 1 fF (the flip-flop paper's case study); *swap* = the two
rails' loads exchanged; *double* = all doubled. typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C.
NED = (Emax-Emin)/Emax, NSD = sigma/mean, dE = Emax-Emin. These are comparisons, not pass marks.
Delay: data-to-output (last input rail rising to the falling output rail, 50%).

| cell | corner | loads | mean fJ | Emin fJ | Emax fJ | dE fJ | NED % | NSD % | delay ps |
|---|---|---|---|---|---|---|---|---|---|
| shd_tdpl_inv_x1 | typ | case | 28.202 | 28.164 | 28.239 | 0.075 | 0.26 | 0.13 | 130 |
| shd_tdpl_inv_x1 | typ | swap | 28.202 | 28.189 | 28.215 | 0.026 | 0.09 | 0.04 | 145 |
| shd_tdpl_inv_x1 | typ | double | 37.824 | 37.377 | 38.271 | 0.894 | 2.34 | 1.18 | 98 |
| shd_tdpl_inv_x1 | slow | case | 23.013 | 22.983 | 23.043 | 0.060 | 0.26 | 0.13 | 218 |

## Energy per transition (fJ), case loads

- shd_tdpl_inv_x1 typ: 0>0: 28.164, 0>1: 28.236, 1>1: 28.239, 1>0: 28.167
- shd_tdpl_inv_x1 slow: 0>0: 22.983, 0>1: 23.041, 1>1: 23.043, 1>0: 22.985
