* pa_core: the six leaves and their wire loads

.subckt pa_core rfin lg1 lg2 ld lc lo1 rfout vdd vdd_pa vss pd bias_code0 bias_code1 bias_code2
xmatchin rfin lg1 lg2 vss pa_imatch
xdriver lg2 ld vcas vrep_drv gclamp vss vdd d3 pa_driver
xstage ld lc vcas vrep_pa gclamp vss g1 d1 pa_stage
xmatchout lc lo1 rfout vss pa_omatch
xbias vdd vss pd bias_code0 bias_code1 bias_code2 vrep_drv vrep_pa vcas gclamp pa_bias
xdecap vdd vdd_pa vss pa_decap

* estimated wire loads, bottom plates included
cw_rfin rfin vss 30f
cw_lg1 lg1 vss 40f
cw_lg2 lg2 vss 20f
cw_ld ld vss 40f
cw_g1 g1 vss 80f
cw_d1 d1 vss 120f
cw_lc lc vss 120f
cw_lo1 lo1 vss 60f
cw_rfout rfout vss 40f
cw_vcas vcas vss 30f
cw_vrep_pa vrep_pa vss 15f
cw_vrep_drv vrep_drv vss 15f
cw_gclamp gclamp vss 10f
.ends pa_core
