Design failures
===============

Each entry is a failure met while the amplifier was designed, with its cause and the fix that went in. Figures are from ngspice on the schematic, from the block's own testbench or the project's benches, unless an entry says otherwise.

Driver load tuned to 3.15 GHz
-----------------------------

The first interstage used Ld = 6 nH, sized for a stage input of about 0.7 pF. In an exploration deck of the RF chain, with the gates held at fixed voltages instead of the bias cell, an AC sweep of the driver gain (M3 gate to driver drain) peaked at 3.15 GHz instead of 2.45 GHz, and the stage gate swung 0.17 V peak to peak at rated drive.

Cause: the M1 gate seen through Ccpl is smaller than the hand estimate, about 0.43 pF at the driver drain in all.

Fix: Ld = 9.5 nH, from the measured resonance scaled to 2.45 GHz. The stage gate then swung 0.93 V peak to peak at tt, with the gates still held at fixed voltages.

Driver starved at a fixed 0.5 V gate
------------------------------------

In the same exploration deck, with the M3 gate held at 0.5 V, M3 carried 58 uA and the driver had almost no gain.

Cause: the 10 um driver needs about 0.74 V at its gate for 0.6 mA at tt.

Fix: the driver gate is fed from a diode-connected 8:1 replica of M3 in pa_bias, so its current is set, not its voltage.

M2 over 1.5 V at ff_cold
------------------------

With Cd = 1.1 pF, which tunes Lc to 2.45 GHz, M2 reached 1.54 V drain to source in the pa bench and 1.56 V in the pdedge bench at ff_cold, over the 1.5 V rating. Neither a smaller choke nor a higher-Q tank helped, because the stage saturates at 1.32 V and its drain peak is set by the supply.

Cause: the peak \|Vds\| of M2 comes as M1 turns on while the drain is still high, and the second harmonic across the tank adds to that peak.

Fix: Cd = 1.35 pF tunes the tank a little below 2.45 GHz, which turns the H2 phase away from the drain peak. M2 falls to about 1.43 V at ff_cold, for 0.12 dB less output at ss_hot. Cin went from 0.25 to 0.35 pF at the same time, which recentres the input match at rated drive and gains 0.14 dB at ss_hot.

Bias reference set too high
---------------------------

The first R_REF (rppd, 14 um long) gave a 58 uA replica current instead of 37.5 uA.

Cause: the beta-multiplier current goes as 1/R squared, and the first length came from a hand value of the mobility.

Fix: R_REF of 19.6 um (about 5.1 kohm).

Slow reference start at ss_cold
-------------------------------

At ss_cold the reference took about 20 ns to start.

Cause: a 1 um kick device slewed a heavy pgate line of 2 um by 1 um mirror fingers.

Fix: 1 um by 0.5 um mirror fingers and a 2 um kick device.

vrep_pa slew-limited
--------------------

The power-stage bias settled in 113 ns at tt and 134 ns at ss_cold, most of the 200 ns budget.

Cause: the 37.5 uA replica current alone must charge about 3.6 pF (the vrep_pa decoupling, and Ccpl through Rg2).

Fix: an NMOS follower charges vrep_pa on enable, and a detector (one M1r finger against one leg finger) ends the boost 50 to 110 mV below the final level. Settling is 74 ns at tt and 108 ns at ss_cold in the bias cell's own testbench.

Leakage of the long-L reference pair
------------------------------------

In power-down the 16 um, 1 um long NMOS of the reference pair alone would have leaked about 110 nA at ff_hot.

Cause: the reverse short-channel effect makes long NMOS leak more per um than minimum-length ones here (7 nA/um against 1.1 nA/um at ff_hot).

Fix: a minimum-length series switch (MN_REF_EN) opens the pair's branch in power-down.

M1 above 80 times its replica
-----------------------------

With the replica at 37.5 uA, M1 drew 3.36 mA at tt, 12% above 80 times the replica, and 25% above at ff_hot.

Cause: DIBL. The diode connection through M2r holds M1r's drain at about 0.49 V, while M1's drain sits at about 0.62 V.

Fix: the unit leg finger went from 1 um to 0.87 um, which sets M1 to 3.0 mA at tt. The ratio still moves with the corner, which the stab bench's bias window (1.5 to 6 mA) allows for.

Monte Carlo drew a process for every transistor
-----------------------------------------------

The first mc bench added the kit's global process draws as ``.param NAME = 'gauss(...)'`` lines after the model library. At 1.08 V and 70 C, M1's quiescent current then spread from 0.2 to 9.3 mA over the 30 samples and only 24 of 30 gave 4 dBm, while the slow and fast corners stay within 2.1 to 5.6 mA. Mismatch alone moved it by 2.9 to 3.8 mA, and no global parameter moved it by more than 6% at one sigma on its own.

Cause: ngspice evaluates a ``.param`` that holds ``gauss()`` again at every use, so every transistor got a process of its own. The reference mirror and its legs then differed by far more than any mismatch.

