# Shadrail cells beside the kit

Area from our LEF; delay and energy from our Liberty (characterised by shdchar, scripts/char)
and from the kit's sg13g2_stdcell Liberty, at one representative table point of both: input
transition = kit index 3 (0.174 ns), load = kit index 2 (0.0234 pF). Delay: static cells and kit
cells the first output's falling delay (cell_fall of the first arc); dual-rail cells the evaluate
edge (EVAL / CLK rising) to the falling rail. Energy: internal energy of one full output cycle,
without the load's C*V^2: static and kit cells rise + fall of the first arc; dual-rail cells one
pre-charge/evaluate(/discharge) cycle (both rails pre-charged, one evaluated, TDPL: the other
discharged) -- a dual-rail cell spends it every cycle, whatever the data.

## typ (mos_tt, 1.20 V, 25 C)

| cell | area um2 | delay ns | energy fJ | kit cell | kit area um2 | kit delay ns | kit energy fJ |
|---|---|---|---|---|---|---|---|
| shd_fill_1 | 1.81 | - | - | sg13g2_fill_1 | 1.8144 | - | - |
| shd_fill_2 | 3.63 | - | - | sg13g2_fill_2 | 3.6288 | - | - |
| shd_fill_4 | 7.26 | - | - | sg13g2_fill_4 | 7.2576 | - | - |
| shd_fill_8 | 14.52 | - | - | sg13g2_fill_8 | 14.5152 | - | - |
| shd_inv_x1 | 7.26 | 0.1683 | 3.15 | sg13g2_inv_1 | 5.4432 | 0.1519 | 3.37 |
| shd_sabl_and2_x1 | 23.59 | 0.4813 | 22.64 | sg13g2_and2_1 | 9.072 | 0.1698 | 12.27 |
| shd_sabl_inv_x1 | 19.96 | 0.4644 | 20.61 | sg13g2_inv_1 | 5.4432 | 0.1519 | 3.37 |
| shd_sabl_xor2_x1 | 30.84 | 0.5879 | 24.41 | sg13g2_xor2_1 | 14.5152 | 0.2003 | 9.82 |
| shd_tap | 5.44 | - | - | - | - | - | - |
| shd_tdpl_and2_x1 | 25.40 | 0.4320 | 17.88 | sg13g2_and2_1 | 9.072 | 0.1698 | 12.27 |
| shd_tdpl_inv_x1 | 19.96 | 0.4109 | 16.11 | sg13g2_inv_1 | 5.4432 | 0.1519 | 3.37 |

## slow (mos_ss, 1.08 V, 125 C)

| cell | area um2 | delay ns | energy fJ | kit cell | kit area um2 | kit delay ns | kit energy fJ |
|---|---|---|---|---|---|---|---|
| shd_fill_1 | 1.81 | - | - | sg13g2_fill_1 | 1.8144 | - | - |
| shd_fill_2 | 3.63 | - | - | sg13g2_fill_2 | 3.6288 | - | - |
| shd_fill_4 | 7.26 | - | - | sg13g2_fill_4 | 7.2576 | - | - |
| shd_fill_8 | 14.52 | - | - | sg13g2_fill_8 | 14.5152 | - | - |
| shd_inv_x1 | 7.26 | 0.2315 | 2.65 | sg13g2_inv_1 | 5.4432 | 0.2049 | 2.79 |
| shd_sabl_and2_x1 | 23.59 | 0.7713 | 18.22 | sg13g2_and2_1 | 9.072 | 0.2478 | 9.77 |
| shd_sabl_inv_x1 | 19.96 | 0.7454 | 16.70 | sg13g2_inv_1 | 5.4432 | 0.2049 | 2.79 |
| shd_sabl_xor2_x1 | 30.84 | 0.9579 | 19.62 | sg13g2_xor2_1 | 14.5152 | 0.2971 | 8.01 |
| shd_tap | 5.44 | - | - | - | - | - | - |
| shd_tdpl_and2_x1 | 25.40 | 0.6945 | 14.95 | sg13g2_and2_1 | 9.072 | 0.2478 | 9.77 |
| shd_tdpl_inv_x1 | 19.96 | 0.6627 | 13.50 | sg13g2_inv_1 | 5.4432 | 0.2049 | 2.79 |

## How the Liberty files model the phases (draft for the README)

The characteriser (shdchar: `scripts/char/char.tcl`, `charlib.tcl`, `libgen.tcl`) simulates every
table point of every arc of a cell in ngspice on the extracted netlist (`build/cells/<c>/ext/ctx_<c>.pex.spice`),
on the kit's own 7 x 7 index points (input transition x output load), one deck per load, ideal ramps
(20-80 % transition = kit's convention, delays 50-50 %), each instance with its own supply for energy.

- **Phase controls are clocks** (`clock : true`). TDPL: `EVAL` rising_edge -> the evaluated rail falls (data
  set up before evaluate); `DIS` rising_edge -> the rail still high falls (discharge); `PRE_N` falling_edge and
  `DIS` falling_edge -> both rails rise (pre-charge). The rails start rising as soon as `DIS` falls (the
  cross-coupled PMOS pair and its headers conduct with both rails low), so the pre-charge is characterised
  with `DIS`, `EVAL` and `PRE_N` falling together, as the phase scheme drops them 0.2 ns apart; the same table
  is given for both related pins. SABL: `CLK` rising_edge -> falling rail, `CLK` falling_edge -> rising rail.
- **Data rails -> output rails**: combinational, negative_unate, fall tables only: a rail rising completes
  the pull-down of one output rail; a domino output never rises on data. Which data rail completes which
  output rail, and with which other rails present, is read from the cell's Verilog model, so new cells need
  no table of their own. Each data arc is measured with the other rails set before evaluate and the rail
  under test arriving last.
- **Reset-before-evaluate constraint**: `setup_rising` of every data rail against `EVAL` (`CLK`),
  `fall_constraint` only (scalar, at mid slew and load): a rail left high from the previous cycle (the rails
  are high during discharge) must have fallen by then, or it pulls down the wrong output rail. Found by
  bisection (23 ps) on the latest fall that still evaluates correctly (the kept rail above 80 % VDD, the
  evaluated one below 20 %). A negative value means the rail may still be falling that long after the edge.
- **No hold constraint**: once a rail has fallen the cross-coupled pair holds it; a data rail may fall early
  (the next pre-charge does it anyway). There is no physical hold requirement to model.
- **Internal energy**: pre-charge energy (both rails, minus C*V^2 for each load charged) on the `PRE_N`
  (`CLK`) arc, evaluation energy on the `EVAL` / data arcs, discharge energy on the `DIS` arc. Leakage: mean
  supply power held 150 ns in pre-charge and in the evaluated state.

What Liberty cannot say, and these files therefore do not:
- that the two output rails carry one value (no `function` on dual-rail outputs; the value is which rail
  falls) and that exactly one of each input pair may rise per cycle (monotonic, one-hot rails);
- that an output is only valid between its evaluate edge and the discharge (TDPL) or pre-charge (SABL):
  an STA tool sees edge-launched arcs, not a validity window; a path from a pre-charge edge to an
  evaluate-edge check is what times the pre-charge;
- data-independent energy, the very property of the library: the internal-power tables give one number per
  arc, not the per-transition spread (reports/energy.md has that);
- the ordering of the three phase clocks (non-overlap) -- the SDC of a design must state the waveforms.
