Design review
=============

The faults below were found in the plan before any circuit existed, by reading and hand calculation against the specification. R11 came from a second reading of the plan, R12 to R17 from a reading of the first circuit's netlists and waveforms, R18 from runs of the drawn core with a ground return in place of the ideal ground, R19 to R23 from a reading of the plans for the split ground and the 405 MHz variant, R24 to R28 from a reading of the plan for the gain-holding bias cell, and R29 from runs at slow transistors, 1.32 V and 0 C. Each row gives the failing case, its severity, the fix that is in the design, and the bench or test in this repository that covers it. Benches are named as in ``signoff/pa.toml``. The pa, backoff, stab, startup and pdedge benches run at all five corners, the pdown bench at ff_hot, and the mc bench at the typical process with 1.08 V and 70 C.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The load line left out the choke. Its series resistance carries the stage's DC current and its shunt loss loads the drain, which cost about 1 dB at ss_hot against 0.8 dB allowed for the whole output network.
     - high
     - Lc of 2.5 nH tuned by the drain capacitor Cd, the choke's DC drop and shunt loss counted in the load line, Ropt near 40 ohm set by Lo and Co, and an output network budget of 1.5 dB. The coil keeps its series resistance at DC.
     - pa bench at ss_hot: ``pout_dbm``, ``de_pct`` and ``vdrain_peak``
   * - R2
     - A single-device driver swings its drain above vdd by the interstage amplitude, about 1.8 V drain to source at ss_hot and over 2 V at the fast corners.
     - medium
     - The driver is cascoded (M4 on vcas). The peak ``|Vds|``, ``|Vgs|`` and ``|Vgd|`` of M1 to M4 are printed and held to 1.5 V by the project's stress rows.
     - pa bench, rows ``stress_pa_*``
   * - R3
     - Three time constants of gate feed settle 5% of voltage, not 5% of current. Near threshold that needs about 2.5 mV, or 5.4 time constants.
     - high
     - Every stage of the start-up is budgeted to 5% of current. Rg2 (Ccpl + Cgs1) is about 8 ns, and on enable an NMOS follower in pa_bias charges vrep_pa and Ccpl until 50 to 110 mV short of the final level.
     - startup bench at every corner, ``settle_ns`` and ``gate_error_mv``
   * - R4
     - A settling figure passes a bias cell that never starts, because a trace stuck at leakage never leaves its own band.
     - high
     - The startup bench reports the run length (400 ns) when the final current is below 25% of the design quiescent current (3 mA). A planted fault removes the start-up device and must fail ``bias_settling``.
     - startup bench, and the fault ``tests/faults/no_startup.patch``, which fails ``bias_settling`` at four corners (at ff_hot, with the RF input quiet, leakage alone starts the reference in about 95 ns). The settling tests in ``tests/test_measure.py`` and ``tests/test_post.py`` cover the stuck case.
   * - R5
     - An ungated start-up injects at least 2 uA into the pd clamp for as long as pd is high, against 1 uA at ff_hot.
     - high
     - The start-up is disarmed by pd and carries no current in power-down.
     - pdown bench at ff_hot, ``idd_ua``
   * - R6
     - pd pulled vcas low while M1 was still driven, so M2 held about 2 V drain to source for one or two RF cycles at ff_cold.
     - medium
     - pd clamps the M1 and M3 gates at once, and vcas falls at least 50 ns later through an rppd and MIM delay.
     - pdedge bench, rows ``stress_pdedge_*``
   * - R7
     - Capacitance-only extraction cannot see the resistance of the stage's source, vss and drain-to-rfout wiring, about 0.5 dB per ohm at ss_hot.
     - medium
     - Each of those nets is to be drawn to at most 0.1 ohm, and pa_top carries 0.1 ohm in series on each already.
     - ``layout/pa_core.tcl`` prints the squares and resistance of vss from the driver to its pin, vss_pa, lc, lo1 and rfout (0.155, 0.053, 0.096, 0.067 and 0.009 ohm), and ``layout/pa405_core.tcl`` those of vss, vss_pa, ld, lc and rfout (0.180, 0.100, 0.043, 0.077 and 0.028 ohm). vss misses the 0.1 ohm aim in both cores, because it runs from the driver along the rails to its pin on the west edge, so ``spice/pa_top.spice`` carries 0.155 ohm and ``spice/pa405_top.spice`` 0.18 ohm on it, and 0.1 ohm on each of the others; pa bench on both extracted cores, every row met (CI run of 4439f37)
   * - R8
     - The kit's bondpad subcircuit is empty, so no bench would load rfin or rfout with a pad.
     - medium
     - Every bench gives each pad 60 fF to substrate and 0.3 ohm in series, sized for an 80 um TopMetal2 pad.
     - pa and stab benches
   * - R9
     - A 20 to 40 um driver has 15 to 25 dB more gain than needed, and its Miller capacitance exceeds the input L-section's whole shunt arm, so the input tuning moves with drive.
     - medium
     - M3 is cascoded and sized for the gain the stage needs, and the input shunt arm counts the gate at its rated-drive value. The first circuit used 10 um at 0.6 mA. Since the driver tank was damped (R15), M3 is 25 um at 1.6 mA.
     - pa and backoff benches: ``gain_db`` and ``pin_dbm`` at rated drive and 6 dB below
   * - R10
     - A near-50 ohm low-pass L-section does not filter H2, and a drain tank of loaded Q 2 leaves H2 near -18 dBc.
     - medium
     - No H2 filtering is claimed. The stretch row is expected to be missed and is printed as such.
     - pa bench, ``h2_dbc`` (stretch row ``second_harmonic``)
   * - R11
     - On enable, a delayed copy of pd on the vcas switch also delays vcas, so at ff_hot with RF present M1 and M3 are biased while vcas is still low, and M2 sees about 1.7 V for many cycles at each enable.
     - high
     - The gate clamps release only after an inverter in pa_bias sees vcas near vdd, so vcas is up before M1 and M3 conduct.
     - pdedge bench, which releases pd under rated drive as well as asserting it, rows ``stress_pdedge_*``. The case held: a copy of pa_bias with a symmetric vcas delay and clamps released on pd alone gave 1.99 V across M2 at ff_hot, against 1.38 V in the design. That copy is the planted fault ``tests/faults/late_vcas_on_enable.patch``, which must fail ``stress_pdedge_m2_vds``.
   * - R12
     - The tops of Lc and Ld were ideal sources in every bench, so the drain tank's f0 current (about 24 mA peak at tt) returned through the vdd_pa pin, where a real bondwire would sit in series with Lc.
     - medium
     - pa_decap holds 33 pF of cap_cmim from vdd_pa to vss_pa and 11 pF from vdd to vss in the core, with another 11 pF from vdd through R_DAMP. vdd_pa is a pin of pa_core at the top of Lc. Every bench feeds vdd and vdd_pa through 1 nH and 0.1 ohm, now part of the package model (``benches/package.spice``). Lc went from 2.5 to 2.8 nH, because the decoupling in series with Lc tuned the drain tank up (doc/failures.rst).
     - every bench, with the package model; the stab bench prints the supply impedance at the die (``zvdd_pa_f0_ohm``, 2.24 ohm at 2.45 GHz at tt on the extracted core, CI run of commit 94fc464)
   * - R13
     - At ff_cold and code 7, a 3:1 load mismatch drives M2 to 1.90 V drain to source, and 3 dB of overdrive to 1.54 V. Nothing states what the macro survives.
     - medium
     - A recorded make target sweeps VSWR 2:1 and 3:1 over eight phases and 3 dB of overdrive, and the datasheet states what holds at 1.5 V.
     - ``make ruggedness`` on the extracted core with the package model (commit 23380fd), recorded in doc/ruggedness.rst: every peak stays at 1.5 V only into a matched load, up to 3 dB over rated drive (M2 at 1.41 V). VSWR 2:1 takes M2 to 1.67 V (phase 90 degrees) and 3:1 to 1.85 V (phase 135 degrees) drain to source, and the datasheet states the limit. Before the split ground the same sweep gave 1.82 V and 2.03 V. Two changes were tried on copies of the schematic netlist of that earlier circuit at ff_cold and code 7, and neither was adopted. An ideal vcas of 1.45 V left the 2:1 peak at 1.89 V, and 1.6 V took M1's Vgd and M2's Vgs to 1.53 V. An M2 gate of its own, fed from vcas through 5 kohm with 0.65 pF to vss, brought the worst 2:1 peak from 1.88 to 1.52 V (now M1's Vgd) for about 0.7 dB of output power. It still misses 1.5 V, and it lets the cascode gate move at f0 as the planted vcas fault does, which lowered the compression point at ss_hot there. Rerun with the gm-holding bias cell (``make ruggedness``, commit b031cbc, the pa_core of this release): the matched load holds up to 3 dB over rated drive (M2 at 1.35 V), and VSWR 2:1 takes M2 to 1.60 V (90 degrees) and 3:1 to 1.81 V (135 degrees). pa405 (``make ruggedness405``, extracted core, commit 6783ebe) holds 1.5 V only into a matched load at rated drive (M2 at 1.39 V); 2:1 takes M2 to 1.75 V and 3:1 to 1.94 V (both at 45 degrees), and the datasheet states both limits
   * - R14
     - A series 2 f0 trap at the drain would take all of Cd and remove H2 and H3 components that pull the drain peak down, so M2 would rise to about 1.55 V at ff_cold.
     - high
     - No trap. H2 stays a stretch row that is missed.
     - rows ``stress_pa_m2_vds`` and ``stress_pdedge_m2_vds`` at ff_cold, and the stretch row ``second_harmonic``, on the extracted core
   * - R15
     - The driver tank (loaded Q about 5.6, 27 degrees off f0) was tuned by M1's gate through Ccpl, and an extracted sg13_lv MOS is simulated with pre_layout=0, which moves that gate's capacitance by about 0.2 pF.
     - medium
     - Rd of 720 ohm (rppd) across Ld (525 ohm since R18), Ld of 7.9 nH, and the driver at 1.6 mA. The stab bench gives a tank at 2.44 GHz with a loaded Q of 2.84 at tt on the schematic (the first circuit's values gave 2.05 GHz and 5.3 in an exploration copy of the same deck). On the extracted core the tank first moved to 2.65 GHz at ff_cold, and Ld went to 9.0 nH, which put it at 2.49 to 2.52 GHz with a loaded Q of 2.64 to 2.70 at the five corners in the CI run of commit 7caaccc. With Rd at 525 ohm (R18) it sits at 2.45 to 2.49 GHz with a loaded Q of 2.01 to 2.35 (CI run of commit 94fc464). g1 and d1 got wire-load estimates of 80 fF and 120 fF. pa_stage, extracted alone before the rest was drawn, gave 66.5 fF from g1 to vss, with 17 fF more to d1, against the 80 fF estimate. d1 gave 142.5 fF to vss and 136 fF to lc, far above its estimate, because the generator's source and drain strips run 0.31 um apart on every finger.
     - stab bench ``tank_f0_ghz`` and ``tank_q`` at every corner; pa bench at ss_hot and backoff bench on the extracted core
   * - R16
     - Magic extracts each finger as a device, so the core's MOS become about 470 and a pa transient runs 5 to 7 times longer, which would take CI past 30 minutes.
     - medium
     - ``scripts/merge_fingers.py`` merges each device's parallel fingers in Magic's netlist (widths, finger counts and junction areas summed, every capacitor kept), and signoff takes that netlist through ``extracted`` after matching it with the schematic. One pa run at tt took 38 s on the schematic, 67 s on the merged netlist and 410 s on Magic's netlist (commit 838f321). The release is tuned and judged on the merged netlist, because the kit models a multi-finger device as one instance with ng fingers. Magic's per-finger netlist is not a simulation view of this release, and on it the 2.45 GHz macro fails the output-power and drain-efficiency rows at the slow corners.
     - ``tests/test_merge_fingers.py``; CI wall time in the README
   * - R17
     - A damping resistor on vdd_pa would carry 37 to 63% of Lc's f0 current, while vdd, which holds the vcas switch, rings at 75 to 127 ohm near 1 GHz.
     - low
     - No damping on vdd_pa. On vdd, 11 pF of the decoupling sits behind R_DAMP (rppd, 20 um by 0.5 um, about 7 ohm).
     - stab bench ``zvdd_peak_ohm`` at every corner: 26.5 ohm at 0.89 GHz at tt on the extracted core with the package model, CI run of commit 94fc464 (24.2 to 30.1 ohm over the corners). Before the split ground, on commit 7caaccc, it was 19.5 ohm at 1.12 GHz at tt, against 53 ohm with R_DAMP shorted in an exploration copy of the same deck on the schematic
   * - R18
     - vss was the ideal ground of every bench. The load's return current and the driver's input loop shared the core's single vss, so package inductance there fed the output back into the input. On the extracted core, mu fell to 0.58 at ff_cold with 0.25 nH and to -0.21 with 1 nH.
     - high
     - The core's ground is split into vss (input match, driver, bias, vdd decoupling, and the substrate) and vss_pa (power stage, output match, vdd_pa decoupling, on metal alone), and every bench reaches both through ``benches/package.spice`` (0.5 nH and 0.05 ohm each, k = 0.3). Lo went to 1.2 nH, and Metal1 shields on vss_pa sit under the output nets. With those alone the least mu stayed below 1 at ff_hot and ff_cold on the extracted core (three attempts in doc/failures.rst). The gm-holding bias cell of R24 narrowed the gain's spread over the corners, and mu is now above 1 at every corner and at codes 0, 4 and 7, with Rd at 650 ohm.
     - stab bench at every corner with the package model (rows ``stability_mu`` and ``stability_mu_codes_0_7``); rows ``stress_pa_m2_vds`` and ``stress_pdedge_m2_vds`` at ff_cold; the planted fault ``tests/faults/merged_grounds.patch``, which takes ``stability_mu`` below 1 at every corner; ``make package`` (doc/package.rst), where every swept figure holds up to 0.5 nH per ground pin at codes 4 and 7
   * - R19
     - The 405 MHz variant's driver tank, a 4.5 nH bondwire loaded only by Rg2 and its own loss, has a loaded Q near 21. The worst-case capacitors put it 4.7% low at ss_hot, and the output falls about 3 dB, below 5 dBm.
     - high
     - Every tank of the variant keeps a loaded Q of 5 or less, with coils of up to three bondwire loops in series, and the supply power at tt is budgeted to 30 mW. Ld is three 3.5 mm loops (16.97 nH at 403.5 MHz), damped by an rppd of about 220 ohm across it, and M3 is 120 um at about 4.5 mA. Lc is one 4.5 mm loop, loaded by the 50 ohm load line to a Q near 3.5.
     - stab bench at the five corners (driver tank 386 MHz with a loaded Q of 4.92 at ss_hot, 422 MHz and 3.91 at ff_hot), pa bench at ss_hot (6.61 dBm) and every corner, mc bench (30 of 30 samples, 6.26 to 8.28 dBm), supply power 23.6 mW at tt, all from ``signoff run signoff/pa405.toml`` on the schematic leaves; the first cut's Q of 5.2 to 5.4 is in doc/failures.rst; on the extracted core, ``signoff run signoff/pa405.toml`` on commit 6783ebe: driver tank 385 MHz and 4.95 at ss_hot, 422 MHz and 3.97 at ff_hot, 6.68 dBm at ss_hot, 30 of 30 samples (6.39 to 8.40 dBm), 23.8 mW at tt
   * - R20
     - With both tank capacitors of the variant returned to ground, the 50 to 80 mA circulating at f0 would cross the decoupling and the package, and put about 80 mV on vss in series with a 0.14 V input.
     - high
     - Each tank capacitor sits across its own coil (driver drain to vdd in pa405_driver, stage drain to vdd_pa in pa405_omatch), and every coil runs pad to pad on the die in the package model.
     - stab bench supply impedance at the die (peak 23.1 ohm on vdd and 60.3 ohm on vdd_pa, near 0.95 and 0.71 GHz, 4.2 and 4.6 ohm at f0, tt) and mu with the package model and the bondwire coupling at the five corners; pa bench at every corner, all from ``signoff run signoff/pa405.toml`` on the schematic leaves; on the extracted core (same command, commit 6783ebe) the peaks are 22.6 ohm on vdd and 60.4 ohm on vdd_pa at tt, and mu stays above 1 at every corner and code. The drawn core puts each tank capacitor between its coil's two pins (``layout/pa405_core.tcl``, README "pa405 layout")
   * - R21
     - A 50 ohm input termination to vrep_drv needs an RF ground of about 80 pF there and a 40 pF DC block, which the driver replica charges in about 600 ns on enable. The startup bench reads only the vdd_pa current, so it would pass.
     - high
     - A DC block of 44 pF at rfin, then a 50 ohm rppd to vss, the gate coupled from there through 2 pF and fed from vrep_drv through 5.2 kohm. The startup bench prints the settling of the vdd current beside vdd_pa's, with the project row ``bias_settling_vdd`` for both macros. Ccpl was cut from 10 pF to 3 pF, because the bias cell charges it through Rg2 (doc/failures.rst).
     - startup bench at every corner with the RF input quiet (vdd_pa current within 5% at 98.0 ns at most, vdd current at 131.9 ns at most, ss_cold), pdedge bench at every corner, input mismatch at most 0.05 dB, all from ``signoff run signoff/pa405.toml`` on the schematic leaves; on the extracted core (same command, commit 6783ebe) the vdd_pa current settles in 112.3 ns and the vdd current in 144.8 ns at most (ss_cold), and the input mismatch is 0.06 dB at most
   * - R22
     - The bondwire's small DC drop and a drain tank of Q 4, which removes the harmonics that lower the 2.45 GHz drain peak, would put M2 near 1.58 to 1.65 V at ff_cold.
     - high
     - M2's gate follows about 20% of the drain swing through its own node g2 (590 ohm from vcas, 24 pF to vss_pa and 6 pF from the drain), and M4 stays on the quiet vcas.
     - rows ``stress_pa_m2_vds`` and ``stress_pdedge_m2_vds`` at ff_cold (1.36 and 1.41 V), stab bench mu at every corner, from ``signoff run signoff/pa405.toml`` on the schematic leaves; the planted fault ``tests/faults/pa405_vcas_rf_ground.patch`` (g2's RF ground at 4 pF) takes ``pout_slow_hot`` to 3.64 dBm on the schematic; on the extracted core (commit 6783ebe) M2 peaks at 1.36 and 1.41 V at ff_cold, and the fault, which now changes the schematic and the drawn core alike, takes ``pout_slow_hot`` to 3.74 dBm
   * - R23
     - A second configuration with 120-period records at 403.5 MHz would cost six times the 2.45 GHz transient and take CI to 36 to 50 minutes.
     - medium
     - The variant's pa record is 30 periods at a 20 ps step, settled to 0.01 dB: the output power read over periods 20 to 30 lies 0.008 dB above that over periods 50 to 60 at tt and 0.005 dB at ss_hot, in runs of the CI run deck with a 60-period record outside CI, and ``signoff run signoff/pa405.toml`` was timed before the configuration was committed: 116 s of wall time and 775 s of CPU on 8 cores. On the merged extraction of the drawn core, with the model bench added, ``signoff run signoff/pa405.toml`` took 232 s of wall time and 1534 s of CPU (commit 6783ebe).
     - CI wall time in the closing note and in the README
   * - R24
     - Code 4, ss_cold against ff_hot. A gm held at 1/R_REF still moves 1.6 dB with the rppd corner, and M1's replica ran at about 0.49 V of drain while M1's drain sits at vdd less M2's Vgs, so M1 ran 12 to 25% above 80 times its replica. Together about 3 dB on the power stage alone.
     - high
     - The gm-setting pair is drawn in M1's unit finger with low-voltage cascodes. M1's replica (8 fingers, 20:1) sits under its own cascode on vcas, fed by a common-gate pull-up, so its drain follows d1, and M3's replica (2 fingers, 10:1) sits under a cascode likewise. The rppd term is part of the 3 dB budget of S21.
     - ``make replicas`` (stage and driver current against 20 and 10 times their replicas at the five corners and four crossings, codes 0, 4 and 7); stab bench S21 at f0 at the five corners. The stage and driver copy their replicas within 2.5% everywhere, but S21 at code 4 spans 10.70 dB (ss_cold) to 15.47 dB (ff_hot), 4.77 dB against the 3 dB budget; at ss and 0 C the supply adds 1.38 dB from 1.08 to 1.32 V (doc/failures.rst).
   * - R25
     - ff_hot, code 7, a part one sigma high. A minimum-length pair of one finger has a sigma of 7.6 mV against a defining drop of about 55 mV, so S21 moves about 1.3 dB per sigma against about 0.6 dB of mu margin, and no run judged mu with mismatch.
     - high
     - MN_REF1 has 8 fingers against 128 of MN_REF2, in two common-centroid rows with dummies at the ends, and the cascodes likewise.
     - row ``stability_mu_mismatch`` (stab bench, ff_hot, code 7, 30 fixed-seed mismatch samples, every sample above 1)
   * - R26
     - One quiescent-current window of 1.5 to 6 mA for every code. Code 0 at ss_cold and code 7 at ff_hot fall outside, so mu is not printed, and at a lower nominal the startup floor and the quiescent-current row would fail a bias that starts correctly.
     - medium
     - One table of design stage current per code and corner (``benches/stage_current.py``). The stab bench's window (half to twice), the startup floor (25%) and the quiescent-current row of ``signoff/pa_core.toml`` follow it.
     - stab bench at codes 0, 4 and 7 (rows ``stability_mu``, ``stability_mu_codes_0_7``, ``stability_mu_mismatch``), startup bench at code 4 (row ``bias_settling``), quiescent-current row of ``signoff/pa_core.toml``; ``tests/test_stage_current.py`` and ``tests/test_post.py``
   * - R27
     - The model's drive sweep taken to +3 dBm to find compression at ss_hot puts M3's gate at 1.5 to 1.85 V, so P1dB would be stated past the device rating and overstressed levels would enter the fit.
     - medium
     - The sweep prints the stress peaks at each level and ends at the first level where any peak reaches 1.5 V, which stays out of the fit. P1dB is taken 1 dB below the gain peak, and where the sweep ends first, ``p1db_output`` prints the output power at the stress limit and the model bench says so.
     - model bench at the five corners (row ``p1db_output``); ``tests/test_model_bench.py`` and ``tests/test_pa_model.py``
   * - R28
     - Code 0 at ff_hot. M1's gate-drain peak was 1.473 V against the 1.45 V target, and meeting the code-7 gain cap by less current would have raised it.
     - low
     - The code-7 gain cap is met by the lower stage current of the gm-holding cell (S21 at code 7 is 17.11 dB at most, against 18.5 dB), and the full code range 0 to 7 is kept. M1's gate-drain peak at code 0 and ff_hot is now 1.408 V.
     - pa bench at codes 0 and 7 (rows ``stress_pa_*_codes_0_7``) and at code 4, pdedge bench at code 7 (rows ``stress_pdedge_*``); one pdedge run at code 0 outside CI (ff_hot and ff_cold, 1.46 V on M1's gate to drain at both)
   * - R29
     - ss, 1.32 V, 0 C: MN_RUN_LOAD outpulled MP_RUN, so the kick stayed half on and the bias oscillated near 50 MHz.
     - medium
     - MN_RUN_LOAD 0.3 by 14 um; MN_RUN_HOLD holds running low in power-down.
     - rows ``bias_ripple_*`` (startup bench)
