* stab: Edwards-Sinsky mu at the quiescent point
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

* 1 A test currents across each supply at the die, from its own ground,
* off until their sweep
iz_vdd pin_vss pin_vdd dc 0 ac 0
iz_vdd_pa pin_vss_pa pin_vdd_pa dc 0 ac 0

* 1 A test current into the M2 drain from the stage ground, for the load
* that the stage sees
iz_drain xdut.core_vss_pa xdut.core_lc dc 0 ac 0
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
xdut rfin rfout pin_vdd pin_vdd_pa pin_vss pin_vss_pa pd bias_code0 bias_code1 bias_code2 pa_top
rpad_out rfout pad_out 0.3
cpad_out pad_out pin_vss 60f
vport2 pad_out 0 dc 0 ac 1 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames

* check the bias point, with the bias code of this run
op
let bias_code = code_value
wrdata stab_op.txt v(vdd_pa) i(vdd_pa) v(xdut.xcore.vrep_pa) v(xdut.xcore.vcas) bias_code

* sweep 0.1 to 10 GHz
sp dec 100 0.1e9 10e9
wrdata stab_sp.txt s_1_1 s_1_2 s_2_1 s_2_2

* driver tank: gain from the M3 gate to the driver drain, input port alone
alter vport2 ac = 0
ac lin 801 1e9 5e9
wrdata stab_tank.txt v(xdut.lg2) v(xdut.ld)

* supply impedance at the die, one pin at a time
alter vport1 ac = 0
alter iz_vdd ac = 1
ac dec 100 0.1e9 10e9
let zvdd = v(pin_vdd) - v(pin_vss)
wrdata stab_zvdd.txt zvdd
alter iz_vdd ac = 0
alter iz_vdd_pa ac = 1
ac dec 100 0.1e9 10e9
let zvdd_pa = v(pin_vdd_pa) - v(pin_vss_pa)
wrdata stab_zvdd_pa.txt zvdd_pa

* load at the M2 drain near f0, M2 and M1 biased
alter iz_vdd_pa ac = 0
alter iz_drain ac = 1
ac lin 11 2.4e9 2.5e9
let zdrain = v(xdut.core_lc) - v(xdut.core_vss_pa)
wrdata stab_zdrain.txt zdrain
.endc
.end
