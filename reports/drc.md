# Kit DRC (run_drc.py --no_density, main and extra rules)

Each cell between two `shd_tap` cells; tap and fill cells also alone;
the abutment array holds every cell beside every other, rows flipped as a placer does.

| cell | context | errors | verdict |
|---|---|---|---|
| shd_fill_1 | tap|shd_fill_1|tap | 0 | clean |
| shd_fill_1 | shd_fill_1 alone | 0 | clean |
| shd_fill_2 | tap|shd_fill_2|tap | 0 | clean |
| shd_fill_2 | shd_fill_2 alone | 0 | clean |
| shd_fill_4 | tap|shd_fill_4|tap | 0 | clean |
| shd_fill_4 | shd_fill_4 alone | 0 | clean |
| shd_fill_8 | tap|shd_fill_8|tap | 0 | clean |
| shd_fill_8 | shd_fill_8 alone | 0 | clean |
| shd_inv_x1 | tap|shd_inv_x1|tap | 0 | clean |
| shd_tap | tap|shd_tap|tap | 0 | clean |
| shd_tap | shd_tap alone | 0 | clean |
| shd_tdpl_inv_x1 | tap|shd_tdpl_inv_x1|tap | 0 | clean |
| (all) | abutment array of 7 cells | 0 | clean |
