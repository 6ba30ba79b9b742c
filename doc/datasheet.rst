nahcascode-pa datasheet
=======================

nahcascode-pa is a 2.4 GHz class-AB power amplifier hard macro on IHP SG13G2
for the transmitter of a battery-powered implant radio. It takes -7 dBm from a
50 ohm source and delivers at least 5 dBm into 50 ohm from a rail of 1.08 to
1.32 V, over 0 to 70 C and the process corners. Two cascoded stages (driver M3
and M4, power stage M1 and M2) sit between an L-section input match and a
low-pass output match. An on-chip constant-gm bias cell sets the currents
through replica mirrors, and pd and a 3-bit code are pins. The power stage and
the output match return to a ground pin of their own, vss_pa, apart from the
vss of the input and driver. The four coils (Lg, Ld, Lc, Lo) are lumped, with a
Q of 10, and sit outside the drawn core, which is 519.3 by 277.0 um. The
405 MHz variant, pa405, has a section of its own at the end of this page.

Every transistor figure on this page comes from the extracted core: Magic's
capacitance-only extraction of pa_core with each device's fingers merged, in
pa_top with the coils, the wiring resistors and the pad and package models
below. Unless a line names another run, the figures come from the CI run of
``.ci/run`` on a clean clone of commit ef5082e, whose circuit and layout are those
of this release but for the bias start-up, which commit a15c8c5 mended
(MN_RUN_LOAD and MN_RUN_HOLD, see the failure log), and for the metal that
commit 2da887e moved apart for the space rules beside wide lines (M5.f and
TM2.bR, see the failure log), which changed the capacitance on any net of the
extraction by 1.3 fF at most (ld, 53.7 to 52.4 fF). Figures that name a15c8c5
or 2da887e come from runs on that commit; the others were not rerun on them. Model figures come from
the model bench runs of ``make records`` on commit e36ae9f, on the same
extracted core with the model's present AM-PM form, and say so.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rfin
     - input
     - RF input, 50 ohm, AC coupled inside the core
   * - rfout
     - output
     - RF output into 50 ohm, AC coupled inside the core
   * - vdd
     - supply
     - driver and bias supply, 1.08 to 1.32 V
   * - vdd_pa
     - supply
     - power-stage supply, the top of Lc, metered apart for drain efficiency
   * - vss
     - ground
     - ground of the input match, driver, bias cell and vdd decoupling, and the substrate
   * - vss_pa
     - ground
     - ground of the power stage, output match and vdd_pa decoupling, on metal alone
   * - pd
     - input
     - power-down, active high, CMOS levels of vdd
   * - bias_code0, 1, 2
     - input
     - power-stage quiescent current of (4 + code)/8 times nominal, default 4 (1.64 mA at tt); every code is stable, see Bias code
   * - lg1, lg2, ld, lc, lo1
     - coil terminals
     - Lg from lg1 to lg2, Ld from vdd to ld, Lc from vdd_pa to lc, Lo from lo1 to rfout

Operating conditions and ratings
--------------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply, vdd and vdd_pa (the same rail)
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Frequency
     - 2.400 to 2.4835 GHz, rows judged at 2.45 GHz
   * - Rated drive
     - -7 dBm available from 50 ohm
   * - Device rating held by the design
     - 1.5 V peak on every \|Vds\|, \|Vgs\| and \|Vgd\| of M1 to M4 (sg13_lv)
   * - Largest drive and mismatch within that rating
     - -4 dBm available into a matched 50 ohm load (ff_cold, code 7); see Ruggedness

No figure was simulated above 1.32 V, and none is claimed there. The highest
stress peak at rated drive into 50 ohm, over the five corners and codes 0, 4
and 7, is 1.46 V (M1 Vgd, across a pd edge at code 7, ff_hot). At the crossing
ff_wcs_cold (fast, 1.32 V, 0 C, worst-case passives) M1's gate-drain peak
reaches 1.509 V across the enable edge at code 7 (pdedge bench, commits
a15c8c5 and 2da887e), over the rating, which is listed as open (``doc/crossings.rst``).
The crossings are the four of that page, and fast transistors with worst-case
passives at 1.32 V and 70 C were not run for this macro.

Models that the figures assume
------------------------------

