# Case: one cell listed twice

| Cell | Function | Size | Pins |
|---|---|---|---|
| odds_delay_1 | delay stage | 5 sites, 2.40 x 3.78 um | A, Y |
| odds_delay_1 | delay stage | 5 sites, 2.40 x 3.78 um | A, Y |
