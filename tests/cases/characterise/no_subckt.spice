* odds_endtap, extracted by Magic
.subckt odds_endtap VDD VSS
.ends odds_endtap
