# Case: sizes that disagree with the LEF

| Cell | Function | Size | Pins |
|---|---|---|---|
| odds_delay_1 | delay stage | 6 sites, 2.88 x 3.78 um | A, Y |
| odds_sample_1 | sampler | 23 sites, 11.52 x 3.78 um | CLK, D, Q, QN |
