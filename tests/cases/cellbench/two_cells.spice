* two cells with their ports, bodies left out
.subckt odds_delay_1 A Y VDD VSS
.ends
.SUBCKT sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS w=1u
.ends
