kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "delay_stage_area"
figure = "odds_delay_1.area_um2"
max = 7.2576
