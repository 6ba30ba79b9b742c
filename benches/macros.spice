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
* in every run deck and defines dut for its own macro. Each macro sits in
* its package here too, so that no dut reaches a core on an ideal ground.
.subckt dut vdd vdd_pa board pin_vss pin_vss_pa rfin rfout pd bias_code0 bias_code1 bias_code2
xpackage_pa vdd vdd_pa board die_vdd_1 die_vdd_pa_1 pin_vss pin_vss_pa package
xtop_pa rfin rfout die_vdd_1 die_vdd_pa_1 pin_vss pin_vss_pa pd bias_code0 bias_code1 bias_code2 pa_top
xpackage_pa405 vdd vdd_pa board die_vdd_2 die_vdd_pa_2 pin_vss pin_vss_pa die_ld die_lc die_ld_1 die_ld_2 pa405_package
xtop_pa405 rfin rfout die_vdd_2 die_vdd_pa_2 pin_vss pin_vss_pa die_ld_1 die_ld_2 die_ld die_lc pd bias_code0 bias_code1 bias_code2 pa405_top
.ends dut

* Hand the numbers of the variant include to the control blocks. Those that
* the decks also write as columns take a name of their own here, because a
* let of the column would otherwise overwrite the constant.
.csparam f0_value = {f0}
.csparam drive_periods_value = {drive_periods}
.csparam window_periods_value = {window_periods}
.csparam drive_step = {drive_step}
.csparam edge_step = {edge_step}
.csparam model_step = {model_step}
.csparam fine_step = {fine_step}
.csparam stab_start = {stab_start}
.csparam stab_stop = {stab_stop}
.csparam tank_start = {tank_start}
.csparam tank_stop = {tank_stop}
.csparam drain_start = {drain_start}
.csparam drain_stop = {drain_stop}

* 1 A test currents of the stab deck, off until its sweeps: across each
* supply at the die from its own ground, and into the M2 drain from the
* stage ground for the load that the stage sees. They reach inner nodes of
* the include's dut, which both variant includes name alike, and return to
* the decks' pin_vss and pin_vss_pa.
iz_vdd pin_vss xdut.die_vdd dc 0 ac 0
iz_vdd_pa pin_vss_pa xdut.die_vdd_pa dc 0 ac 0
iz_drain xdut.xtop.core_vss_pa xdut.xtop.core_lc dc 0 ac 0
