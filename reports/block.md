# Routed test block (shd_block)

Netlist: tests/cases/block_gen.tcl (every logic cell of the library at least once, domino chains
joined by static inverters, the phase generator driving the TDPL phase lines from the port ck);
plain OpenROAD (scripts/openroad/block.tcl): floorplan on CoreSite, shd_tap at both row ends and in
a checkerboard spaced for the widest cell with every Activ within 20 um of a tie (LU.a/LU.b), our
own PDN (Metal4/Metal5 ring outside the core feeding the Metal1 rails; no straps over the cells,
which use Metal2-Metal4 inside), placement, global and detailed routing (Metal2-Metal5),
shd_fill_* fillers. Nothing else is inserted.

| figure | value |
|---|---|
| die | 65.76 x 64.26 um |
| core | 45.6 x 41.58 um |
| logic cell area | 524.36 um2 |
| tap cell area | 190.51 um2 |
| utilisation (logic + taps / core) | 37.7 % |
| signal wirelength (detailed routes) | 729.6 um |
| routing DRC violations (TritonRoute) | 0 |
| instances per master | shd_fill_1 21, shd_fill_2 17, shd_fill_4 21, shd_fill_8 64, shd_inv_x1 7, shd_inv_x2 7, shd_sabl_and2_x1 1, shd_sabl_inv_x1 1, shd_sabl_xor2_x1 1, shd_tap 35, shd_tdpl_and2_x1 1, shd_tdpl_dff_x1 1, shd_tdpl_inv_x1 1, shd_tdpl_phgen_x1 1, shd_tdpl_xor2_x1 1 |
| library cells not in the block | none |
| kit DRC (run_drc.py --no_density, main and extra rules, merged GDS) | clean, 0 errors |
| kit KLayout LVS (deep, write_cdl + cell CDLs) | klayout PASS status=PASS errors=0 outcome=Comparison mode: PASS (netlists match). |
| OpenSTA warnings about our cells | 0 |
| worst setup slack typ / slow (OpenSTA, extracted RC) | 1.8917 / 1.2581 ns |
| worst hold slack typ / slow | 0.1276 / 0.1949 ns |

Clocks (generated SDC): pre_n, eval, dis with the benches' 9 ns phase times, defined on the phase
generator's outputs (its own clock ck at 3 ns), clk for SABL. Slack comes from the Liberty files as
they stand: a cell they lack is a black box to OpenSTA (counted as a warning above).

## Run time of each step (last build, seconds)

| step | s |
|---|---|
| netlist | 0.036 |
| route | 0.484 |
| or_read | 0.048 |
| or_floorplan | 0.004 |
| or_tapcell | 0.002 |
| or_pdn | 0.005 |
| or_place | 0.198 |
| or_global_route | 0.096 |
| or_detailed_route | 139.597 |
| or_fill | 0.004 |
| or_write | 0.009 |
| or_timing | 0.038 |
| or_total | 140.01 |
| sta | 0.116 |
| gds | 0.241 |
| lvs | 6.888 |
| drc | 40.468 |
| characterisation (30 cell-corners, summed) | 1196.1 |
