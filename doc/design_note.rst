Design note: from the published amplifier to a 1.08 V rail
==========================================================

nahcascode-pa keeps the architecture of the 2.4 GHz amplifier in Power
Amplifiers and Antennas for Implantable Biomedical Transceivers (S. M.
Abdelsayed, McMaster University, 2006), Section 6.3: a single-ended class-AB
power stage with a cascode, driven by one gain stage, with a low-pass output
match and no output filter. That design was measured in a 0.18 um CMOS process
from 1.4 V, where its thick top-metal version gave 7.2 dBm at the 1 dB
compression point with 30.2% PAE and 12 mA (Section 6.3.3). This note lists
what had to change to carry it to IHP SG13G2 and a rail that sags to 1.08 V,
and why.

Unless a line says otherwise, the figures of this design come from the CI run
of ``.ci/run`` on commit ef5082e (extracted core, Magic's capacitance-only
extraction with merged fingers, in pa_top with coils, pads and the package
model). The drain loads come from that run's stab bench, and the compression
figures from its model bench.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Item
     - Published design (Section 6.3)
     - This design
   * - Supply
     - 1.4 V, measured
     - 1.08 to 1.32 V, every row held at 1.08 V, slow, 70 C
   * - Devices
     - 0.18 um CMOS
     - sg13_lv, L = 0.13 um, rated 1.5 V drain to source
   * - M1, M2
     - 68 and 70 fingers of 2.5 um
     - 160 fingers of 2.5 um each (400 um)
   * - Load at the drain
     - R\ :sub:`OPT` of 100 ohm targeted
     - 28.6 to 32.0 ohm in series with -11.0 to -14.2 ohm at f0
   * - Driver
     - one device, biased through an external bias-T
     - cascoded (M3, M4), tank damped by 650 ohm rppd
   * - Bias
     - 30 kohm feed resistor, off-chip first-stage bias
     - on-chip beta multiplier with start-up, replica mirrors, 3-bit code, pd
   * - Output power at rated drive
     - 7.2 dBm at 1 dB compression, 1.4 V
     - 9.23 dBm at tt, 6.10 dBm at ss_hot (1.08 V, 70 C)
   * - Drain efficiency
     - 32% at most
     - 41.5% at tt, 32.5% at ss_hot

The lower supply
----------------

The swing that is left at the drain sets everything else. At ss_hot the rail is
1.08 V, Lc's series resistance (Q = 10 at f0, kept at DC) drops about 50 mV at
the stage current, and the cascode stack needs a knee near 0.25 V at the peak
current, which leaves about 0.78 V of peak swing before the second harmonic
takes its share. The equation of Section 6.2, R\ :sub:`OPT` = (V\ :sub:`DD` -
V\ :sub:`k`)\ :sup:`2` / (2 P\ :sub:`out`), then asks for about 40 ohm where
the published design asked for 100 ohm from 1.5 V and a 0.5 V knee.

Three changes follow from it:

- M1 and M2 are 400 um each, more than twice the published widths, so that the
  stage reaches its knee at the higher peak current of a lower load.
- The choke is a tank. A large choke with a Q of 10 wastes the swing in its
  series resistance, so Lc is 3.2 nH, tuned at f0 by Cd (1.35 pF), with a
  loaded Q near 2.
- The driver is sized for a voltage gain of 2 to 3 at rated drive, not for the
  published 24 dB of small-signal gain. S21 at f0 is now 13.4 dB at tt
  (stab bench, extracted), with the stage at 1.64 mA. A larger driver would also have loaded
  the input match with its Miller capacitance.

The reference measured its output power at the 1 dB compression point. Here
the rated drive of -7 dBm is near that point at tt and at ss_hot, where the
model puts the 1 dB compression point at -7.7 and -7.0 dBm of available input
power. The project holds the output power at the 1 dB compression point
to at least 5 dBm at every corner (row p1db_output), so that the
specification's output power is reached within 1 dB of compression.

The optimum load
----------------

The cascode raises the knee, and the published design added it partly for that
reason, to bring R\ :sub:`OPT` down toward 50 ohm (Section 6.3.1). At 1.08 V
the load falls further, below 50 ohm, so the output match is a low-pass
L-section that steps 50 ohm down rather than up. Lo is 1.2 nH and Co 0.54 pF at
rfout, against the published 6 nH and 850 fF. Lo was 1.7 nH until the package
model put the vss_pa bondwire in series with the load's return.