.. list-table::
   :header-rows: 1

   * - Model
     - Value
   * - Supply bondwire, vdd and vdd_pa each
     - 1 nH in series with 0.1 ohm, from an ideal source
   * - Ground bondwire, vss and vss_pa each
     - 0.5 nH in series with 0.05 ohm to the board ground, the two coupled with k = 0.3
   * - RF pad, rfin and rfout each
     - 60 fF to the substrate (vss on the die side of its bondwire) and 0.3 ohm in series (80 um TopMetal2 pad)
   * - Source and load
     - 50 ohm each, returned to the board ground
   * - Wiring of vss, vss_pa, lc, lo1 and rfout
     - in pa_top, 0.155 ohm on vss and 0.1 ohm on the others
   * - Coils Lg, Ld, Lc, Lo
     - 10, 9.0, 3.2 and 1.2 nH at Q = 10 (2.45 GHz), the series R kept at DC
   * - pd and code bits
     - driven by kit inverters (sg13g2_inv_1) on a supply of their own

The input and output are specified at the pads, rfin and rfout, with the pad
model above. vss and vss_pa need bondwires of their own. Joined on the die or
in the package, they close a loop from the load's return current into the
input match. With vss_pa joined to vss inside the core, the least mu falls to
0.912 at ff_hot with the package model (the planted fault
``tests/faults/merged_grounds.patch`` in the same CI run).

