* mc: rated drive with global process draws on top of mismatch
.include ../spice/pa_coil.spice
.include ../spice/pa_core.spice
.include ../spice/pa_top.spice
.include package.spice

* bias code: an inverter drives each pin, so its input is low where the bit is set
.param code = 4
.param code_bit0 = {code - 2*floor(code/2)}
.param code_bit1 = {floor(code/2) - 2*floor(code/4)}
.param code_bit2 = {floor(code/4) - 2*floor(code/8)}
.csparam code_value = {code}

* supplies, each from its own source, and the grounds through the package
vdd vdd 0 {vdd}
vdd_pa vdd_pa 0 {vdd}
xpackage vdd vdd_pa 0 pin_vdd pin_vdd_pa pin_vss pin_vss_pa package
vlogic vlogic 0 {vdd}

* control pins from kit inverters: enabled
vpd_in pd_in 0 {vdd}
xinv_pd pd pd_in vlogic 0 sg13g2_inv_1
vcode0_in code0_in 0 {vdd*(1 - code_bit0)}
xinv_code0 bias_code0 code0_in vlogic 0 sg13g2_inv_1
vcode1_in code1_in 0 {vdd*(1 - code_bit1)}
xinv_code1 bias_code1 code1_in vlogic 0 sg13g2_inv_1
vcode2_in code2_in 0 {vdd*(1 - code_bit2)}
xinv_code2 bias_code2 code2_in vlogic 0 sg13g2_inv_1

* 50 ohm source, -7 dBm available from 10 ns on
vsrc src 0 dc 0 sin(0 0.2825 2.45e9 10n)
rsrc src pad_in 50

* 80 um TopMetal2 pads: 60 fF to the substrate (vss on the die), 0.3 ohm to the core
cpad_in pad_in pin_vss 60f
rpad_in pad_in rfin 0.3
xdut rfin rfout pin_vdd pin_vdd_pa pin_vss pin_vss_pa pd bias_code0 bias_code1 bias_code2 pa_top
rpad_out rfout pad_out 0.3
cpad_out pad_out pin_vss 60f
rload pad_out 0 50

.control
set wr_singlescale
set wr_vecnames

* Draw each global process parameter once per sample, from the kit's
* one-sigma statistical values, on top of signoff's mismatch sample.
* A .param holding gauss() is drawn again at every use, which would give
* every transistor its own process, so the draws are made here instead.
set process_names = ( sg13g2_lv_nmos_vfbo sg13g2_lv_nmos_ctl sg13g2_lv_nmos_rsw1 sg13g2_lv_nmos_muew
+ sg13g2_lv_nmos_dphibo sg13g2_lv_nmos_dphibl sg13g2_lv_nmos_dphibw sg13g2_lv_nmos_dphiblw
+ sg13g2_lv_nmos_themuo sg13g2_lv_nmos_thesatl sg13g2_lv_nmos_thesatw sg13g2_lv_nmos_thesatlw
+ sg13g2_lv_nmos_toxo sg13g2_lv_nmos_toxovo sg13g2_lv_nmos_cjorbot sg13g2_lv_nmos_cjorsti
+ sg13g2_lv_nmos_cjorgat sg13g2_lv_pmos_vfbo sg13g2_lv_pmos_ctl sg13g2_lv_pmos_rsw1
+ sg13g2_lv_pmos_muew sg13g2_lv_pmos_dphibo sg13g2_lv_pmos_dphibl sg13g2_lv_pmos_dphibw
+ sg13g2_lv_pmos_dphiblw sg13g2_lv_pmos_themuo sg13g2_lv_pmos_thesatl sg13g2_lv_pmos_thesatw
+ sg13g2_lv_pmos_thesatlw sg13g2_lv_pmos_toxo sg13g2_lv_pmos_toxovo sg13g2_lv_pmos_cjorbot
+ sg13g2_lv_pmos_cjorsti sg13g2_lv_pmos_cjorgat rsh_rppd cap_carea )
compose process_nominal values 1.0 1.2080 0.7200 0.8500 0.9915 0.9693 0.9749 0.9754 0.8757 0.7850
+ 1.5000 0.6127 1.0 1.0 1.0 1.0 1.0 1.0 1.9570 0.7720 1.0520 0.9050 0.8550 (-1.5800) 1.0 0.9580 0.5510
+ 1.0800 1.0 1.0 1.0 1.0 1.0 1.0 260.0 1.5e-15
compose process_sigma values 0.0050 0.1562 0.0407 0.0320 0.0656 0.1135 0.1197 0.0135 0.0026 0.0908
+ 0.0272 0.1503 0.0133 0.0133 0.0267 0.0267 0.0267 0.005 0.1880 0.0727 0.0235 0.1078 0.1412 1.4858
+ 1.0e-9 0.0247 0.1718 0.0427 0.1667 0.0133 0.0133 0.0267 0.0267 0.0267 0.033 0.033
let index = 0
foreach name $process_names
  let value = process_nominal[index] * (1 + process_sigma[index] * sgauss(0))
  alterparam $name = $&value
  let index = index + 1
end
reset

* run 120 periods of drive after the 10 ns bias interval. A 4 ps step limit
* halves the run time of 2 ps, and moved the output power by 0.014 dB and
* the stress peaks by 1 mV at most (extracted core, ss_hot, and ff_hot at code 0).
save v(src) v(pad_in) v(pad_out) v(vdd) v(vdd_pa) i(vdd) i(vdd_pa)
+ v(xdut.xcore.d1) v(xdut.xcore.g1) v(xdut.core_vss) v(xdut.core_vss_pa) v(xdut.core_lc) v(xdut.xcore.vcas)
+ v(xdut.xcore.d3) v(xdut.lg2) v(xdut.ld)
tran 1p 58.9796e-9 0 4p

* record the bias code of this run
let bias_code = code_value + 0 * time
wrdata mc_wave.txt v(src) v(pad_in) v(pad_out) v(vdd) v(vdd_pa) i(vdd) i(vdd_pa)
+ v(xdut.xcore.d1) v(xdut.xcore.g1) v(xdut.core_vss) v(xdut.core_vss_pa) v(xdut.core_lc) v(xdut.xcore.vcas)
+ v(xdut.xcore.d3) v(xdut.lg2) v(xdut.ld) bias_code
.endc
.end
