* pdedge: device stress across pd edges under rated drive
.include ../spice/pa_coil.spice
.include ../spice/pa_core.spice
.include ../spice/pa_top.spice
.include package.spice

* bias code, 7 for the most swing. An inverter drives each pin, so its input
* is low where the bit is set.
.param code = 7
.param code_bit0 = {code - 2*floor(code/2)}
.param code_bit1 = {floor(code/2) - 2*floor(code/4)}
.param code_bit2 = {floor(code/4) - 2*floor(code/8)}
.csparam code_value = {code}

* supplies, each from its own source, and the grounds through the package
vdd vdd 0 {vdd}
vdd_pa vdd_pa 0 {vdd}
xpackage vdd vdd_pa 0 pin_vdd pin_vdd_pa pin_vss pin_vss_pa package
vlogic vlogic 0 {vdd}

* pd asserted at 40 ns and released at 200 ns, 100 ps edges
vpd_in pd_in 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 200n 0 200.1n {vdd})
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

* run through both edges and 120 ns past the release. An 8 ps step limit in
* place of 4 ps moved no stress peak by more than 1.3 mV (extracted core, ff_hot).
save v(xdut.xcore.d1) v(xdut.xcore.g1) v(xdut.core_vss) v(xdut.core_vss_pa) v(xdut.core_lc) v(xdut.xcore.vcas)
+ v(xdut.xcore.d3) v(xdut.lg2) v(xdut.ld) v(xdut.xcore.gclamp)
tran 2p 320n 10n 8p

* record the bias code of this run
let bias_code = code_value + 0 * time
wrdata pdedge_wave.txt v(xdut.xcore.d1) v(xdut.xcore.g1) v(xdut.core_vss) v(xdut.core_vss_pa) v(xdut.core_lc)
+ v(xdut.xcore.vcas) v(xdut.xcore.d3) v(xdut.lg2) v(xdut.ld) v(xdut.xcore.gclamp) bias_code
.endc
.end