The rows assume 0.5 nH per ground pin. Every figure that the package sweep
covers (mu at ff_cold and ss_cold, output power and drain efficiency at ss_hot,
drain efficiency and M2's peak at ff_cold), at codes 4 and 7, holds up to
0.5 nH per pin, which is therefore the largest ground inductance that this
datasheet allows. At 1 nH per pin mu falls to 0.894 at ff_cold and 0.949 at
ss_cold (code 7), and the output power at ss_hot to 4.39 dBm (code 4).
``doc/package.rst`` has the sweep (``make package``, extracted core, commit
940eb26, the circuit of this release but for the bias start-up). The other rows were run at 0.5 nH only.

Electrical characteristics
--------------------------

At rated drive, 2.45 GHz, 50 ohm load and code 4. Minimum and maximum are over
the five corners (tt 1.2 V 27 C, ss_hot 1.08 V 70 C, ss_cold 1.08 V 0 C,
ff_hot 1.32 V 70 C, ff_cold 1.32 V 0 C), and the corner is named beside each.
Slow corners take the worst-case resistors and capacitors, fast ones the best.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source
   * - Output power
     - 6.10 (ss_hot)
     - 9.23
     - 10.80 (ff_cold)
     - dBm
     - pa bench
   * - Transducer gain
     - 13.10 (ss_hot)
     - 16.23
     - 17.80 (ff_cold)
     - dB
     - pa bench
   * - Drain efficiency (power stage)
     - 32.5 (ss_hot)
     - 41.5
     - 44.9 (ff_cold)
     - %
     - pa bench
   * - PAE over all supply power
     - 27.1 (ss_hot)
     - 35.9
     - 39.3 (ff_cold)
     - %
     - pa bench
   * - Total supply power
     - 14.3 (ss_hot)
     - 22.8
     - 30.1 (ff_cold)
     - mW
     - pa bench
   * - Quiescent current of M1 and M2
     - 1.21 (ss_cold)
     - 1.64
     - 2.14 (ff_hot)
     - mA
     - stab bench
   * - Second harmonic
     - -21.2 (ff_cold)
     - -16.8
     - -13.3 (ss_hot)
     - dBc
     - pa bench
   * - Input mismatch loss
     - 0.00 (ss_hot)
     - 0.04
     - 0.16 (ff_hot)
     - dB
     - pa bench
   * - S21 at 2.45 GHz, small signal
     - 10.70 (ss_cold)
     - 13.44
     - 15.47 (ff_hot)
     - dB
     - stab bench
   * - Output power at 1 dB compression
     - 6.08 (ss_hot)
     - 9.02
     - 10.51 (ff_cold)
     - dBm
     - model
   * - Input power at 1 dB compression (available)
     - -7.86 (ff_cold)
     - -7.70
     - -6.98 (ss_hot)
     - dBm
     - model
   * - AM-PM at rated drive, from -25 dBm
     - 8.9 (ff_hot)
     - 14.7
     - 17.5 (ss_cold)
     - degrees
     - model
   * - Model against transistors, output power
     - 0.028 (ss_cold)
     - 0.061
     - 0.061 (tt)
     - dB
     - model bench
   * - Least Edwards-Sinsky mu, 0.1 to 10 GHz
     - 1.024 (ff_hot, ff_cold)
     - 1.029
     - 1.034 (ss_hot, ss_cold)
     - 
     - stab bench
   * - Load at the M2 drain at f0, quiescent
     - 28.6 - j14.2 (ss_hot)
     - 30.3 - j12.7
     - 32.0 - j11.0 (ff_cold)
     - ohm
     - stab bench

Across the band at tt, the output power runs from 9.29 dBm at 2.400 GHz to
9.17 dBm at 2.4835 GHz (band bench, the commands of ``make plots`` on commit
940eb26, the circuit of this release but for the bias start-up). With 30 samples of process and mismatch
at 1.08 V and 70 C, 30 of 30 samples gave 4 dBm or more, from 5.85 to
7.95 dBm (mc bench).

With the package model, the least mu from 0.1 to 10 GHz is 1.024 (ff_cold) at
code 4, and it lies at the low end of the sweep at every corner and code, so
the amplifier is unconditionally stable over the band and its harmonics. Over
30 fixed-seed mismatch samples at ff_hot and code 7, the corner and code of the
most gain, the least mu is 1.0049 and every sample stays above 1 (stab
bench, row ``stability_mu_mismatch``).

Bias code
---------

The code scales the power stage's quiescent current by (4 + code)/8 of its
value at code 4. The bias cell holds the gm of M1 near 1/R_REF rather than a
fixed current. The table gives each code at the corners of least and most gain (stab bench for
the quiescent current, S21 and mu; pa bench at rated drive for the rest).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Quiescent current (mA)
     - S21 at 2.45 GHz (dB)
     - Least mu
     - Output power (dBm)
     - Drain efficiency (%)
     - Highest stress peak (V)
   * - ss_cold
     - 0
     - 0.61
     - 5.79
     - 1.034
     - 6.34
     - 34.2
     - 1.12 (M3 Vgs)
   * - ss_cold
     - 4
     - 1.21
     - 10.70
     - 1.034
     - 6.87
     - 35.4
     - 1.11 (M3 Vgs)
   * - ss_cold
     - 7
     - 1.65
     - 12.63
     - 1.034
     - 7.11
     - 35.8
     - 1.11 (M3 Vgs)
   * - ss_hot
     - 0
     - 0.71
     - 5.87
     - 1.034
     - 5.34
     - 30.6
     - 1.11 (M3 Vgs)
   * - ss_hot
     - 4
     - 1.40
     - 10.87
     - 1.034
     - 6.10
     - 32.5
     - 1.11 (M3 Vgs)
   * - ss_hot
     - 7
     - 1.91
     - 12.79
     - 1.034
     - 6.44
     - 33.2
     - 1.10 (M3 Vgs)
   * - tt
     - 0
     - 0.83
     - 8.87
     - 1.029
     - 8.80
     - 40.8
     - 1.15 (M4 Vds)
   * - tt
     - 4
     - 1.64
     - 13.44
     - 1.029
     - 9.23
     - 41.5
     - 1.13 (M4 Vds)
   * - tt
     - 7
     - 2.25
     - 15.20
     - 1.029
     - 9.44
     - 41.7
     - 1.12 (M2 Vds)
   * - ff_hot
     - 0
     - 1.08
     - 11.15
     - 1.024
     - 9.83
     - 42.0
     - 1.41 (M1 Vgd)
   * - ff_hot
     - 4
     - 2.14
     - 15.47
     - 1.024
     - 10.24
     - 42.7
     - 1.36 (M1 Vgd)
   * - ff_hot
     - 7
     - 2.93
     - 17.11
     - 1.024
     - 10.45
     - 42.9
     - 1.34 (M1 Vgd)
   * - ff_cold
     - 0
     - 0.94
     - 10.99
     - 1.024
     - 10.46
     - 44.6
     - 1.37 (M1 Vgd)
   * - ff_cold
     - 4
     - 1.87
     - 15.22
     - 1.024
     - 10.80
     - 44.9
     - 1.32 (M1 Vgd)
   * - ff_cold
     - 7
     - 2.57
     - 16.89
     - 1.024
     - 10.97
     - 45.0
     - 1.30 (M1 Vgd)

At code 4, S21 spans 10.70 dB (ss_cold) to 15.47 dB (ff_hot), 4.77 dB over the
corners. The design's budget was 3 dB. The rppd corner of R_REF takes 1.45 dB of
it, as planned. At ss and 0 C the supply raises S21 by 1.38 dB from 1.08 to
1.32 V, where the stage current rises by 8.7% (stab bench, extracted core,
commit a15c8c5; ``doc/failures.rst``). At code 7, S21 is 17.11 dB at
most. The stage and driver currents stay within 2.5% of 20 and 10 times their
replicas at the five corners, the four crossings and codes 0, 4 and 7
(``make replicas``, schematic).
The pd-edge stress rows run at code 7 only. One more pdedge run at code 0
(``signoff sim signoff/pa.toml pdedge --at code=0`` at ff_hot and ff_cold,
commit ef5082e) gave M1's gate-drain peak at 1.46 V at both corners, against
1.46 and 1.45 V at code 7. Codes 1 to 6 were not run across the edges.


Power-down and start-up
-----------------------

pd high clamps the gates of M1 and M3 at once, lets vcas fall at least 50 ns
later, and holds the beta multiplier at zero current with its start-up
disarmed. In power-down, vdd and vdd_pa together draw 0.128 uA at ff_hot
(fast, 1.32 V, 70 C), the corner that the specification names (pdown bench,
code 7). That figure is read 1 us after pd is asserted, as the mean of the
last 200 ns, before the current has settled, and the settled current is
higher.

Every enable is a start-up. After pd falls, vcas comes up first and the gate
clamps release only once an inverter sees vcas near vdd. The power-stage
current settles to within 5% of its final value in 38.0 ns (ff_cold) to 95.2 ns
(ss_hot), 57.9 ns at tt, with the RF input quiet (startup bench, code 4,
extracted core, commit a15c8c5). 300 to 400 ns after enable, vrep_pa moves by 0.0007 mV peak-to-peak
and the stage current by 0.0017% at most, and at ss, 1.32 V and 0 C by less
than 1e-6 mV at codes 0, 4 and 7 and in two mismatch samples (same runs). The peaks across pd edges under rated
drive and code 7 stay within 1.5 V at every corner, at 1.46 V at most (M1 Vgd, ff_hot,
pdedge bench). At the crossing ff_wcs_cold the same peak reaches 1.509 V, 20 ns
after enable, while M1's gate recovers from its clamp (see Operating
conditions).

