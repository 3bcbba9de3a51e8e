# Case: a size in the wrong form

| Cell | Function | Size | Pins |
|---|---|---|---|
| odds_delay_1 | delay stage | 2.40 um | A, Y |
