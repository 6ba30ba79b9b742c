* dut_pa: the 2.45 GHz macro in its package

* signoff supplies a cell only where the deck's own text reaches it, and it
* does not read the configuration's include, so the path from dut down to
* pa_core is included by every deck.
.include ../spice/pa_coil.spice
.include ../spice/pa_core.spice
.include ../spice/pa_top.spice
.include package.spice

* The pad capacitors return to pin_vss, the die side of the vss bondwire,
* because vss taps the substrate under the pads.
.subckt dut vdd vdd_pa board pin_vss pin_vss_pa rfin rfout pd bias_code0 bias_code1 bias_code2
xpackage vdd vdd_pa board die_vdd die_vdd_pa pin_vss pin_vss_pa package
xtop rfin rfout die_vdd die_vdd_pa pin_vss pin_vss_pa pd bias_code0 bias_code1 bias_code2 pa_top
.ends dut
