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