Fix: the mc bench draws each of the 36 global parameters once per sample in its control section (``sgauss(0)``, which follows signoff's seed), sets it with ``alterparam`` and reloads the circuit with ``reset``. The same deck now gives 5.7 to 8.1 dBm over the 30 samples. A negative nominal in ``compose`` must be written in parentheses, or ngspice reads it as a subtraction.

M4 near 1.5 V in power-down under drive
---------------------------------------

In the pdedge bench at ff_cold, M4 reached 1.48 V drain to source while pd was held high with rated drive still applied.

Cause: the 1 um clamp left about 0.28 V of RF on the M3 gate. With M3 and M4 off, d3 floats, and the gate swing coupled through M3's gate-drain capacitance pumped d3 to -0.16 V below vss while the driver drain sat at vdd.

Fix: the M3 gate clamp is 4 um. M4 then peaks at 1.30 V across the pd edges at ff_cold, and the figures at rated drive do not move.

MIM capacitors larger than the layout generator
-----------------------------------------------

Ccpl, the vcas capacitors, Cdc_in, Cdc_out and C_REP_DRV were drawn in the schematic as single cap_cmim of 36.5 um and 40.8 um sides. The kit's Magic generator for cap_cmim stops at 30 um (lmax and wmax in its defaults), so these could not be drawn as one device each.

Cause: the first schematics were sized by capacitance alone.

Fix: each is now two capacitors of 25.8 um (1 pF each) or, in Cdc_out, eight of 28.85 um, so that every schematic device has one drawn device. The 384 um delay resistor R_DLY became eight 48 um segments in series for the same reason, so that it folds into rows.

Stage drive lost to the decoupling and the gate wire load
---------------------------------------------------------

With pa_decap on vdd_pa and vdd, the supply-pin model in the benches, and the new wire-load estimates on g1 (80 fF) and d1 (120 fF), the pa bench at tt fell from 9.45 dBm to 7.04 dBm before the driver tank was touched. With the pin inductance removed it gave 6.87 dBm, so the pin model was not the cause. These runs were exploration copies of the pa bench deck that signoff wrote.

Cause: the first driver tank was sharp and tuned low (f0 of 2.05 GHz and loaded Q 5.3, from the gain of the M3 gate to its drain in an exploration copy of the stab deck on the first circuit's values), so any capacitance added at the stage gate moved the stage drive a long way.

Fix: the driver tank of the next entry.

Driver gain lost to the damping resistor
----------------------------------------

A first Rd of 600 ohm across Ld, with Ld still at 9.5 nH and the 10 um driver at 0.6 mA, gave 1.9 dBm at tt. Lowering Ld to 6.5 to 8.5 nH with Rd of 600 or 1040 ohm gave 0.3 to 5.1 dBm.

Cause: a loaded Q near 3 at the same driver current gives about a third of the tank impedance, and the 0.6 mA driver had no gain to spare.

Fix: M3 and M4 at 25 um (20 fingers of 1.25 um) at 1.6 mA from the same 80 uA leg through a 20:1 replica ratio, Rd of 720 ohm (rppd, 2 um by 5.5 um) and Ld of 7.9 nH. The stab bench gives a tank centred at 2.44 GHz with a loaded Q of 2.84 at tt, and the pa bench gives 9.62 dBm at tt and 6.71 dBm at ss_hot on the schematic.

M2 at 1.50 V at ff_cold after the driver change
-----------------------------------------------

With the stronger driver and Lc still at 2.5 nH, M2 reached 1.50 V drain to source at ff_cold in the pa bench.

Cause: the vdd_pa decoupling now sits in series with Lc at f0 (about -j2 ohm), which tunes the drain tank higher, and the H2 phase turns back toward the drain peak, as in the earlier M2 entry.

Fix: Lc of 2.8 nH. M2 then peaks at 1.41 V in the pa bench and 1.45 V across the pd edges at ff_cold, and the output at ss_hot falls by 0.07 dB.

Driver tank at 2.65 GHz on the extracted core
---------------------------------------------

On the first extraction of the whole core, the stab bench put the driver tank at 2.65 GHz at ff_cold, against about 2.44 GHz on the schematic. This is the case that the driver tank's damping was meant to soften: the output at ss_hot was 6.82 dBm, no worse than on the schematic, but the tank no longer sat on f0.

Cause: the extracted MOS run with pre_layout=0, which drops the M1 gate capacitance that the schematic's model adds for layout, and g1's drawn wiring (66 fF to vss) came in under its 80 fF estimate.

Fix: Ld of 9.0 nH, from 7.9 nH. In exploration copies of the stab deck on the extracted core at ff_cold, Ld of 8.6, 9.2 and 9.8 nH put the tank at 2.55, 2.46 and 2.39 GHz.

M2 at 1.49 V across the pd edges on the extracted core
------------------------------------------------------

With the core extracted, M2 reached 1.49 V drain to source across the pd edges at ff_cold, and 1.53 V once the driver tank was re-centred with Ld of 9.0 nH.

Cause: the stage drive rose with the re-centred tank, and the drawn drain and d1 buses add capacitance (d1 couples 136 fF to lc) that the schematic's estimates did not hold.

Fix: Lc of 3.2 nH, from 2.8 nH. In exploration copies of the pdedge deck on the extracted core at ff_cold, Lc of 3.0 and 3.2 nH gave 1.48 V and 1.43 V. The pa deck at ss_hot gave 7.44 and 7.36 dBm for the same two values, against 6.82 dBm before the change.

DRC errors in the first drawing
-------------------------------

The first drawing of the core had DRC errors that the kit's KLayout deck found: 62 contact-bar errors (CntB) where the guard rings of R_DLY8 and R_REF were shared, 29 Metal2 minimum-area errors (M2.d) on the generator's pads of 0.5 um fingers and resistor contacts in the bias block, two spacing errors in the driver, and one TopMetal1 spacing error between the decoupling rows.

Cause: the two resistors' contacts overlap at different pitches in a shared ring side, and the generator's Metal2 pads on narrow fingers and rppd contacts are smaller than the minimum area.

Fix: R_REF stands 1 um apart from the R_DLY rows with a Metal1 bridge between the rings, every narrow Metal2 pad is padded out to the minimum area in the script, and the driver and decoupling rows were spaced out. The core now has no DRC error in `signoff/pa_core.toml`.

AM-PM that the first model form could not follow
-------------------------------------------------

The first model took AM-PM as one rising curve of the input amplitude, as in the Saleh model. Fitted to a drive sweep at tt on the schematic, it could not follow the transistors: the phase rises by 8.7 degrees from -25 to -13 dBm, while the stage's bias shifts with the gain expansion, and then falls by 3 degrees as the stage compresses.

Cause: the class-AB expansion and the compression turn the phase in opposite directions, so the AM-PM is not monotonic.

Fix: AM-PM is the sum of two terms, one for the expansion and one for the compression, each with its own amplitude and size. The fit then leaves 0.18 degrees rms at tt on the schematic and 0.06 to 0.30 degrees over the corners on the extracted core.

Drive sweep in one stepped transient
------------------------------------

To save CI time, the drive sweep was first one transient whose amplitude stepped up every 40 periods. At tt on the schematic its levels read up to 0.09 dB below separate runs of 120 periods (at -16 dBm, in the gain expansion), and were still moving by 0.036 dB every 10 periods.

Cause: the gain expansion moves the stage's bias, which settles with a time constant near 40 periods, as a single run from rest does.

Fix: each level is a separate run of the pa bench's own deck, two at a time, with a 6 ps step in place of 2 ps. The step moved the output power at rated drive by 0.001 dB at tt, and halves the run time. With the gm-holding bias cell, whose larger netlist made every run slower, the step went to 8 ps and the pa bench's to 4 ps, to keep CI within 30 minutes.

Stage ground shorted to vss through the substrate tie
-----------------------------------------------------

With vss_pa split from vss, a drawing that kept the stage source bus on Metal1 with its Via1 over the substrate tie, as before the split, failed LVS. `signoff extract` reported that the ports vss and vss_pa are shorted, on the substrate's net.

Cause: Magic's extraction makes every substrate tie one net with the substrate, and vss taps the substrate in the driver, the bias cell and the resistors' guard rings.

Fix: the bus and its via stack start at Metal2. The tie stays under the bus, because it keeps the stage within 20 um of a tie (LU.b), and its own Metal1 line runs left under Ccpl and the vcas capacitors to the vss part of the ground rail.

M1 replica on the stage ground
------------------------------

With the stage source bus on vss_pa out to the end of the lower rows, as drawn before the split, LVS found one MOS source on vss_pa that the schematic has on vss.

Cause: the replica of M1 (MN_REP_PA) belongs to pa_bias and returns to vss, but it sits at the end of the M1 row with its source strips on the bus.

Fix: the bus stops at the last M1 finger, and the replica's source strips land on a Metal2 pad with a Via1 down to the tie's Metal1, which is vss.

Common ground closed a loop around the amplifier
------------------------------------------------

Every bench used to tie the core's single vss to the bench ground, where the source and load also return. Runs on the extracted core of commit 2620dfd with an inductance and 0.05 ohm between the core's vss and the bench ground, as a package gives, put the least mu at ff_cold at 0.58 with 0.25 nH, 0.11 with 0.5 nH and -0.21 with 1 nH, and the output power at ss_hot rose by 0.5 dB with 0.5 nH.

Cause: the load's return current and the driver's input loop shared one ground, so any inductance in it fed the output back into the input around 17 to 19 dB of gain.

Fix: the core has two ground pins. vss_pa serves the power stage, the output match and the vdd_pa decoupling, and vss the rest. Every bench reaches both through the package model (``benches/package.spice``), 0.5 nH and 0.05 ohm each with k = 0.3 between them.

M2 at 1.51 V at ff_cold in the package
--------------------------------------

With the package model in every bench and the output network unchanged, the pa bench on the schematic gave M2 a peak of 1.509 V drain to source at ff_cold (``stress_pa_m2_vds``, limit 1.5 V), against 1.43 V with the ideal ground.

Cause: the vss_pa bondwire sits in series with the load's return, so the stage sees about 7.7 ohm more reactance at 2.45 GHz and a larger drain swing.

Fix: Lo went from 1.7 to 1.2 nH. On the schematic M2 then peaks at 1.37 V at ff_cold, with 6.97 dBm at ss_hot.

mu below 1 through the rfout pad
--------------------------------

With the split ground and Lo at 1.2 nH, the stab bench on the schematic gave a least mu of 0.965 at 2.09 GHz at ff_hot. In copies of the bench, mu held at 1.023 (its low-frequency floor) when the rfout pad capacitor returned to the bench ground or to vss_pa in place of vss. It also held with the vss bondwire alone shortened to 0.01 nH, and fell to 0.933 with the vss_pa bondwire alone shortened.

Cause: the rfout pad's 60 fF to the substrate injects current at the output's phase into vss, whose bondwire puts it in series with the input match. The input match then amplifies it as it does the drive.

Fix: Rd went from 720 to 525 ohm, which lowers the driver tank's loaded Q to about 2 and the loop gain with it. On the schematic, mu is then 1.0197 at ff_hot, at a cost of 0.8 dB at ss_hot. Giving M2 a gate node of its own (1 kohm from vcas, the RF-ground capacitors on that node) raised mu only to 0.995, and a series resistor of 10 ohm between the driver drain and Ccpl cost 0.9 dB for the same effect, so neither was adopted.

Output shield wider than 30 um
------------------------------

The first Metal1 shield on vss_pa under the output match was one solid plate from the lc joiner to the right edge, 188 um by 71.5 um. DRC failed Slt.c.M1, and M1.f where the shield under lc_a came within 0.57 um of the gate strap of the lower M2 row.

Cause: the kit asks for slits in any Metal1 wider than 30 um, and a Metal1 line wider than 5 um needs 0.6 um of space over a parallel run of more than 10 um.

Fix: every shield is drawn in strips of at most 20 um with 1 um gaps, joined by a 3 um spine at each end, and the shield under lc_a stops 0.67 um below the gate strap.

mu below 1 on the extracted core in the package
-----------------------------------------------

With Rd at 525 ohm and Lo at 1.2 nH, the stab bench on the extracted core gave a least mu of 0.828 at ff_hot and 0.878 at ff_cold, both near 2.14 GHz, while ss_cold held 1.034.

Cause: the extraction adds capacitance from the output side to the substrate, which is vss. It gave 62.8 fF from lc, 64.5 fF from lo1 and 26.1 fF from vdd_pa. In a copy of the merged netlist with those capacitors moved to vss_pa, mu at ff_hot rose to 0.976. Moving vcas, d1 and g1 as well changed nothing, and neither did removing the 390 fF between the two grounds.

Fix, partial: Metal1 shields on vss_pa under the lc buses, the joiner, the Cdc array, Co, rfout and the vdd_pa strap brought lc to vss down to 24.6 fF and lo1 to vss to 5.9 fF, and mu at ff_hot up to 0.936. The shields add 640 fF between the grounds (removing all 1030 fF in a copy gave 0.947). Lowering Rd further on the shielded core gave 0.958 at 455 ohm, 0.974 at 415 ohm, 0.984 at 390 ohm and 1.007 at 340 ohm at ff_hot. At 340 ohm the output power at ss_hot falls to 4.93 dBm, below the 5 dBm of the specification, and at 390 ohm it is 5.55 dBm. Damping trades the two rows against each other, because the small-signal gain rises by about 4.5 dB from ss_hot to ff_hot. Rd stays at 525 ohm and ``stability_mu`` is listed as pending. What remains is the rfout pad and M2's drain junction, both on the vss substrate. A remedy needs the stage's body or the rfout pad's shield on vss_pa, or a gain that moves less across the corners. All of these runs were ``signoff sim`` on copies of the project with the netlist changed as stated.

Further attempts on mu, not adopted
-----------------------------------

On copies of the shielded core, with the package model, these changes were run at ff_hot (least mu) and ss_hot (output power). With the rfout pad capacitor returned to the bench ground in place of vss, mu at ff_hot reached 1.003. On the schematic, moving M2's body to vss_pa alone cleared the dip, so M2's drain junction on the substrate weighs as much as the pad. The kit's Magic technology has no isolated p-well for the stage, and the pad model is the package's. A resistance of 1 or 2 ohm in vss's own wiring gave 0.956 and 0.976.

A lower stage current trades better than damping, because the small-signal gain follows the quiescent current and the output power at rated drive hardly does. The M1 replica at 6 fingers in place of 2 (a third of the current) with Rd back at 720 ohm held mu at 1.022 or more at every corner, 6.36 dBm at ss_hot and M1's Vgd at 1.44 V at ff_hot. At 8 fingers with Rd at 850 ohm, M1's Vgd reached 1.49 V. Neither was adopted for two reasons. The model's gain then stays within 1 dB of its small-signal value past -1 dBm of drive at ss_hot, so ``p1db_output`` cannot be measured there. Also, the planted vcas fault no longer takes that row below 5 dBm (5.69 dBm). A stage current that rose less from the slow to the fast corners would avoid both. It needs a bias reference that does not scale as 1/R squared with the rppd corner.

The stab bench's S-parameters on the shielded core show why the fast corners fail. The small-signal gain at 2.45 GHz is 14.8 dB at ss_hot and 13.5 dB at ss_cold, against 20.3 dB at ff_cold and 21.3 dB at ff_hot, and at 2.1 GHz the output's reflection reaches 0.999 at ff_hot with the reverse gain near -41 dB at every corner. Most of the 6.5 dB comes from the stage current, 2.5 mA at ss_hot against 5.0 mA at ff_hot. The beta multiplier holds the gm of its own 1 um devices, not that of the 0.13 um replica of M1, and its current scales as 1/R squared with the rppd corner.

Minimum-length reference pair followed the supply
-------------------------------------------------

The first gm-holding reference built the beta multiplier's pair from M1's unit finger (2.5 um by 0.13 um, 4 against 16 fingers) with no cascodes. In an exploration deck (the extracted RF core of commit 7e58557 with the new bias cell as a schematic, stab bench, package model), the gm of MN_REF1 rose from 0.78 mS at ss_cold to 1.28 mS at ff_hot, and S21 at 2.45 GHz spanned 9.7 to 19.2 dB, wider than with the old 1 um pair.

Cause: MN_REF2's drain sits one pMOS Vgs below vdd (0.41 V at ss_hot, 0.67 V at ff_hot) while MN_REF1's is its own gate. At 0.13 um the drain voltage moves the current as much as a few mV of gate drive, against a defining drop of 50 to 95 mV across R_REF.

Fix: low-voltage cascodes MN_CAS1 and MN_CAS2 with their gate on vcn, one unit finger's Vgs plus about 0.2 V, which hold both drains of the pair near 0.2 V at every supply. The gm of MN_REF1 then moves 1.34 times from ss_hot to ff_cold, of which 1.26 is the rppd corner of R_REF.

Stab sweep at another operating point
-------------------------------------

With the cascoded pair and the old start-up, which sensed ngate, the same exploration deck printed a sane quiescent current at ss_cold but an S21 of -35 dB. The device currents printed after the S-parameter sweep were nanoamperes.

Cause: ngate can sit high while vcn is low and both cascodes are off, so the start-up sense saw a running reference in the zero-current state, which was then a DC solution. ngspice's sp analysis solves its own operating point, and it found that state while the op analysis before it had found the right one.

Fix: the kick now senses current, not a gate voltage. MP_RUN, four units of the pMOS mirror, pulls the node running up against a weak MN_RUN_LOAD, and only then does MN_SENSE release the kick. The zero-current state is no longer a DC solution. The stab bench still reads the quiescent current from its op analysis. In the exploration deck, M1's current after the sp analysis matched the op analysis at the five corners and codes 0, 4 and 7.

Replica pull-ups in triode
--------------------------

With R_BP at 20 um, the pMOS legs that feed rep_top ran with 0.13 to 0.16 V across them. M1 then carried 30 to 34 times the reference current instead of 40, and that ratio moved 14% from ss_hot to ff_cold.

Cause: 2.6 um by 1.5 um legs at 3 to 5 uA need about 0.15 V to stay in saturation.

Fix: R_BP of 42.6 um puts rep_top 0.2 to 0.27 V below vdd, which leaves MN_REP_CAS (gate on vcas) 0.2 V or more in saturation. The ratio of M1 to its reference then moves 4% over the corners.

Start-up stalled behind the cascodes
------------------------------------

With the current-sensing kick pulling pgate toward ngate, as the old cell did, and in a second try toward vcn, the startup bench on the exploration deck ended with the stage off at ss_hot and ss_cold after 400 ns, or settled only after 245 to 355 ns.

Cause: a kick into ngate or vcn stalls once that node is high, because with the cascodes off no current flows in the pair and pgate stays within a threshold of vdd.

Fix: MN_KICK pulls pgate to vss until MP_RUN carries current.

Replica gates slew-limited on enable
------------------------------------

With the kick mended, the stage settled to 5% in 355 ns at ss_cold and code 0.

Cause: vrep_pa is charged only by MP_CG, with the excess of four units (about 12 uA at ss_cold), into C_REP_PA and Rg2's load of Ccpl and M1's gate.

Fix: source-follower boosts on both replica gates, as the old cell had on vrep_pa. Each turns off where its sense device, a replica finger at half (vrep_pa, below the code-0 density) or 70% (vrep_drv) of the replica's density, takes its reference. In the exploration deck the stage then settles in at most 154 ns and the vdd current in at most 157 ns, both at ss_cold.

Code 7 unstable at a third of the stage current
-----------------------------------------------

The one-third trial (the M1 replica and its cascode at 6 fingers, Rd at 720 ohm, the old 1 um beta multiplier) was run again on the extracted core of commit 7e58557 with the package model. At code 4 it held mu at 1.022 or more at every corner, with 6.36 dBm and 33.9% at ss_hot. At code 7 and ff_hot, with 2.67 mA in the stage, mu fell to 0.987 at 2.19 GHz, and at code 0 and ff_hot M1's gate-drain peak reached 1.473 V. S21 at 2.45 GHz spanned 7.7 dB at ss_cold to 18.3 dB at ff_hot.

Cause: the bias code adds 2.3 dB of gain on top of the corner spread, and the corner spread was 10.6 dB because the stage current still scaled as 1/R squared with the rppd corner and followed the gm of the 1 um pair, not that of M1. The ground loop of the package oscillates once the gain at ff_hot passes about 18 dB.

Fix: the gm-holding bias cell of the following entries, whose pair is drawn in M1's unit finger, so the stage's gm follows 1/R_REF. Its figures at codes 0, 4 and 7 are in the datasheet.

Third ground pin for the substrate, not adopted
-----------------------------------------------

In a copy of the extracted netlist of the one-third trial, a third ground pin took the substrate tap and the pads alone, through a 0.5 nH bondwire of its own. It cleared the 2.19 GHz dip at code 7 (mu 1.024), but at the full stage current of commit 7e58557 it opened a dip of 0.90 at 5.9 GHz.

Cause: the substrate's capacitance to the signal nets resonates with its own bondwire near 5.9 GHz, and the loop through it then gains where the two-pin package had none. Separately, with 1 nH per ground pin the one-third trial fell to 0.91 at 3.7 GHz at ff_hot, and returning the rfout pad to vss_pa did not change that.

Fix: none adopted. The core keeps two ground pins, and ``make package`` states the ground inductance per pin at which every figure still holds.

Gain spread of 4.8 dB against a budget of 3 dB
----------------------------------------------

With the gm-holding bias cell, S21 at 2.45 GHz and code 4 (stab bench, extracted core, package model) runs from 10.70 dB at ss_cold to 15.47 dB at ff_hot, a spread of 4.77 dB over the five corners against the 3 dB budget of the plan. The rows that the budget protects hold: S21 at code 7 is 17.11 dB at most, under the 18.5 dB cap, and mu is above 1 at every corner and code.

Cause: the crossings separate the terms. The rppd corner of R_REF accounts for 1.45 dB (ss_hot against ss_bcs_hot, 10.87 and 12.32 dB), as planned. The supply accounts for more than the budget allows. At ss and 0 C, S21 rises by 2.70 dB from 1.08 V (ss_cold) to 1.32 V (ss_1v32_cold), because the stage current rises from 1.208 to 1.483 mA. (Later runs showed that the start-up kick stayed half on at ss_1v32_cold, see "Bias start-up held on at slow transistors, 1.32 V and 0 C" below; on the mended cell the rise is 1.208 to 1.314 mA and 1.38 dB, and the replica figures of this paragraph were taken with the kick half on.) In the replica bench on the schematic, the two sides of the reference carry 65.0 and 65.2 uA at 1.08 V but 78.2 and 72.8 uA at 1.32 V. At 1.32 V the diode side of the pMOS mirror has 0.58 V across it and the side that feeds MN_REF1 0.75 V (0.56 and 0.52 V at 1.08 V), and the drain of MN_REF2 rises from 0.127 to 0.171 V behind a cascode of minimum length, so the mirror ratio and the pair's drain voltages move with vdd. The stage and driver copy the reference within 2.5% at every corner, so the spread is the reference's own.

Fix: not in this release. A pMOS mirror with a cascode of its own, or MN_CAS1 and MN_CAS2 at a longer channel, would hold both sides of the reference at one current over the supply range. The datasheet states the spread.

M1 over 1.5 V across the enable edge at one crossing
----------------------------------------------------

``make crossings`` on the gm-holding bias cell gave M1 a gate-drain peak of 1.511 V at ff_wcs_cold (fast, 1.32 V, 0 C, worst-case passives) and code 7 in the pdedge bench, 20 ns after pd was released. The five sign-off corners stay at 1.46 V at most.

Cause: M1's gate clamp releases about 8 ns after pd falls, and the gate then climbs to its bias of 0.51 V through Rg2 over about 30 ns, while the drive reaches it at full swing at once. The gate swings down to -0.58 V against 0.94 V on d1.

Fix: not in this release. The case stands in ``signoff/pending``. Releasing the driver's gate clamp about 30 ns after M1's, so that the drive arrives once M1's gate has reached its bias, would remove it. ``doc/crossings.rst`` has the figures.

pa405: start-up past 200 ns with a 10 pF Ccpl
---------------------------------------------

The variant's first cut coupled the driver tank to M1's gate through 10 pF, as planned, with Rg2 of about 800 ohm from vrep_pa. In an exploration deck of the variant (schematic leaves, the bondwire package, tt), the output power fell by 0.19 dB over 100 ns of drive and went on falling, and vrep_pa fell from 0.464 to 0.430 V. A low-pass of 2 kohm and 10 pF between vrep_pa and Rg2 stopped the drift, but the stage current then took 331 ns at tt and more than 400 ns at ss_cold to settle within 5% after enable.

Cause: vrep_pa is held only by the bias cell's 1 pF and the replica loop, about 390 ohm at 403.5 MHz, so 800 ohm from a gate that swings 0.65 V put a large RF voltage on it, which the replica rectified. Every capacitor behind Rg2 is charged on enable by the replica loop alone, whose final time constant was about 36 ns with 8.8 pF to charge.

Fix: Ccpl of 3 pF and Rg2 of 2.65 kohm, which keeps the gate feed's time constant at 10 ns, with no low-pass. vrep_pa now moves by 18 mV under drive, and the output power read at 30 periods lies within 0.01 dB of its value at 60 periods. The stage current settles in 98 ns at ss_cold, and the output power at ss_hot is 0.24 dB lower than with 5 pF and a low-pass, within the plan's budget.

pa405: driver tank over a loaded Q of 5 at the slow corners
-----------------------------------------------------------

With an rppd of about 280 ohm across Ld and M3 at 100 um, the stab bench gave the driver tank a loaded Q of 5.22 at tt, and 5.38 at ss_hot after it was re-centred, against the plan's limit of 5. At ss_hot the tank also sits 4.4% low from the worst-case capacitors, and the output fell to 6.23 dBm.

Cause: the rppd's worst-case corner raises its resistance with the capacitors' and the slow MOS lowers M4's output conductance, so the damping is weakest where the tank is also detuned.

Fix: the rppd at about 220 ohm and M3 and M4 at 120 um (about 4.5 mA), which restores the gain. The tank's loaded Q is 3.9 to 4.9 over the corners and the output at ss_hot is 6.61 dBm.

pa405: one deck for two macros
------------------------------

The benches take the macro from a variant include that the configuration names. A first version chose the package and top inside the decks' dut with an ngspice ``.if`` on a parameter of that include. The run decks simulated the other macro. Even ``.if (1 == 1)`` was ignored in them, though the same construct worked in small decks, and it worked again when any one of the kit's corner libraries was left out.

Cause: not found. ngspice's ``.if`` handling is unreliable in a deck of this size with the kit's libraries.

Fix: each variant include defines dut itself. ``benches/macros.spice`` holds a second dut that instantiates both tops, which only leads signoff to the cells of either configuration, and ngspice ignores it as a redefinition because the include comes first in every run deck.

pa405: model parameters that ran away on the variant's sweep
------------------------------------------------------------

The model bench's first runs on pa405 (schematic leaves, five corners) met both model rows, but several fits did not read as their equations. At ff_hot the gain expansion came out as a factor of 14 million, centred at 48 sqrt(W), and at tt and ff_cold the two AM-PM terms came out near +1530 and -1530 degrees, and +3580 and -3590 degrees, with centres 1% apart. The 2.45 GHz fit at ss_hot on the extracted core had the same pair of terms near +1690 and -1670 degrees. Refitted from the sweep's figures rounded to six digits, the tt terms moved by 150 degrees.

Cause: the variant's tanks of loaded Q 3 to 5 compress sharply, so at ff_hot the sweep ends at the stress limit before the expansion is complete and only its onset, a rise as the square of the amplitude, is fixed by the data. The phase rises with the expansion and falls again within the same few dB, which two saturating terms can only follow as a small difference of two huge ones.

Fix: the expansion is capped at 20 dB, and the AM-PM is a bump that turns the phase and gives it back, plus a step, each within 180 degrees and centred within 20 dB of the fit range. The fit starts from several points within those bounds, and every parameter now lies inside its bounds. Refitted with both forms from the sweeps of ``make records`` (the extracted core at 2.45 GHz, the schematic leaves on pa405), the phase residual fell at every corner of both macros (from 0.98 to 0.23 degrees rms at ff_hot at 2.45 GHz, and from 0.13 to 0.10 degrees at ss_cold on pa405). The model's output power at rated drive moved by 0.006 dB at most and its P1dB by 0.011 dB at most. The AM-PM at rated drive moved by up to 0.96 degree (2.45 GHz, ff_hot, from 9.84 to 8.88 degrees), and with it the band-limited O-QPSK record's mask margin by up to 0.5 dB.

pa405 core: lc shorted to vss_pa at the joiner
----------------------------------------------

The first extraction of the drawn pa405 core failed LVS, and ``signoff extract`` reported the ports lc and vss_pa as shorted.

Cause: the vss_pa strap from the stage's source bus to its east pin passes under the lc joiner on TopMetal1 alone, but its TopMetal2 began at the joiner's east edge, and Magic merges shapes that abut.

Fix: the strap stays on TopMetal1 alone for 2 um past the joiner, and its TopMetal2 starts there.

pa405 core: g3 shorted to vss
-----------------------------

The next extraction merged the driver gate g3 into vss.

Cause: the Metal5 tab that takes g3 from XC7's bottom plate overlapped the Metal5 run that carries the driver's vss west past the gap in the ground rail.

Fix: the driver's vss tap starts 2 um further east.

pa405 core: DRC errors in the first drawing
-------------------------------------------

The first matched drawing had DRC errors in the kit's KLayout deck: Slt.c on TopMetal1 and TopMetal2 where straps were over 30 um on both axes (the stage tank's lc strap, the lc drop from the stage to it, the output block's lc and rfout straps, and the straps over the input block, XC7 and the driver tank), M5.f where g2's tab came 0.5 um from the Metal5 of g2's ground plates, V1.b where the stage tie's via stack overlapped the replica source's vias, and TM1.b where the term stack came within 1.64 um of the input block's top plates and where the ld riser reached into the gap between the driver tank's plates.

Fix: wide straps are drawn as strips of at most 28 um with 2 um between them, each with its own stacks to the plates below, the tab keeps 0.7 um of space, the tie's stack sits above the replica's, the input block moved up 4 um, and the ld riser stops on TopMetal1 below the tank and goes on on TopMetal2.

pa405 core: vss rail widened into TM2.bR
----------------------------------------

The first drawing printed 0.36 ohm for vss from the driver to its pin. With the rail widened to 7 um, DRC failed TM2.bR, which asks 5 um of space beside a TopMetal2 line over 5 um wide for a run of over 50 um, against the TopMetal2 of the vdd rail 2 um above it. With the vdd rail on TopMetal1 alone, LVS then found pa_decap's vdd plates and R_DAMP on a net of their own.

Cause: R_DAMP's riser to the vdd rail is on TopMetal2, and it had met the rail's TopMetal2, not its TopMetal1.

Fix: a TopVia2 stack where the riser crosses the vdd rail. The channel tracks moved 4 um down, the vss rail is 10.5 um tall, and vss prints 0.18 ohm.

pa405: model bench without a compression point at ff_hot on the drawn core
--------------------------------------------------------------------------

The model bench on the extracted pa405 core at ff_hot stopped with "the transistors are 1 dB below the model's peak gain at -7 dBm, and the model is not", so model_agreement and p1db_output had no figure there. The sweep ended at the stress limit at -5.5 dBm (M1 Vgd 1.530 V), the fit reached -8 dBm, and the transistors' gain fell from 17.55 dB at -8 dBm to 17.05 dB at the rated -7 dBm, past the model's peak less 1 dB.

Cause: where the model does not compress within its fit, the bench looked for the 1 dB point only between the last run under the stress limit and the limit itself. The rated run at -7 dBm lies past the fit's top but stays out of the fit, so a crossing before it had no interval to fall in.

Fix: the bench reads the point on every transistor run past the fit's top, the rated one among them, and at the stress limit, and takes the first crossing. A crossing at the fit's top still fails, because the model would then compress too.

Bias start-up held on at slow transistors, 1.32 V and 0 C
---------------------------------------------------------

At ss, 1.32 V and 0 C (the crossing ss_1v32_cold) the start-up of pa_bias never released. The gate of MN_KICK stayed at 0.40 to 0.49 V and swung near 50 MHz, and with the RF input quiet vrep_pa kept 3.5, 5.2 and 6.1 mV peak-to-peak at codes 0, 4 and 7 and the vdd_pa current 2.05 to 2.70% (startup bench read over the last 100 ns, extracted pa core, the circuit of commit 0268e3d); two mismatch samples gave up to 10.4 mV and 5.1% in an earlier, longer window of the same records. pa405 gave the same. The 5% settling rows held, so no bench read it.

Cause: MN_RUN_LOAD (0.5 by 8 um) has its gate on en, that is on vdd, so its current grows with the supply, while MP_RUN's four units follow the reference, which is lowest at slow, cold transistors. At 1.32 V the load won, running sat near 0.52 V, and MN_SENSE could not hold the kick off. The half-on kick raised the mirror current and running, which lowered the kick again, and the loop oscillated.

Attempts: MN_RUN_LOAD at 0.5 by 24 um released the kick (running 1.27 V), but its large gate and a running node that floated in power-down slowed the start: pa405 settled at ss_hot in 136.2 / 168.6 ns (vdd_pa / vdd, extracted) against 112.1 / 144.4 ns. On the pa405 schematic at ss_hot and code 4, 0.3 by 14 um gave 111.4 ns, and with a reset of running in power-down 101.6 ns (97.8 ns with the old load).

Fix: MN_RUN_LOAD at 0.3 by 14 um and MN_RUN_HOLD (0.5 by 0.13 um, gate pdi), which holds running at vss in power-down, in the schematic and the layout; the layout procedure pads the Metal1 of strips narrower than 0.5 um to the area rule. The rows ``bias_ripple_*`` hold the peak-to-peak of vrep_pa and of the vdd_pa current to 0.5 mV and 0.5% at every corner and at ss_cold with 1.32 V at codes 0, 4 and 7 and in two mismatch samples. On commit a15c8c5 (extracted, startup bench) the ripple there is below 1e-6 mV on pa and 4.4e-4 mV on pa405, at the five corners it is 0.0019 mV at most, and the settling at code 4, with the RF input quiet, is at most 95.2 / 106.0 ns for pa and 115.6 / 148.7 ns for pa405.

pa405_core: core_iq at ff_cold does not finish
-----------------------------------------------

In the CI run of commit a15c8c5, ``signoff run signoff/pa405_core.toml`` gave no core_iq figure at ff_cold: ngspice had not finished after 30 minutes, while tt and ss_hot took about 2 minutes each. Its log shows a singular matrix at the operating point at net_12_9_1_56, a node of the vcas delay resistors, then dynamic gmin stepping, and the transient did not end.

Cause: the simulator, not the circuit. The deck that signoff writes for that case, rerun outside CI and cut to 45 ns, took 198 transient Newton iterations and 100 time points with and without MN_RUN_HOLD. With the device, the operating point met a singular pivot, and ngspice's default solver, Sparse 1.3, reordered the matrix to a fill-in of 183,115 entries against 1,426 without it, so that factoring took 84.0 s instead of 0.28 s (ngspice ``rusage all``). Cut to 60 ns, across the enable edge, where the steps shrink to a few picoseconds, the deck took 395 s with the device and 22 s without it.

Fix: the core configurations ``signoff/pa405_core.toml`` and ``signoff/pa_core.toml`` run ngspice with its KLU solver (``.option klu``). The same ff_cold deck then ran the whole 350 ns in 62 s (1,403 time points, 1.9076 mA stage current), and at tt KLU and Sparse gave the same mean current over the last 50 ns, 1.66801300 mA. The circuit was not changed. The core benches run no ``.noise``, which KLU breaks.

pa405: M1's gate-drain peak over 1.5 V at fast, 1.32 V, 70 C and worst-case passives
---------------------------------------------------------------------------------------

At fast transistors, 1.32 V and 70 C with worst-case resistors and capacitors, a crossing that ``make crossings`` does not run, M1's gate-drain peak at rated drive reaches 1.559, 1.526 and 1.507 V at codes 0, 4 and 7 (pa bench of ``benches/crossing_pa405_ff_wcs_hot.toml``, extracted core of commit 2da887e). At ff_hot, with its best-case passives, the same peak is 1.46 V at code 0, with 9.39 dBm of output power (extracted core of commit 6783ebe, as in the README's pa405 tables). The two runs are on different commits, and ff_hot was not rerun on 2da887e.

Cause, from those figures alone: the worst-case passives raise the output power at code 0 from 9.39 to 9.90 dBm, so the drain swings further against M1's gate. No stab run was made at this corner, so how far each tank moves was not measured.

Fix: none yet. The case stands in ``signoff/pending``.

Both cores: space beside wide Metal5 and TopMetal2 lines (M5.f, TM2.bR)
------------------------------------------------------------------------

On the cores of commit 88b433f, the rules for space beside wide lines were broken in places that the sign-off's drc check passes. M5.f asks 0.6 um beside a Metal5 line over 10 um wide for a run of more than 10 um: pa_core broke it at 4 places and pa405_core at 5. TM2.bR asks 5 um beside a TopMetal2 line over 5 um wide for a run of more than 50 um: pa_core broke it at 1 place and pa405_core at 15. A KLayout script outside the project, which measures space and notch beside the wide part of each layer, found the same places, and it finds none on the cores drawn now. The kit's deck (``run_drc.py``, tables metaln and topmetal2, deep and flat) reports none on either drawing.

Cause: the five capacitors of the bias cell stood 0.4 um apart, with their bottom plates bridged at the foot, so the gaps were 0.4 um slots between wide plates (both cores). The strips of every wide TopMetal2 strap had 2 um between them (pa405_core: the stage tank, the output block's lc and rfout straps, the driver tank and the input block). In pa_core the ld plate over Ccpl ended 2.5 um from the vss_pa column over 55 um. In pa405_core the term strip on Metal5 started 0.5 um above XC7's bottom plate over 37.7 um.

Fix: the bias cell's capacitors stand 0.6 um apart; the strips of wide straps have 5 um between them (``bars`` in ``layout/paint.tcl``); the ld plate and its TopVia2 stack end 5 um short of the vss_pa column; the term strip starts 0.7 um above XC7's bottom plate. The pa405 straps print more squares: ld 3.91, lc 7.56 and rfout 2.57 (0.043, 0.077 and 0.028 ohm).
