* odds_detector_8, flat, with the storage nets under other names
.subckt odds_detector_8 CLK CAL DET VDD VSS VDDT
X0 n12 n11 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n13 n12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C0 control_end VSS 1f
C1 test_end VSS 1f
.ends
