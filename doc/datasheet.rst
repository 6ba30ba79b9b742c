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
Q of 10, and sit outside the drawn core, which is 519.3 by 277.0 um.

Every transistor figure on this page comes from the extracted core: Magic's
capacitance-only extraction of pa_core with each device's fingers merged, in
pa_top with the coils, the wiring resistors and the pad and package models
below. Unless a line names another run, the figures come from the CI run of
``.ci/run`` on commit 23380fd, whose circuit and layout are those of this
release. Model figures come from the model bench of the same run and say so.
``make records`` on the same circuit gave the same model figures.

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
     - power-stage quiescent current of (4 + code)/8 times nominal, default 4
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
stress peak at rated drive into 50 ohm is 1.34 V (M2, across a pd edge, ff_cold).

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
input match, and the amplifier is unstable with as little as 0.25 nH in the
shared return.

The rows assume 0.5 nH per ground pin. Every figure that the package sweep
covers (mu at ff_cold and ss_cold, output power and drain efficiency at ss_hot,
drain efficiency and M2's peak at ff_cold) holds up to 0.25 nH per pin, and a
stab run at ff_hot with 0.25 nH gave a least mu of 1.024. At 0.5 nH mu misses at
the fast corners (see Electrical characteristics), and at 1 nH it misses at
ss_cold too. ``doc/package.rst`` has the sweep (``make package``, extracted
core, commit 0fa5f30). The other rows were not run at 0.25 nH.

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
     - 6.53 (ss_hot)
     - 9.61
     - 11.29 (ff_cold)
     - dBm
     - pa bench
   * - Transducer gain
     - 13.53 (ss_hot)
     - 16.61
     - 18.29 (ff_cold)
     - dB
     - pa bench
   * - Drain efficiency (power stage)
     - 33.3 (ss_hot)
     - 42.1
     - 45.9 (ff_cold)
     - %
     - pa bench
   * - PAE over all supply power
     - 28.3 (ss_hot)
     - 36.9
     - 40.4 (ff_cold)
     - %
     - pa bench
   * - Total supply power
     - 15.2 (ss_hot)
     - 24.3
     - 32.8 (ff_cold)
     - mW
     - pa bench
   * - Quiescent current of M1 and M2
     - 1.88 (ss_cold)
     - 2.99
     - 4.99 (ff_hot)
     - mA
     - pa bench
   * - Second harmonic
     - -27.2 (ff_cold)
     - -19.2
     - -14.4 (ss_cold)
     - dBc
     - pa bench
   * - Input mismatch loss
     - 0.00 (ss_hot)
     - 0.04
     - 0.16 (ff_hot)
     - dB
     - pa bench
   * - Small-signal gain
     - 14.0 (ss_cold)
     - 17.4
     - 21.3 (ff_hot)
     - dB
     - model fit
   * - Output power at 1 dB compression
     - 5.84 (ss_hot)
     - 9.69
     - 11.01 (ff_cold)
     - dBm
     - model
   * - Input power at 1 dB compression (available)
     - -10.26 (ff_hot)
     - -6.74
     - -5.62 (ss_cold)
     - dBm
     - model
   * - AM-PM at rated drive, from -25 dBm
     - 7.5 (ff_hot)
     - 11.7
     - 14.4 (ss_cold)
     - degrees
     - model
   * - Model against transistors, output power
     - 0.018 (ss_hot)
     - 0.033
     - 0.033 (tt)
     - dB
     - model bench
   * - Least Edwards-Sinsky mu, 0.1 to 10 GHz
     - 0.936 (ff_hot), missed
     - 1.029
     - 1.034 (ss_hot, ss_cold)
     -
     - stab bench
   * - Load at the M2 drain at f0, quiescent
     - 26.4 - j13.4 (ss_hot)
     - 27.7 - j12.3
     - 28.4 - j11.0 (ff_cold)
     - ohm
     - stab bench

Across the band at tt, the output power runs from 9.67 dBm at 2.400 GHz to
9.56 dBm at 2.4835 GHz (band bench, the commands of ``make plots`` on commit
23380fd). With 30 samples of
process and mismatch at 1.08 V and 70 C, every sample gave 4 dBm or more, from
6.20 to 8.44 dBm (mc bench).

The least mu misses the specification's limit of 1 at the fast corners, at
0.936 (ff_hot) and 0.976 (ff_cold) near 2.1 GHz, so the macro is not
unconditionally stable there in the stated package. The startup bench, with the
50 ohm source and load and no drive, settles to within 5% at every corner, so no
oscillation into 50 ohm moves the stage current by more than that. You must not
present the macro with
source or load impedances other than 50 ohm at the fast corners until this row
is met. ``doc/failures.rst`` gives the cause.

Power-down and start-up
-----------------------

pd high clamps the gates of M1 and M3 at once, lets vcas fall at least 50 ns
later, and holds the beta multiplier at zero current with its start-up
disarmed. In power-down, vdd and vdd_pa together draw 0.110 uA at ff_hot
(fast, 1.32 V, 70 C), the corner that the specification names (pdown bench,
pd held for 1 us, code 7).

Every enable is a start-up. After pd falls, vcas comes up first and the gate
clamps release only once an inverter sees vcas near vdd. The power-stage
current settles to within 5% of its final value in 66.0 ns (ff_hot) to 134.0 ns
(ss_cold), 91.1 ns at tt (startup bench). The peaks across pd edges under rated
drive stay within 1.5 V at every corner, at 1.34 V at most (M2, ff_cold,
pdedge bench).

O-QPSK
------

The model runs IEEE 802.15.4 O-QPSK at 2 Mchip/s with half-sine chips, at a
mean available power of -7 dBm. The standard's signal has a constant envelope,
so the model passes it unchanged: ACPR at 5 MHz offset is -40.0 dBc and the
margin to the relative transmit mask (-20 dB beyond 3.5 MHz, 100 kHz
resolution) is 15.9 dB at every corner, both set by the half-sine chips alone.
A band-limited variant (peak-to-average 2.13 dB) shows what the compression
and AM-PM add. Its ACPR is -76.3 dBc at worst (ss_cold) and its
mask margin 41.8 dB at least (ff_hot). The long records (10,000 symbols per corner) and
their method are in ``doc/records.rst``.

Ruggedness
----------

At ff_cold and code 7, the corner and code of the highest stress, every peak
stays at or below 1.5 V only with a matched load, up to 3 dB above rated drive
(M2 at 1.34 V drain to source at rated drive and 1.41 V at -4 dBm). A load of
VSWR 2:1 takes M2 past 1.5 V at five of eight phases, up to 1.67 V at 90
degrees, and 3:1 up to 1.85 V at 135 degrees, so you must keep the load matched
at the fast corners, for example with an attenuator or isolator between the
macro and an antenna that tissue can detune. The sweep and every case, misses
included, are in ``doc/ruggedness.rst`` (``make ruggedness``, extracted core
with the package model, commit 23380fd).

Plots
-----

.. figure:: drive_sweep.png

   Output power, gain, drain efficiency and PAE against available input power
   at tt and ss_hot. Dots are transistor runs on the extracted core, the star
   is the rated-drive run that the fit leaves out, and lines are the fitted
   model (model bench of ``make records``, commit e8bc785, the circuit of this
   release).

.. figure:: pout_supply.png

   Output power and drain efficiency against supply at tt and at ss 70 C,
   extracted (pa bench with ``--at vdd``, the commands of ``make plots``,
   commit 23380fd).

.. figure:: band.png

   Output power and gain across 2.400 to 2.4835 GHz at tt, extracted (band
   bench, the commands of ``make plots``, commit 23380fd).

.. figure:: mu.png

   Edwards-Sinsky mu from 0.1 to 10 GHz at the five corners, extracted, with
   the package model (stab bench, the commands of ``make plots``, commit
   23380fd). The fast corners dip below 1 near 2.1 GHz.

.. figure:: spectrum.png

   Spectrum of the band-limited O-QPSK record at the input and at the output
   of the tt model, against the relative mask (``make records``, commit
   e8bc785, model).

.. figure:: layout.png

   The drawn core, 519.3 by 277.0 um (``make layout-png``).
