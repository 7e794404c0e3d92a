.subckt albedo_cmp inp inn oos clk_cmp bias_pd cmp_en cmp_fast dcmp vdda vss
xbias bias_pd vbn vcmi vdda vss albedo_bias
xpre1 inp inn oos vbn vcmi cmp_en cmp_fast midp midn vdda vss albedo_preamp1
xpre2 midp midn oos vbn vcmi cmp_en cmp_fast latp latn vdda vss albedo_preamp2
xlatch latp latn clk_cmp vbn cmp_en cmp_fast dcmp vdda vss albedo_latch

* estimated wire loads
cw1 midp vss 5f ; short route between the preamps
cw2 midn vss 5f ; short route between the preamps
cw3 latp vss 5f ; preamp to latch
cw4 latn vss 5f ; preamp to latch
cw5 vbn vss 20f ; tail gate line to both preamps
cw6 vcmi vss 20f ; reset level to four switches
.ends
