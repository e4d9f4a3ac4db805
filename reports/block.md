# Routed test block (shd_block)

Netlist: tests/cases/block_gen.tcl (every logic cell of the library at least once, domino chains
joined by static inverters, the phase generator driving the TDPL phase lines from the port ck);
plain OpenROAD (scripts/openroad/block.tcl): floorplan on CoreSite, shd_tap at both row ends and in
a checkerboard spaced for the widest cell with every Activ within 20 um of a tie (LU.a/LU.b), our
own PDN (Metal4/Metal5 ring outside the core feeding the Metal1 rails; no straps over the cells,
which use Metal2-Metal4 inside), placement, global and detailed routing (Metal2-Metal5),
shd_fill_* fillers. Nothing else is inserted.

**Not routed:** build/block/route.log: the router cannot reach shd_tdpl_dff_x1 pin D (instance u11_tdpl_dff_x1) has no access point; shd_tdpl_xor2_x1 pin EVAL (instance u8_tdpl_xor2_x1) has no access point (cell layout: cells/<cell>/<cell>.tcl)

| figure | value |
|---|---|
| die | - x - um |
| core | - x - um |
| logic cell area | - um2 |
| tap cell area | - um2 |
| utilisation (logic + taps / core) | - % |
| signal wirelength (detailed routes) | - um |
| routing DRC violations (TritonRoute) | - |
| instances per master |  |
| library cells not in the block | - (not routed) |
| kit DRC (run_drc.py --no_density, main and extra rules, merged GDS) | not run |
| kit KLayout LVS (deep, write_cdl + cell CDLs) | not run |
| OpenSTA warnings about our cells | - |
| worst setup slack typ / slow (OpenSTA, extracted RC) | - / - ns |
| worst hold slack typ / slow | - / - ns |

Clocks (generated SDC): pre_n, eval, dis with the benches' 9 ns phase times, defined on the phase
generator's outputs (its own clock ck at 3 ns), clk for SABL. Slack comes from the Liberty files as
they stand: a cell they lack is a black box to OpenSTA (counted as a warning above).

## Run time of each step (last build, seconds)

| step | s |
|---|---|
| netlist | 0.036 |
| route | 25.858 |
| characterisation (30 cell-corners, summed) | 3107.5 |
