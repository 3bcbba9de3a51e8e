* odds_detector_8, flat as signoff extracts it, storage nets only
.subckt odds_detector_8 CLK CAL DET VDD VSS VDDT
X0 xcalibrate_s2 xcalibrate_s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 xcalibrate_sf xcalibrate_s2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 xdetect_s2 xdetect_s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 xdetect_sf xdetect_s2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C0 control_end VSS 1f
C1 test_end VSS 1f
.ends
