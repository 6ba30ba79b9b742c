* startup: bias settling after enable, RF off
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

* pd high from the start, released at 50 ns with a 100 ps edge
vpd_in pd_in 0 pwl(0 0 50n 0 50.1n {vdd})
xinv_pd pd pd_in vlogic 0 sg13g2_inv_1
vcode0_in code0_in 0 {vdd*(1 - code_bit0)}
xinv_code0 bias_code0 code0_in vlogic 0 sg13g2_inv_1
vcode1_in code1_in 0 {vdd*(1 - code_bit1)}
xinv_code1 bias_code1 code1_in vlogic 0 sg13g2_inv_1
vcode2_in code2_in 0 {vdd*(1 - code_bit2)}
xinv_code2 bias_code2 code2_in vlogic 0 sg13g2_inv_1

* quiet 50 ohm source and load, with the pads
rsrc 0 pad_in 50
cpad_in pad_in pin_vss 60f
rpad_in pad_in rfin 0.3
xdut vdd vdd_pa 0 pin_vss pin_vss_pa rfin rfout pd bias_code0 bias_code1 bias_code2 dut
rpad_out rfout pad_out 0.3
cpad_out pad_out pin_vss 60f
rload pad_out 0 50

.control
set wr_singlescale
set wr_vecnames

* run 400 ns past the enable edge
save i(vdd) i(vdd_pa) v($m1_gate) v($vcas) v($gclamp) v($vrep_pa)
tran 0.1n 450n 0 0.5n

* record the bias nodes and the bias code of this run
let m1_gate = v($m1_gate)
let vcas = v($vcas)
let gclamp = v($gclamp)
let vrep_pa = v($vrep_pa)
let bias_code = code_value + 0 * time
wrdata startup_wave.txt i(vdd) i(vdd_pa) m1_gate vcas gclamp vrep_pa bias_code
.endc
.end
