# Case: a row with a column missing

| Cell | Function | Size | Pins |
|---|---|---|---|
| odds_delay_1 | delay stage | A, Y |
