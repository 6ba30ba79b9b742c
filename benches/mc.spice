* mc: rated drive with global process draws on top of mismatch
.include macros.spice

* bias code: an inverter drives each pin, so its input is low where the bit is set
.param code = 4
.param code_bit0 = {code - 2*floor(code/2)}
.param code_bit1 = {floor(code/2) - 2*floor(code/4)}
.param code_bit2 = {floor(code/4) - 2*floor(code/8)}
.csparam code_value = {code}

* supplies, each from its own source, reaching the die through the package in dut
vdd vdd 0 {vdd}
vdd_pa vdd_pa 0 {vdd}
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
vsrc src 0 dc 0 sin(0 0.2825 {f0} 10n)
rsrc src pad_in 50

* 80 um TopMetal2 pads: 60 fF to the substrate (vss on the die), 0.3 ohm to the core
cpad_in pad_in pin_vss 60f
rpad_in pad_in rfin 0.3
xdut vdd vdd_pa 0 pin_vss pin_vss_pa rfin rfout pd bias_code0 bias_code1 bias_code2 dut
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

* run the drive record after the 10 ns bias interval
let drive_stop = 10e-9 + drive_periods_value / f0_value
save v(src) v(pad_in) v(pad_out) v(vdd) v(vdd_pa) i(vdd) i(vdd_pa)
+ v($m1_drain) v($m1_gate) v($m1_source) v($m2_drain) v($m2_gate) v($m2_source)
+ v($m3_drain) v($m3_gate) v($m3_source) v($m4_drain) v($m4_gate) v($m4_source)
tran 1p $&drive_stop 0 $&drive_step

* name the device terminals
let m1_drain = v($m1_drain)
let m1_gate = v($m1_gate)
let m1_source = v($m1_source)
let m2_drain = v($m2_drain)
let m2_gate = v($m2_gate)
let m2_source = v($m2_source)
let m3_drain = v($m3_drain)
let m3_gate = v($m3_gate)
let m3_source = v($m3_source)
let m4_drain = v($m4_drain)
let m4_gate = v($m4_gate)
let m4_source = v($m4_source)

* record the bias code, f0 and drive record of this run
let bias_code = code_value + 0 * time
let f0 = f0_value + 0 * time
let drive_periods = drive_periods_value + 0 * time
let window_periods = window_periods_value + 0 * time
wrdata mc_wave.txt v(src) v(pad_in) v(pad_out) v(vdd) v(vdd_pa) i(vdd) i(vdd_pa)
+ m1_drain m1_gate m1_source m2_drain m2_gate m2_source m3_drain m3_gate m3_source m4_drain m4_gate m4_source
+ bias_code f0 drive_periods window_periods
.endc
.end
