# Case: a header and no rows

| Cell | Function | Size | Pins |
|---|---|---|---|

Text.
