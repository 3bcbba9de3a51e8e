# Case: two cell tables

| Cell | Function | Size | Pins |
|---|---|---|---|
| odds_delay_1 | delay stage | 5 sites, 2.40 x 3.78 um | A, Y |

| Cell | Function | Size | Pins |
|---|---|---|---|
| odds_sample_1 | sampler | 24 sites, 11.52 x 3.78 um | CLK, D, Q, QN |
