* pa_core: the six leaves, drawn as one layout

* The driver, input match, bias and vdd decoupling return to vss, which taps
* the substrate. The power stage, output match and vdd_pa decoupling return
* to vss_pa, so that the load's return current stays out of the input loop.
.subckt pa_core rfin lg1 lg2 ld lc lo1 rfout vdd vdd_pa vss vss_pa pd bias_code0 bias_code1 bias_code2
xmatchin rfin lg1 lg2 vss pa_imatch
xdriver lg2 ld vcas vrep_drv gclamp vss vdd d3 pa_driver
xstage ld lc vcas vrep_pa gclamp vss g1 d1 vss_pa pa_stage
xmatchout lc lo1 rfout vss_pa pa_omatch
xbias vdd vss pd bias_code0 bias_code1 bias_code2 vrep_drv vrep_pa vcas gclamp pa_bias
xdecap vdd vdd_pa vss vss_pa pa_decap

.ends pa_core