O-QPSK
------

The model runs IEEE 802.15.4 O-QPSK at 2 Mchip/s with half-sine chips, at a
mean available power of -7 dBm. The standard's signal has a constant envelope,
so the model passes it unchanged: ACPR at 5 MHz offset is -40.0 dBc and the
margin to the relative transmit mask (-20 dB beyond 3.5 MHz, 100 kHz
resolution) is 15.9 dB at every corner, both set by the half-sine chips alone.
A band-limited variant (peak-to-average 2.13 dB) shows what the compression
and AM-PM add. Its ACPR is -69.3 dBc at worst (tt) and its mask margin 43.7 dB
at least (ff_hot). These figures are the 10,000-symbol records of ``make
records`` on commit e36ae9f, the circuit of this release but for the bias start-up, and
``doc/records.rst`` has them with their method.

Ruggedness
----------

At ff_cold and code 7, every peak stays at or below 1.5 V only with a matched
load, up to 3 dB above rated drive (M2 at 1.25 V drain to source at rated
drive and 1.35 V at -4 dBm, M1's gate to drain at 1.30 and 1.41 V). A load of
VSWR 2:1 takes M2 past 1.5 V at three of eight phases, up to 1.60 V at 90
degrees, and 3:1 at five, up to 1.81 V at 135 degrees, so you must keep the
load matched, for example with an attenuator or isolator between the macro and
an antenna that tissue can detune. The sweep and every case, misses included,
are in ``doc/ruggedness.rst`` (``make ruggedness``, extracted core with the
package model, commit b031cbc, whose pa_core is that of this release).

Plots
-----

.. figure:: drive_sweep.png

   Output power, gain, drain efficiency and PAE against available input power
   at tt and ss_hot. Dots are transistor runs on the extracted core, the star
   is the rated-drive run that the fit leaves out, and lines are the fitted
   model (model bench of ``make records``, commit 940eb26, the circuit of this
   release).

.. figure:: pout_supply.png

   Output power and drain efficiency against supply at tt and at ss 70 C,
   extracted (pa bench with ``--at vdd``, the commands of ``make plots``,
   commit 940eb26).

.. figure:: band.png

   Output power and gain across 2.400 to 2.4835 GHz at tt, extracted (band
   bench, the commands of ``make plots``, commit 940eb26).

.. figure:: mu.png

   Edwards-Sinsky mu from 0.1 to 10 GHz at the five corners, extracted, with
   the package model (stab bench, the commands of ``make plots``, commit
   940eb26). mu is least at the low end of the sweep at every corner.

.. figure:: spectrum.png

   Spectrum of the band-limited O-QPSK record at the input and at the output
   of the tt model, against the relative mask (``make records``, commit
   940eb26, model).

.. figure:: layout.png

   The drawn core, 519.3 by 277.0 um (``make layout-png``).

pa405, the 405 MHz variant
--------------------------

pa405 serves the MICS band (402 to 405 MHz) for an implant that only
transmits. It takes -7 dBm from a 50 ohm source at 403.5 MHz and delivers at
least 5 dBm into 50 ohm from the same rail of 1.08 to 1.32 V, over 0 to 70 C
and the process corners. It keeps the pins, the bias cell, the decoupling cell
and the two grounds of the 2.4 GHz macro. The input is a 44 pF DC block into a
50 ohm rppd termination, coupled to the driver gate through 2 pF. The driver
(M3 and M4, 120 um each) and the power stage (M1 and M2, 400 um each) are
cascoded, and each drives a tank of a bondwire coil with a cap_cmim across it,
held to a loaded Q of 5 or less. M2's gate sits on a node of its own, fed from
vcas through 590 ohm, with 24 pF to vss_pa and 6 pF from the drain, so that it
follows about a fifth of the drain swing. A 40 pF DC block leads to rfout. The
drawn core is 770.0 by 405.0 um.

Every transistor figure of this section comes from the extracted core:
Magic's capacitance-only extraction of pa405_core with each device's fingers
merged, in pa405_top with the drawn wiring resistance, reached through the
bondwire package below. Unless a line names another run, the figures come from
``signoff run signoff/pa405.toml`` on commit 6783ebe, which ended ``SIGNOFF
PASS`` with every row met. The CI run of commit 4439f37 gave the same figures.
The circuit and layout of 6783ebe are those of this release but for the bias
start-up of a15c8c5 and for the metal that 2da887e moved apart for M5.f and
TM2.bR, which changed the capacitance on any net of the extraction by 8.0 fF
at most (vss, 2498 fF) and that on rfout by 3.4 fF (409 fF). Figures that name
a15c8c5 or 2da887e come from runs on that commit. Model figures come from
the model bench of the same run and say so.

Pins and pad order
~~~~~~~~~~~~~~~~~~

The pins have the functions of the 2.4 GHz macro's, and the coil pins replace
lg1, lg2, ld, lc and lo1. The package model couples the bondwires by the
positions below, which are the drawn ones, so the pads of the package must keep
them. Positions count from the top on the west and east edges, from the left on
the north edge and from the right on the south edge.

.. list-table::
   :header-rows: 1

   * - Edge
     - Pins in order
   * - West
     - vdd, rfin, vss, pd, bias_code0, bias_code1, bias_code2
   * - North
     - vdd (ld_top, the supply end of Ld), ld_1, ld_2, ld
   * - East
     - vdd_pa, rfout, vss_pa
   * - South
     - vdd_pa (lc_top, the supply end of Lc), lc

ld_1 and ld_2 land the inner pads of Ld. Nothing on the die joins them, and
each carries two bondwire loops.

Bondwire coils and package
~~~~~~~~~~~~~~~~~~~~~~~~~~

Both coils are 25 um gold bondwires from die pad to die pad, so the tank
current closes on the die. A loop is taken as 1 nH and 0.08 ohm per mm, with
60 fF per pad, and the loops of one coil couple with k = 0.3.

.. list-table::
   :header-rows: 1

   * - Coil
     - Loops
     - Inductance at 403.5 MHz
     - Q at 403.5 MHz
     - Tank capacitor across it
   * - Ld, vdd to ld
     - three of 3.5 mm (ld_top to ld_1, ld_1 to ld_2, ld_2 to ld)
     - 16.97 nH
     - 50
     - 8.6 pF, with about 220 ohm of rppd
   * - Lc, vdd_pa to lc
     - one of 4.5 mm (lc_top to lc)
     - 4.51 nH
     - 32
     - 27.5 pF

The rows assume the supply and ground bondwires of the 2.4 GHz macro (1 nH and
0.1 ohm per supply, 0.5 nH and 0.05 ohm per ground), coupled to their
neighbours on the same edge by k = 0.3, 0.1 and 0.03 at one, two and three or
more pad positions, and the RF pad model of the 2.4 GHz macro. A loop of
another length moves its tank's centre by half the relative change in
inductance, in the other direction.

Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~

At rated drive, 403.5 MHz, 50 ohm load and code 4, extracted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - Unit
   * - Output power
     - 9.42
     - 6.68
     - 6.97
     - 10.02
     - 10.41
     - dBm
   * - Transducer gain
     - 16.42
     - 13.68
     - 13.97
     - 17.02
     - 17.41
     - dB
   * - Drain efficiency (power stage)
     - 50.9
     - 39.2
     - 40.3
     - 48.7
     - 51.0
     - %
   * - PAE over all supply power
     - 35.9
     - 26.3
     - 28.3
     - 33.0
     - 36.1
     - %
   * - Total supply power
     - 23.8
     - 16.9
     - 16.9
     - 29.8
     - 29.9
     - mW
   * - Quiescent current of M1 and M2
     - 1.67
     - 1.42
     - 1.23
     - 2.18
     - 1.91
     - mA
   * - Second harmonic
     - -20.4
     - -19.3
     - -19.8
     - -16.5
     - -16.7
     - dBc
   * - Third harmonic
     - -28.9
     - -33.3
     - -31.7
     - -31.2
     - -30.0
     - dBc
   * - Input mismatch loss
     - 0.04
     - 0.04
     - 0.04
     - 0.06
     - 0.06
     - dB
   * - S21 at 403.5 MHz, small signal
     - 14.35
     - 11.36
     - 11.36
     - 14.82
     - 14.70
     - dB
   * - Least Edwards-Sinsky mu, 10 MHz to 10 GHz, codes 0, 4 and 7
     - 1.0006
     - 1.0007
     - 1.0007
     - 1.0005
     - 1.0005
     -
   * - Driver tank centre, loaded Q
     - 402, 4.45
     - 385, 4.95
     - 385, 4.93
     - 422, 3.97
     - 422, 3.95
     - MHz, -
   * - Output power at 1 dB compression (model)
     - 9.16
     - 6.66
     - 6.77
     - 10.03
     - 10.50
     - dBm
   * - AM-PM at rated drive, from -25 dBm (model)
     - 6.3
     - 7.5
     - 8.1
     - 4.6
     - 4.5
     - degrees
   * - Model against transistors, output power
     - 0.099
     - 0.063
     - 0.069
     - 0.166
     - 0.082
     - dB
   * - Highest stress peak, codes 0, 4 and 7 and pd edges
     - 1.36 (M4 Vds)
     - 1.26 (M4 Vds)
     - 1.28 (M4 Vds)
     - 1.46 (M1 Vgd)
     - 1.41 (M2 Vds)
     - V

The output power at code 0 and 7 runs from 6.15 and 6.91 dBm at ss_hot to
9.85 and 10.65 dBm at ff_cold, and every code is stable at every corner. The
least mu lies at 10 MHz, the low end of the sweep, where the tanks are far
below resonance and the output DC block makes the port nearly lossless. From
100 MHz up it is 1.025 or more, and from 1 GHz up 1.033 or more. Across the
band at tt the output power stays within 0.01 dB of 9.42 dBm from 402 to
405 MHz (band bench, ``make plots405`` on commit 6783ebe). With 30 samples of
process and mismatch at 1.08 V and 70 C, 30 of 30 gave 4 dBm or more, from
6.39 to 8.40 dBm, and over 30 mismatch samples at ff_hot and code 7 every
least mu is 1.0005. Over the five sign-off corners the highest stress peak,
1.46 V on M1's gate to drain at ff_hot and code 0, holds the 1.5 V rating with
about 40 mV to spare.

The crossings of pa405 are the four listed in ``doc/crossings.rst``
(ss_1v32_cold, ff_1v08_hot, ss_bcs_hot and ff_wcs_cold). Across them every row
holds on the extracted core (commit 0f544e1), with 6.20 dBm at ss_bcs_hot the
lowest output power and 1.45 V the highest stress peak. At fast transistors,
1.32 V and 70 C with worst-case passives, M1's gate-drain peak at rated drive
exceeds the 1.5 V rating at every code run, with 1.559, 1.526 and 1.507 V at
codes 0, 4 and 7 (failing). The second harmonic, the stretch row that is
missed at every corner, misses there too. The other rows of the pa bench hold,
with 9.90 dBm and 47.1% at code 0 the lowest output power and drain
efficiency. Only the pa bench was run there, with
``signoff sim benches/crossing_pa405_ff_wcs_hot.toml pa --corner ff_wcs_hot --at code=0,4,7 --samples 0``
on the extracted core of commit 2da887e. ``make crossings`` does not run that
case, and it stands in ``signoff/pending``.

Power-down takes 0.139 uA from vdd and vdd_pa at ff_hot (code 7), read 1 us
after pd is asserted, before the current has settled. The settled current is
higher. With the RF input quiet, the vdd_pa current settles to 5% after enable
in 50.4 ns (ff_cold) to 115.6 ns (ss_cold) and the vdd current in 47.6 ns
(ff_cold) to 148.7 ns (ss_cold) (startup bench, code 4, extracted core, commit
a15c8c5).

At ff_hot the model's fit ends at -8 dBm, because the next level of the sweep
takes M1's gate-drain peak to 1.53 V, so the model reaches rated drive by
extrapolation there. Its error at rated drive is 0.166 dB.

MICS records
~~~~~~~~~~~~

The model runs O-QPSK with half-sine chips (MSK) at 100 kchip/s, a record of
320,000 chips at a mean available power of -7 dBm. Its main lobe ends at
75 kHz. The constant-envelope record passes the model unchanged in shape, with
-31.1 dBc of power outside the 300 kHz channel and 10.9 dB of margin to the
limit 20 dB under the peak density (3 kHz resolution). A band-limited record
(peak-to-average 2.23 dB) shows what the compression and AM-PM add: -52.6 dBc
outside the channel at worst (ff_hot) and a margin of 32.3 dB at least
(ff_hot). At ff_hot 86% of its samples lie above the model's fit range. These
are the records of ``make records`` on commit 6783ebe, and
``doc/records.rst`` has them with their method.

Ruggedness
~~~~~~~~~~

At ff_cold and code 7, every peak stays at or below 1.5 V only into a matched
load at rated drive, where M2 reaches 1.39 V drain to source. A load of VSWR
2:1 takes M2 past 1.5 V at four of eight phases, up to 1.75 V at 45 degrees,
and 3:1 at four, up to 1.94 V at 45 degrees. 3 dB over rated drive into 50 ohm
takes M1's gate to drain to 1.55 V and M4 and M2 just past 1.5 V. M2 starts
higher at rated drive than in the 2.4 GHz macro (1.39 V against 1.25 V), so
pa405 has less margin. You must keep its load matched and its drive at -7 dBm
or below. ``doc/ruggedness.rst`` has every case (``make ruggedness405``,
extracted core, commit 6783ebe).

Plots
~~~~~

.. figure:: pa405_drive_sweep.png

   Output power, gain, drain efficiency and PAE against available input power
   at tt and ss_hot, extracted, with the fitted model as lines (model bench of
   ``make records``, commit 6783ebe).

.. figure:: pa405_pout_supply.png

   Output power and drain efficiency against supply at tt and at ss 70 C,
   extracted (``make plots405``, commit 6783ebe).

.. figure:: pa405_band.png

   Output power and gain across 402 to 405 MHz at tt, extracted (band bench,
   ``make plots405``, commit 6783ebe).

.. figure:: pa405_mu.png

   Edwards-Sinsky mu from 10 MHz to 10 GHz at the five corners, extracted,
   with the package model (stab bench, ``make plots405``, commit 6783ebe).

.. figure:: pa405_spectrum.png

   Spectrum of the band-limited MICS record at the input and at the output of
   the tt model, against the 300 kHz channel (``make records``, commit
   6783ebe, model).

.. figure:: layout_pa405.png

   The drawn core, 770.0 by 405.0 um (``make layout-png``).
