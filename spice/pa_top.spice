* pa_top: core, coils and high-current wiring

.subckt pa_top rfin rfout vdd vdd_pa vss vss_pa pd bias_code0 bias_code1 bias_code2
xcore rfin lg1 lg2 ld core_lc core_lo1 core_rfout vdd vdd_pa core_vss core_vss_pa pd bias_code0 bias_code1 bias_code2 pa_core

* coils, off the drawn core. Lo is 0.5 nH shorter than the match alone needs,
* because the vss_pa bondwire sits in series with the load's return.
xlg lg1 lg2 pa_coil l=10n
xld vdd ld pa_coil l=9.0n
xlc vdd_pa lc pa_coil l=3.2n
xlo lo1 core_rfout pa_coil l=1.2n

* Ground, drain and output wiring, which capacitance-only extraction cannot
* see. Each carries the drawn value that the layout script prints, or the
* 0.1 ohm floor where that is higher: 0.155 ohm for vss from the driver to
* its pin, under 0.1 ohm for the others.
rw_vss core_vss vss 0.155
rw_vss_pa core_vss_pa vss_pa 0.1
rw_drain lc core_lc 0.1
rw_lo1 core_lo1 lo1 0.1
rw_out core_rfout rfout 0.1
.ends pa_top
