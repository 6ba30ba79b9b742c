* backoff: drive 6 dB below rated, for gain and input match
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

* 50 ohm source, -13 dBm available from 10 ns on
vsrc src 0 dc 0 sin(0 0.1416 {f0} 10n)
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
wrdata backoff_wave.txt v(src) v(pad_in) v(pad_out) v(vdd) v(vdd_pa) i(vdd) i(vdd_pa)
+ m1_drain m1_gate m1_source m2_drain m2_gate m2_source m3_drain m3_gate m3_source m4_drain m4_gate m4_source
+ bias_code f0 drive_periods window_periods
.endc
.end
