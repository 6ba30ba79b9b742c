Design review
=============

The faults below were found in the plan before any circuit existed, by reading and hand calculation against the specification. R11 came from a second reading of the plan. Each row gives the failing case, its severity, the fix that is in the design, and the bench or test in this repository that covers it. Benches are named as in ``signoff/pa.toml``. The pa, backoff, stab, startup and pdedge benches run at all five corners, the pdown bench at ff_hot, and the mc bench at the typical process with 1.08 V and 70 C.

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
     - startup bench, and the fault ``tests/faults/no_startup.patch``, which fails ``bias_settling`` at four corners (at ff_hot leakage alone starts the reference in about 95 ns). The settling tests in ``tests/test_measure.py`` and ``tests/test_post.py`` cover the stuck case.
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
     - pa bench with the 0.1 ohm resistors in ``spice/pa_top.spice``; the drawn core and its squares count are not built yet (``core_layout`` in ``signoff/pending``)
   * - R8
     - The kit's bondpad subcircuit is empty, so no bench would load rfin or rfout with a pad.
     - medium
     - Every bench gives each pad 60 fF to substrate and 0.3 ohm in series, sized for an 80 um TopMetal2 pad.
     - pa and stab benches
   * - R9
     - A 20 to 40 um driver has 15 to 25 dB more gain than needed, and its Miller capacitance exceeds the input L-section's whole shunt arm, so the input tuning moves with drive.
     - medium
     - M3 is 10 um at about 0.6 mA with a cascode, and the input shunt arm counts the gate at its rated-drive value.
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
