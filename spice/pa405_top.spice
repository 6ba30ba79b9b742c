* pa405_top: core and high-current wiring

* The coils are bondwires, so they sit in the package model (pa405_package)
* with the supply and ground wires that they couple to; ld and lc are the
* die pads of their far ends.
.subckt pa405_top rfin rfout vdd vdd_pa vss vss_pa ld_1 ld_2 ld lc pd bias_code0 bias_code1 bias_code2
xcore rfin ld_1 ld_2 core_ld core_lc core_rfout vdd vdd_pa core_vss core_vss_pa pd bias_code0 bias_code1 bias_code2 pa405_core

* Ground, drain and output wiring, estimated at the 0.1 ohm floor that the
* 2.4 GHz layout holds, until the variant's core is drawn
rw_vss core_vss vss 0.1
rw_vss_pa core_vss_pa vss_pa 0.1
rw_ld ld core_ld 0.1
rw_lc lc core_lc 0.1
rw_out core_rfout rfout 0.1
.ends pa405_top
