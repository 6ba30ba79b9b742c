* pa405_top: core and high-current wiring

* The coils are bondwires, so they sit in the package model (pa405_package)
* with the supply and ground wires that they couple to; ld and lc are the
* die pads of their far ends.
.subckt pa405_top rfin rfout vdd vdd_pa vss vss_pa ld_1 ld_2 ld lc pd bias_code0 bias_code1 bias_code2
xcore rfin ld_1 ld_2 core_ld core_lc core_rfout vdd vdd_pa core_vss core_vss_pa pd bias_code0 bias_code1 bias_code2 pa405_core

* Ground, drain and output wiring, which capacitance-only extraction cannot
* see. Each carries the resistance that layout/pa405_core.tcl prints from
* its squares, or the 0.1 ohm floor where that is higher: 0.18 ohm for vss
* from the driver to its pin, under 0.1 ohm for the others.
rw_vss core_vss vss 0.18
rw_vss_pa core_vss_pa vss_pa 0.1
rw_ld ld core_ld 0.1
rw_lc lc core_lc 0.1
rw_out core_rfout rfout 0.1
.ends pa405_top