The stab bench drives a 1 A test current into the M2 drain at the quiescent
point and prints the impedance there at 2.45 GHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Drain load, real part (ohm)
     - 30.3
     - 28.6
     - 29.1
     - 31.4
     - 32.0
   * - Drain load, imaginary part (ohm)
     - -12.7
     - -14.2
     - -14.0
     - -11.5
     - -11.0

The load includes M2's own output capacitance and the extracted wiring. Note
that at a load this low the resistance of the wiring counts more. Section 6.3.2
of the reference found up to 10% of efficiency in the power stage's supply and
ground connections, so the stage source, both grounds and the drain to rfout
path are drawn on TopMetal1 and TopMetal2. pa_top carries 0.155 ohm on vss,
from the driver to its pin, and 0.1 ohm on each of the others.

Drain and oxide stress on the cascode
-------------------------------------

A class-AB drain swings above the supply, and at 1.32 V and the fast corners
it swings furthest. sg13_lv is rated at 1.5 V drain to source, so the cascode
here does a job that it did not have in the published design: it splits the
drain swing between M1 and M2 so that neither exceeds 1.5 V. vcas sits at vdd,
and every peak \|Vds\|, \|Vgs\| and \|Vgd\| of M1 to M4 is a project row, held to
1.5 V at every corner, in steady drive and across a pd edge under drive.

.. list-table::
   :header-rows: 1

   * - Peak Vds of M2 (V)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Rated drive, pa bench
     - 1.11
     - 0.91
     - 1.00
     - 1.12
     - 1.23
   * - Across pd edges, pdedge bench, code 7
     - 1.12
     - 0.93
     - 1.01
     - 1.15
     - 1.25

The stress limited four choices:

- The driver is cascoded as well. By hand calculation in the plan's review, a
  single-device driver would swing its drain to 1.8 V at ss_hot and past 2 V at
  the fast corners.
- Power-down is sequenced. pd clamps the gates of M1 and M3 at once and lets
  vcas fall at least 50 ns later, and on enable the clamps release only once
  vcas is near vdd. The planted fault that releases the clamps on pd alone and
  delays vcas drives M2 to 2.00 V at ff_cold (pdedge bench, extracted, CI run
  on commit ef5082e).
- A series 2 f0 trap at the drain was not adopted. The drain's second and third
  harmonics now pull its peak down, and the review of the first circuit found
  that shorting the second would raise M2 to about 1.55 V at ff_cold. The second harmonic therefore stays a missed stretch row,
  at -13.3 dBc at ss_hot.
- Overdrive and load mismatch raise the peaks further. The datasheet states the
  mismatch and drive under which every peak stays at 1.5 V.

Bias and start-up
-----------------

The published design biased its first stage through an external bias-T and its
power stage through a 30 kohm resistor. This macro must start from pd within
200 ns, to 5% of its current, and draw at most 1 uA in power-down, so it has
its own constant-gm beta multiplier with a start-up that pd disarms, replica
mirrors for M1 and M3, and a 3-bit code for the stage current. The gate feed of
the power stage is 3 kohm, which with the coupling capacitor and M1's gate
gives a time constant of about 8 ns.

The first beta multiplier held the gm of its own 1 um devices, so the stage
current ran from 1.9 mA at ss_cold to 5.0 mA at ff_hot, and the small-signal
gain spread over 7.8 dB. In the package that spread made the fast corners
unstable. The present cell builds the gm-setting pair from M1's unit finger
(2.5 by 0.13 um, 8 against 128 fingers in two common-centroid rows), with
low-voltage cascodes that hold both drains near 0.2 V, so the gm of M1 follows
1/R_REF and only the rppd corner of R_REF moves it. The replicas of M1 (8
fingers, 20:1) and M3 (2 fingers, 10:1) sit under cascodes on vcas, fed by
common-gate pull-ups, so that each runs at the drain voltage of the device that
it copies. The stage and driver currents then stay within 2.5% of 20 and 10
times their replicas at the five corners, the four crossings and codes 0, 4
and 7 (``make replicas``, schematic). The start-up senses current rather than a
gate voltage, because with cascodes in the pair a gate can sit high while no
current flows, and ngspice's S-parameter analysis found that zero-current state
as its own operating point.

Coils, decoupling and supply pins
---------------------------------

