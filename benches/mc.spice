* mc: rated drive with global process draws on top of mismatch
.include ../spice/pa_coil.spice
.include ../spice/pa_core.spice
.include ../spice/pa_top.spice

* supplies, each from its own source
vdd vdd 0 {vdd}
vdd_pa vdd_pa 0 {vdd}
vlogic vlogic 0 {vdd}

* control pins from kit inverters: enabled, code 4
vpd_in pd_in 0 {vdd}
xinv_pd pd pd_in vlogic 0 sg13g2_inv_1
vcode0_in code0_in 0 {vdd}
xinv_code0 bias_code0 code0_in vlogic 0 sg13g2_inv_1
vcode1_in code1_in 0 {vdd}
xinv_code1 bias_code1 code1_in vlogic 0 sg13g2_inv_1
vcode2_in code2_in 0 0
xinv_code2 bias_code2 code2_in vlogic 0 sg13g2_inv_1

* 50 ohm source, -7 dBm available from 10 ns on
vsrc src 0 dc 0 sin(0 0.2825 2.45e9 10n)
rsrc src pad_in 50

* 80 um TopMetal2 pads: 60 fF to substrate, 0.3 ohm to the core
cpad_in pad_in 0 60f
rpad_in pad_in rfin 0.3
xdut rfin rfout vdd vdd_pa 0 pd bias_code0 bias_code1 bias_code2 pa_top
rpad_out rfout pad_out 0.3
cpad_out pad_out 0 60f
rload pad_out 0 50

* global process draws, one sigma as in the kit's statistical library
.param sg13g2_lv_nmos_vfbo = 'gauss(1.0, 0.0050, 1)'
.param sg13g2_lv_nmos_ctl = 'gauss(1.2080, 0.1562, 1)'
.param sg13g2_lv_nmos_rsw1 = 'gauss(0.7200, 0.0407, 1)'
.param sg13g2_lv_nmos_muew = 'gauss(0.8500, 0.0320, 1)'
.param sg13g2_lv_nmos_dphibo = 'gauss(0.9915, 0.0656, 1)'
.param sg13g2_lv_nmos_dphibl = 'gauss(0.9693, 0.1135, 1)'
.param sg13g2_lv_nmos_dphibw = 'gauss(0.9749, 0.1197, 1)'
.param sg13g2_lv_nmos_dphiblw = 'gauss(0.9754, 0.0135, 1)'
.param sg13g2_lv_nmos_themuo = 'gauss(0.8757, 0.0026, 1)'
.param sg13g2_lv_nmos_thesatl = 'gauss(0.7850, 0.0908, 1)'
.param sg13g2_lv_nmos_thesatw = 'gauss(1.5000, 0.0272, 1)'
.param sg13g2_lv_nmos_thesatlw = 'gauss(0.6127, 0.1503, 1)'
.param sg13g2_lv_nmos_toxo = 'gauss(1.0, 0.0133, 1)'
.param sg13g2_lv_nmos_toxovo = 'gauss(1.0, 0.0133, 1)'
.param sg13g2_lv_nmos_cjorbot = 'gauss(1.0, 0.0267, 1)'
.param sg13g2_lv_nmos_cjorsti = 'gauss(1.0, 0.0267, 1)'
.param sg13g2_lv_nmos_cjorgat = 'gauss(1.0, 0.0267, 1)'
.param sg13g2_lv_pmos_vfbo = 'gauss(1.0, 0.005, 1)'
.param sg13g2_lv_pmos_ctl = 'gauss(1.9570, 0.1880, 1)'
.param sg13g2_lv_pmos_rsw1 = 'gauss(0.7720, 0.0727, 1)'
.param sg13g2_lv_pmos_muew = 'gauss(1.0520, 0.0235, 1)'
.param sg13g2_lv_pmos_dphibo = 'gauss(0.9050, 0.1078, 1)'
.param sg13g2_lv_pmos_dphibl = 'gauss(0.8550, 0.1412, 1)'
.param sg13g2_lv_pmos_dphibw = 'gauss(-1.5800, 1.4858, 1)'
.param sg13g2_lv_pmos_dphiblw = 'gauss(1.0, 1.0e-9, 1)'
.param sg13g2_lv_pmos_themuo = 'gauss(0.9580, 0.0247, 1)'
.param sg13g2_lv_pmos_thesatl = 'gauss(0.5510, 0.1718, 1)'
.param sg13g2_lv_pmos_thesatw = 'gauss(1.0800, 0.0427, 1)'
.param sg13g2_lv_pmos_thesatlw = 'gauss(1.0, 0.1667, 1)'
.param sg13g2_lv_pmos_toxo = 'gauss(1.0, 0.0133, 1)'
.param sg13g2_lv_pmos_toxovo = 'gauss(1.0, 0.0133, 1)'
.param sg13g2_lv_pmos_cjorbot = 'gauss(1.0, 0.0267, 1)'
.param sg13g2_lv_pmos_cjorsti = 'gauss(1.0, 0.0267, 1)'
.param sg13g2_lv_pmos_cjorgat = 'gauss(1.0, 0.0267, 1)'
.param rsh_rppd = 'gauss(260.0, 0.033, 1)'
.param cap_carea = 'gauss(1.5e-15, 0.033, 1)'
.control
set wr_singlescale
set wr_vecnames

* run 120 periods of drive after the 10 ns bias interval
save v(src) v(pad_in) v(pad_out) v(vdd) v(vdd_pa) i(vdd) i(vdd_pa)
+ v(xdut.xcore.xstage.d1) v(xdut.xcore.xstage.g1) v(xdut.core_vss) v(xdut.core_lc) v(xdut.xcore.vcas)
+ v(xdut.xcore.xdriver.d3) v(xdut.lg2) v(xdut.ld)
tran 1p 58.9796e-9 0 2p
wrdata mc_wave.txt v(src) v(pad_in) v(pad_out) v(vdd) v(vdd_pa) i(vdd) i(vdd_pa)
+ v(xdut.xcore.xstage.d1) v(xdut.xcore.xstage.g1) v(xdut.core_vss) v(xdut.core_lc) v(xdut.xcore.vcas)
+ v(xdut.xcore.xdriver.d3) v(xdut.lg2) v(xdut.ld)
.endc
.end
