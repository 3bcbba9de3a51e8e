# Case: no cell table

| Path | Holds |
|---|---|
| cells/ | sticks |
