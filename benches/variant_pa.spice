* variant_pa: the 2.45 GHz macro in the benches

* centre frequency
.param f0 = 2.45e9

* Drive record of the pa, backoff, mc, band, rugged and model decks, in
* periods after the 10 ns bias interval, with the figures over the last
* window_periods of it
.param drive_periods = 120
.param window_periods = 40

* Step limits: pa, backoff and mc; pdedge; model; band and rugged. A 4 ps
* step in place of 2 ps moved the output power by 0.014 dB and the stress
* peaks by 1 mV at most (extracted core, ss_hot, and ff_hot at code 0). An
* 8 ps step moved no pdedge peak by more than 1.3 mV against 4 ps (ff_hot),
* and the model's output power by 0.006 dB, P1dB by 0.004 dB and AM-PM by
* 0.9 degree against 6 ps (tt and ff_hot).
.param drive_step = 4p
.param edge_step = 8p
.param model_step = 8p
.param fine_step = 2p

* sweeps of the stab deck
.param stab_start = 0.1e9
.param stab_stop = 10e9
.param tank_start = 1e9
.param tank_stop = 5e9
.param drain_start = 2.4e9
.param drain_stop = 2.5e9

* Macro in its package, from the definitions of benches/macros.spice. The
* pad capacitors return to pin_vss, the die side of the vss bondwire,
* because vss taps the substrate under the pads.
.subckt dut vdd vdd_pa board pin_vss pin_vss_pa rfin rfout pd bias_code0 bias_code1 bias_code2
xpackage vdd vdd_pa board die_vdd die_vdd_pa pin_vss pin_vss_pa package
xtop rfin rfout die_vdd die_vdd_pa pin_vss pin_vss_pa pd bias_code0 bias_code1 bias_code2 pa_top
.ends dut

.control
* name the inner nodes that the decks probe
set m1_drain = "xdut.xtop.xcore.d1"
set m1_gate = "xdut.xtop.xcore.g1"
set m1_source = "xdut.xtop.core_vss_pa"
set m2_drain = "xdut.xtop.core_lc"
set m2_gate = "xdut.xtop.xcore.vcas"
set m2_source = "xdut.xtop.xcore.d1"
set m3_drain = "xdut.xtop.xcore.d3"
set m3_gate = "xdut.xtop.lg2"
set m3_source = "xdut.xtop.core_vss"
set m4_drain = "xdut.xtop.ld"
set m4_gate = "xdut.xtop.xcore.vcas"
set m4_source = "xdut.xtop.xcore.d3"
set vcas = "xdut.xtop.xcore.vcas"
set gclamp = "xdut.xtop.xcore.gclamp"
set vrep_pa = "xdut.xtop.xcore.vrep_pa"
set vrep_drv = "xdut.xtop.xcore.vrep_drv"
set tank_in = "xdut.xtop.lg2"
set tank_out = "xdut.xtop.ld"
set die_vdd = "xdut.die_vdd"
set die_vdd_pa = "xdut.die_vdd_pa"

* Name the schematic's devices and replica nodes for the replica deck. The
* device vectors are whole expressions, because ngspice reads $name[ids]
* as an element of a list.
set stage_ids = "@n.xdut.xtop.xcore.xstage.xm1.nsg13_lv_nmos[ids]"
set stage_replica_ids = "@n.xdut.xtop.xcore.xbias.xmn_rep_pa.nsg13_lv_nmos[ids]"
set driver_ids = "@n.xdut.xtop.xcore.xdriver.xm3.nsg13_lv_nmos[ids]"
set driver_replica_ids = "@n.xdut.xtop.xcore.xbias.xmn_rep_drv.nsg13_lv_nmos[ids]"
set stage_replica_drain = "xdut.xtop.xcore.xbias.rep_mid"
set driver_replica_drain = "xdut.xtop.xcore.xbias.drv_mid"
.endc
