* pa405_core: the 405 MHz leaves with the shared bias and decoupling cells

* The coils are bondwires in the package model, so only their die ends
* are pins here: ld (driver drain) and lc (stage drain), and the landings
* ld_1 and ld_2 of Ld's inner pads, which nothing on the die joins.
.subckt pa405_core rfin ld_1 ld_2 ld lc rfout vdd vdd_pa vss vss_pa pd bias_code0 bias_code1 bias_code2
xmatchin rfin g3 vss pa405_imatch
xdriver g3 ld vcas vrep_drv gclamp vss vdd d3 pa405_driver
xstage ld lc vcas vrep_pa gclamp vss g1 d1 vss_pa g2 pa405_stage
xmatchout lc rfout vdd_pa pa405_omatch
xbias vdd vss pd bias_code0 bias_code1 bias_code2 vrep_drv vrep_pa vcas gclamp pa_bias
xdecap vdd vdd_pa vss vss_pa pa_decap
.ends pa405_core
