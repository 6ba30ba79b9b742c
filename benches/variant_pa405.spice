* variant_pa405: the 403.5 MHz macro in the benches

* centre frequency
.param f0 = 403.5e6

* Drive record of the pa, backoff, mc, band, rugged and model decks, in
* periods after the 10 ns bias interval, with the figures over the last
* window_periods of it
.param drive_periods = 30
.param window_periods = 10

* Step limits: pa, backoff and mc; pdedge; model; band and rugged. The
* drive record is 30 periods, because 120 periods of 403.5 MHz would cost
* six times the 2.45 GHz record. At 30 periods the output power lies 0.008 dB
* (tt) and 0.005 dB (ss_hot) above its value at 60 periods.
* A 20 ps step in place of 10 ps moved the output power by 0.014 dB and the
* stress peaks by 2 mV at most (schematic, ss_hot and ff_cold).
.param drive_step = 20p
.param edge_step = 20p
.param model_step = 40p
.param fine_step = 10p

* sweeps of the stab deck
.param stab_start = 10e6
.param stab_stop = 10e9
.param tank_start = 200e6
.param tank_stop = 600e6
.param drain_start = 380e6
.param drain_stop = 430e6

* Macro in its package, from the definitions of benches/macros.spice. The
* pad capacitors return to pin_vss, the die side of the vss bondwire,
* because vss taps the substrate under the pads. The coils are
* bondwires, so the package holds them.
.subckt dut vdd vdd_pa board pin_vss pin_vss_pa rfin rfout pd bias_code0 bias_code1 bias_code2
xpackage vdd vdd_pa board die_vdd die_vdd_pa pin_vss pin_vss_pa die_ld die_lc die_ld_1 die_ld_2 pa405_package
xtop rfin rfout die_vdd die_vdd_pa pin_vss pin_vss_pa die_ld_1 die_ld_2 die_ld die_lc pd bias_code0 bias_code1 bias_code2 pa405_top
.ends dut

.control
* name the inner nodes that the decks probe
set m1_drain = "xdut.xtop.xcore.d1"
set m1_gate = "xdut.xtop.xcore.g1"
set m1_source = "xdut.xtop.core_vss_pa"
set m2_drain = "xdut.xtop.core_lc"
set m2_gate = "xdut.xtop.xcore.g2"
set m2_source = "xdut.xtop.xcore.d1"
set m3_drain = "xdut.xtop.xcore.d3"
set m3_gate = "xdut.xtop.xcore.g3"
set m3_source = "xdut.xtop.core_vss"
set m4_drain = "xdut.xtop.core_ld"
set m4_gate = "xdut.xtop.xcore.vcas"
set m4_source = "xdut.xtop.xcore.d3"
set vcas = "xdut.xtop.xcore.vcas"
set gclamp = "xdut.xtop.xcore.gclamp"
set vrep_pa = "xdut.xtop.xcore.vrep_pa"
set vrep_drv = "xdut.xtop.xcore.vrep_drv"
set tank_in = "xdut.xtop.xcore.g3"
set tank_out = "xdut.xtop.core_ld"
set die_vdd = "xdut.die_vdd"
set die_vdd_pa = "xdut.die_vdd_pa"

* Name the schematic's devices and replica nodes for the replica deck. The
* device vectors are whole expressions, because ngspice reads $name[ids]
* as an element of a list. They hold on the schematic alone (--schematic),
* since the extracted core numbers its devices and prefixes the bias
* cell's nets with xbias_.
set stage_ids = "@n.xdut.xtop.xcore.xstage.xm1.nsg13_lv_nmos[ids]"
set stage_replica_ids = "@n.xdut.xtop.xcore.xbias.xmn_rep_pa.nsg13_lv_nmos[ids]"
set driver_ids = "@n.xdut.xtop.xcore.xdriver.xm3.nsg13_lv_nmos[ids]"
set driver_replica_ids = "@n.xdut.xtop.xcore.xbias.xmn_rep_drv.nsg13_lv_nmos[ids]"
set stage_replica_drain = "xdut.xtop.xcore.xbias.rep_mid"
set driver_replica_drain = "xdut.xtop.xcore.xbias.drv_mid"
.endc
