* odds_detector_8 as a schematic, lines cut to one stage each
.subckt odds_sample_1 CLK D Q QN VDD VSS
xns s2 s1 VSS VSS sg13_lv_nmos w='0.74u' l='0.13u' ng='1' m='1'
xnsk sf s2 VSS VSS sg13_lv_nmos w='0.5u' l='0.13u' ng='1' m='1'
xnq Q s1 VSS VSS sg13_lv_nmos w='0.74u' l='0.13u' ng='1' m='1'
.ends
.subckt odds_detector_8 CLK CAL DET VDD VSS VDDT
xcontrol8 CLK control_end VDD VSS odds_delay_1
xcalibrate control_end test_end CAL calibrate_qn VDD VSS odds_sample_1
xtest6 CLK test_end VDD VSS VDDT odds_tdelay_1
xdetect test_end control_end DET detect_qn VDD VSS odds_sample_1
.ends
