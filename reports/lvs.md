# LVS against the hand-written schematics

Each cell in its row context (taps tie its wells); KLayout: the kit's sg13g2.lvs in deep mode,
verdict read from its status and error count; netgen: Magic extraction with the kit's setup,
verdict read from its final result.

| cell | KLayout | netgen |
|---|---|---|
| shd_fill_1 | FAIL | FAIL |
| shd_fill_2 | FAIL | FAIL |
| shd_fill_4 | FAIL | FAIL |
| shd_fill_8 | FAIL | FAIL |
| shd_inv_x1 | PASS | PASS |
| shd_tap | FAIL | FAIL |
| shd_tdpl_inv_x1 | PASS | PASS |
