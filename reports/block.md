# Routed test block (shd_block)

Netlist: tests/cases/block_gen.tcl (every logic cell of the library at least once, domino chains
joined by static inverters); plain OpenROAD (scripts/openroad/block.tcl): floorplan on CoreSite,
shd_tap every 20 um in each row and at both row ends (LU.a/LU.b: 20 um to a tie), our own PDN
(Metal1 followpins, Metal4 straps, Metal4/Metal5 ring, Metal5 pins), placement, global and
detailed routing (Metal2-Metal5), shd_fill_* fillers. Nothing else is inserted.

| figure | value |
|---|---|
| die | 60.48 x 64.26 um |
| core | 40.32 x 41.58 um |
| logic cell area | 192.33 um2 |
| tap cell area | 261.27 um2 |
| utilisation (logic + taps / core) | 27.1 % |
| signal wirelength (detailed routes) | 627.9 um |
| routing DRC violations (TritonRoute) | 0 |
| instances per master | shd_fill_1 14, shd_fill_2 18, shd_fill_4 22, shd_fill_8 67, shd_inv_x1 10, shd_sabl_and2_x1 1, shd_sabl_inv_x1 1, shd_sabl_xor2_x1 1, shd_tap 48, shd_tdpl_and2_x1 1, shd_tdpl_inv_x1 1 |
| library cells not in the block | none |
| kit DRC (run_drc.py --no_density, merged GDS) | FAIL, 6 errors |
| kit KLayout LVS (deep, write_cdl + cell CDLs) | klayout FAIL status=FAIL errors=1 outcome=Comparison mode: FAIL (netlists do not match). |
| OpenSTA warnings about our cells | 0 |
| worst setup slack typ / slow (OpenSTA, extracted RC) | 2.7674 / 2.6798 ns |
| worst hold slack typ / slow | 0.2909 / 0.4171 ns |

Clocks (tests/cases SDC): pre_n, eval, dis at 9 ns with the bench's phase times, clk for SABL.

## Run time of each step (last build, seconds)

| step | s |
|---|---|
| netlist | 0.014 |
| or_read | 0.038 |
| or_floorplan | 0.009 |
| or_tapcell | 0.0 |
| or_pdn | 0.006 |
| or_place | 0.006 |
| or_global_route | 0.089 |
| or_detailed_route | 31.373 |
| or_fill | 0.002 |
| or_write | 0.005 |
| or_timing | 0.023 |
| or_total | 31.556 |
| gds | 0.155 |
| drc | 19.041 |
| lvs | 4.009 |
| sta | 0.066 |
| characterisation (22 cell-corners, summed) | 1671.3 |
