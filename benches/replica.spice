* replica: stage and driver currents against their replicas, schematic only
.include macros.spice

* bias code: an inverter drives each pin, so its input is low where the bit is set
.param code = 4
.param code_bit0 = {code - 2*floor(code/2)}
.param code_bit1 = {floor(code/2) - 2*floor(code/4)}
.param code_bit2 = {floor(code/4) - 2*floor(code/8)}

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

* quiet 50 ohm source and load, with the pads
rsrc 0 pad_in 50
cpad_in pad_in pin_vss 60f
rpad_in pad_in rfin 0.3
xdut vdd vdd_pa 0 pin_vss pin_vss_pa rfin rfout pd bias_code0 bias_code1 bias_code2 dut
rpad_out rfout pad_out 0.3
cpad_out pad_out pin_vss 60f
rload pad_out 0 50

.control
* Device currents need the schematic's instance names, so this bench runs
* with --schematic only.
op
let stage = $stage_ids
let stage_replica = $stage_replica_ids
let driver = $driver_ids
let driver_replica = $driver_replica_ids
let stage_ma = 1000 * stage
let driver_ma = 1000 * driver
let stage_ratio = stage / (20 * stage_replica)
let driver_ratio = driver / (10 * driver_replica)
let d1_error_mv = 1000 * (v($stage_replica_drain) - v($m1_drain))
let d3_error_mv = 1000 * (v($driver_replica_drain) - v($m3_drain))
print stage_ma driver_ma stage_ratio driver_ratio d1_error_mv d3_error_mv
.endc
.end
