# LVS against the hand-written schematics

Each cell in its row context (taps tie its wells); KLayout: the kit's sg13g2.lvs in deep mode,
verdict read from its status and error count; netgen: Magic extraction with the kit's setup,
verdict read from its final result.

| cell | KLayout | netgen |
|---|---|---|
| shd_fill_1 | PASS | PASS |
| shd_fill_2 | PASS | PASS |
| shd_fill_4 | PASS | PASS |
| shd_fill_8 | PASS | PASS |
| shd_inv_x1 | PASS | PASS |
| shd_inv_x2 | PASS | PASS |
| shd_sabl_and2_x1 | PASS | PASS |
| shd_sabl_inv_x1 | PASS | PASS |
| shd_sabl_xor2_x1 | PASS | PASS |
| shd_tap | PASS | PASS |
| shd_tdpl_and2_x1 | PASS | PASS |
| shd_tdpl_dff_x1 | PASS | PASS |
| shd_tdpl_inv_x1 | PASS | PASS |
| shd_tdpl_phgen_x1 | PASS | PASS |
| shd_tdpl_xor2_x1 | PASS | PASS |
