* stab: Edwards-Sinsky mu at the quiescent point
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

* 50 ohm ports outside the pads
vport1 pad_in 0 dc 0 ac 1 portnum 1 z0 50
cpad_in pad_in pin_vss 60f
rpad_in pad_in rfin 0.3
xdut vdd vdd_pa 0 pin_vss pin_vss_pa rfin rfout pd bias_code0 bias_code1 bias_code2 dut
rpad_out rfout pad_out 0.3
cpad_out pad_out pin_vss 60f
vport2 pad_out 0 dc 0 ac 1 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames

* check the bias point, with the bias code, f0 and sweep of this run
op
let vrep_pa = v($vrep_pa)
let vcas = v($vcas)
let bias_code = code_value
let f0 = f0_value
let sweep_start = stab_start
let sweep_stop = stab_stop
wrdata stab_op.txt v(vdd_pa) i(vdd_pa) vrep_pa vcas bias_code f0 sweep_start sweep_stop

* sweep the S-parameters
sp dec 100 $&stab_start $&stab_stop
wrdata stab_sp.txt s_1_1 s_1_2 s_2_1 s_2_2

* driver tank: gain from the M3 gate to the driver drain, input port alone
alter vport2 ac = 0
ac lin 801 $&tank_start $&tank_stop
let tank_in = v($tank_in)
let tank_out = v($tank_out)
wrdata stab_tank.txt tank_in tank_out

* supply impedance at the die, one pin at a time, with the test currents of the variant include
alter vport1 ac = 0
alter iz_vdd ac = 1
ac dec 100 $&stab_start $&stab_stop
let zvdd = v($die_vdd) - v(pin_vss)
wrdata stab_zvdd.txt zvdd
alter iz_vdd ac = 0
alter iz_vdd_pa ac = 1
ac dec 100 $&stab_start $&stab_stop
let zvdd_pa = v($die_vdd_pa) - v(pin_vss_pa)
wrdata stab_zvdd_pa.txt zvdd_pa

* load at the M2 drain near f0, M2 and M1 biased
alter iz_vdd_pa ac = 0
alter iz_drain ac = 1
ac lin 11 $&drain_start $&drain_stop
let zdrain = v($m2_drain) - v($m1_source)
wrdata stab_zdrain.txt zdrain
.endc
.end
