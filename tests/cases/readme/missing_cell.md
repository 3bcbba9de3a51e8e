# Case: the cell table without odds_tff_1

| Cell | Function | Size | Pins |
|---|---|---|---|
| odds_delay_1 | delay stage | 5 sites, 2.40 x 3.78 um | A, Y |
| odds_tdelay_1 | test-supply stage | 5 sites, 2.40 x 3.78 um | A, Y, VDDT |
| odds_sample_1 | sampler | 24 sites, 11.52 x 3.78 um | CLK, D, Q, QN |
| odds_dffn_1 | falling-edge flip-flop | 27 sites, 12.96 x 3.78 um | CLK, D, RN, Q, QN |
| odds_endtap | end slice | 2 sites, 0.96 x 3.78 um | none |
| odds_fill_1 | fill slice | 1 site, 0.48 x 3.78 um | none |
| odds_detector_8 | droop detector | 68 sites, 32.64 x 7.56 um | CLK, CAL, DET, VDDT |

Text after the table.
