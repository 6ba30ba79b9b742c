* macros: both amplifiers and their packages

* signoff supplies a cell only where the deck's own text reaches it, and it
* does not read the configuration's include, so every deck holds the path
* from dut down to each core.
.include ../spice/pa_coil.spice
.include ../spice/pa_core.spice
.include ../spice/pa_top.spice
.include package.spice
.include ../spice/pa405_core.spice
.include ../spice/pa405_top.spice
.include ../spice/pa405_coil.spice

* signoff follows this dut from the decks' xdut to the cells of both macros.
* ngspice keeps the first definition of a subcircuit and ignores this one,
* with a warning, because the configuration's variant include comes first
* in every run deck and defines dut for its own macro.
.subckt dut vdd vdd_pa board pin_vss pin_vss_pa rfin rfout pd bias_code0 bias_code1 bias_code2
xtop_pa rfin rfout vdd vdd_pa pin_vss pin_vss_pa pd bias_code0 bias_code1 bias_code2 pa_top
xtop_pa405 rfin rfout vdd vdd_pa pin_vss pin_vss_pa ld lc pd bias_code0 bias_code1 bias_code2 pa405_top
.ends dut