The four coils are lumped models with a Q of 10 outside the core. The drain
tank's f0 current closes on the die through pa_decap (33 pF on vdd_pa), and
every bench feeds vdd and vdd_pa through 1 nH and 0.1 ohm. The driver tank is
damped by a 650 ohm rppd across Ld to a loaded Q near 2.3, because the
extracted MOS model lowers M1's gate capacitance, which tunes that tank through
the coupling capacitor, and a sharper tank moved the stage drive by up to 3 dB.
The damping was first 720 ohm, for a loaded Q near 2.7, went to 525 ohm for
stability in the package (next section), and came back to 650 ohm once the
gm-holding bias cell had narrowed the gain's spread over the corners.

Two grounds in a package
------------------------

The published design was measured on a board with its ground at the die, and
this macro's first benches did the same with an ideal vss. In a package, the
core reaches ground through bondwires, and a single ground pin shared by the
load's return and the input match feeds the output back into the input. The
core therefore has two ground pins. vss serves the input match, the driver, the
bias cell and the vdd decoupling, and it is the one ground that taps the
substrate. vss_pa serves the power stage, the output match and the vdd_pa
decoupling on metal alone, and Metal1 shields on vss_pa keep the output wiring
off the substrate. Every bench reaches the pins through
``benches/package.spice``, with 0.5 nH and 0.05 ohm on each ground bondwire.

The split is not enough on its own. Whatever couples the output side to the
substrate (the rfout pad, M2's drain junction, the remaining output wiring)
still returns through the vss bondwire into the input match. On the extracted
core with the first bias cell, the least mu with the package model stayed below
1 at the fast corners, where the gain was highest, and the damping that would
have held it above 1 cost the output power at ss_hot. The gm-holding bias cell
(see Bias and start-up) removed most of the gain's spread instead, and mu is now
above 1 at every corner and at codes 0, 4 and 7, and in each of 30 mismatch
samples at ff_hot and code 7. The failure log has the attempts that came
before, and ``doc/package.rst`` gives the figures against the ground
inductance (every swept figure holds up to 0.5 nH per pin).

The 405 MHz variant
-------------------

pa405 serves the MICS band at 403.5 MHz with the pins, bias cell, decoupling
cell and package of the 2.45 GHz macro. The published 405 MHz amplifier
(Section 6.4 of the reference) was one common-source stage with an off-chip
bias-T, 2.4 nH at the gate and 24.6 nH of on-chip load, measured at 8 dBm and
40.7% drain efficiency from 1.4 V. Four things changed, and the figures below
come from ``signoff run signoff/pa405.toml`` on the extracted core (commit
6783ebe), with the schematic leaves' figures in parentheses.

Two stages remain. A single stage needs 600 to 900 ohm at its gate, and a
step-up match from 50 ohm to that level takes 60 to 80 nH, which no bondwire
coil reaches. The input is terminated in 50 ohm (an rppd behind a 44 pF DC
block, held at 0 V so that nothing large charges on enable), and a cascoded
driver lifts the 0.13 V at its gate to about 0.6 V at M1's gate.

The coils are bondwires, and every tank is held to a loaded Q of 5 or less.
cap_cmim moves by 10% at its corners, which moves a tank by 5%, and a sharp tank
would lose its gain at ss_hot. The driver's Ld is three 3.5 mm loops (17 nH),
damped by an rppd across it, and the stage's Lc is one 4.5 mm loop loaded by the
50 ohm load line. Each tank capacitor sits across its own coil and every coil
runs from die pad to die pad, so the 50 to 80 mA that circulates at f0 never
crosses a supply or ground pin. Ld and Lc sit on different edges of the die,
because adjacent bondwires couple with k = 0.3.

M2's gate follows part of the drain swing. The bondwire drops only a few mV at
DC and a tank of Q 4 removes the harmonics that lower the 2.45 GHz drain peak,
so a fixed cascode gate would put M2 near 1.6 V at ff_cold. M2's gate sits on its
own node, fed from vcas through 590 ohm, with 24 pF to vss_pa and 6 pF from the
drain, so it follows about 20% of the drain swing and M1 takes the rest. M2's
peak at ff_cold is 1.36 V at rated drive and 1.41 V across the pd edges (1.36
and 1.41 V).

The supply is lower. From 1.08 V at ss_hot the variant delivers 6.68 dBm at
39.2% drain efficiency (6.61 dBm, 39.3%), and at tt 9.42 dBm at 50.9% from
1.2 V (9.32 dBm, 50.3%), for 23.8 mW in all. The coupling capacitor into M1's gate is 3 pF, not the 10 pF first
planned, because the bias cell charges it through Rg2 on enable and 10 pF took
the start-up past 200 ns.
