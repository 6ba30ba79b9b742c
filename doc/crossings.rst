Crossings of the ranges
=======================

The five sign-off corners pair slow process with low supply and fast process with high supply, and they take the passives from the same side as the transistors. The four runs below cross those pairings, once each, outside CI. They run the shortest bench of each block: pa for the driver, stage and matching networks, startup for the bias cell, pdown for power-down, pdedge for the enable and disable sequence, and stab for stability, the driver tank and the supply impedance.

You can repeat them with ``make crossings``, which runs ``signoff sim benches/crossings.toml pa startup stab pdown pdedge`` at the four corners that ``benches/crossings.toml`` adds to the sign-off configuration. They were run four times: first on the schematic (transistors with estimated wire loads) at commit 846e854, before the core was drawn, then on the extracted core of commit 7caaccc after Ld and Lc were retuned for the extraction, both with the single ground, then on the extracted core with the split ground and the package model, and last on the extracted core with the gm-holding bias cell, the circuit of the CI run in the README. The 405 MHz variant ran twice through ``benches/crossings_pa405.toml``, first on its schematic leaves and then on its extracted core.

The startup bench runs with the RF input quiet. The pdown bench reads the current 1 us after pd is asserted, as the mean of the last 200 ns. At ff_hot the current has not settled by then and settles higher (see the datasheet), and at the crossings it was not followed further.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply, temperature
     - Resistors, capacitors
   * - ss_1v32_cold
     - ss
     - 1.32 V, 0 C
     - wcs
   * - ff_1v08_hot
     - ff
     - 1.08 V, 70 C
     - bcs
   * - ss_bcs_hot
     - ss
     - 1.08 V, 70 C
     - bcs
   * - ff_wcs_cold
     - ff
     - 1.32 V, 0 C
     - wcs

Schematic, before the drawing
-----------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v32_cold
     - ff_1v08_hot
     - ss_bcs_hot
     - ff_wcs_cold
     - Limit
   * - Output power (dBm)
     - 10.86
     - 8.07
     - 6.53
     - 11.39
     - at least 5
   * - Drain efficiency (%)
     - 42.6
     - 39.5
     - 34.3
     - 43.5
     - at least 22
   * - Total supply power (mW)
     - 31.2
     - 18.5
     - 15.0
     - 34.5
     - at most 36 at tt
   * - Second harmonic (dBc)
     - -20.1
     - -18.2
     - -13.9
     - -27.8
     - at most -30 (stretch)
   * - Input mismatch loss (dB)
     - 0.08
     - 0.46
     - 0.48
     - 0.07
     - at most 1 (project)
   * - Highest stress peak, rated drive (V)
     - 1.34 (M2 Vds)
     - 1.03 (M4 Vds)
     - 1.04 (M4 Vds)
     - 1.32 (M1 Vgd)
     - at most 1.5 (project)
   * - Highest stress peak, across pd edges (V)
     - 1.37 (M2 Vds)
     - 1.17 (M4 Vds)
     - 1.15 (M3 Vgs)
     - 1.34 (M2 Vds)
     - at most 1.5 (project)
   * - Bias settling after enable, RF input quiet (ns)
     - 103.3
     - 67.7
     - 80.0
     - 93.7
     - at most 200
   * - Quiescent current of M1 and M2 (mA)
     - 2.42
     - 3.95
     - 3.23
     - 3.09
     -
   * - Power-down current, 1 us after pd (uA)
     - 0.035
     - 0.042
     - 0.005
     - 0.042
     - at most 1 at ff_hot
   * - Least mu, 0.1 to 10 GHz
     - 1.022
     - 1.023
     - 1.023
     - 1.022
     - above 1
   * - Driver tank centre (GHz), loaded Q
     - 2.44, 2.91
     - 2.44, 2.82
     - 2.48, 2.75
     - 2.40, 2.98
     -
   * - Peak supply impedance at the die, vdd / vdd_pa (ohm)
     - 18.1 / 32.4
     - 21.7 / 33.8
     - 22.3 / 33.8
     - 17.7 / 32.4
     -

No block stopped working and no row was missed at any crossing on the schematic, so no case was added as a row. The lowest output power is at slow transistors with bcs passives (6.53 dBm), 0.18 dB below ss_hot, where the bcs capacitors move the driver tank up to 2.48 GHz and the input mismatch loss up to 0.48 dB. The highest stress stays at ff_cold, 1.45 V across the pd edges.

Extracted core
--------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v32_cold
     - ff_1v08_hot
     - ss_bcs_hot
     - ff_wcs_cold
     - Limit
   * - Output power (dBm)
     - 11.13
     - 8.57
     - 7.33
     - 11.62
     - at least 5
   * - Drain efficiency (%)
     - 44.4
     - 42.9
     - 38.7
     - 44.8
     - at least 22
   * - Total supply power (mW)
     - 31.7
     - 19.0
     - 15.8
     - 35.2
     - at most 36 at tt
   * - Second harmonic (dBc)
     - -21.6
     - -21.3
     - -15.8
     - -28.7
     - at most -30 (stretch)
   * - Input mismatch loss (dB)
     - 0.08
     - 0.48
     - 0.49
     - 0.07
     - at most 1 (project)
   * - Highest stress peak, rated drive (V)
     - 1.39 (M4 Vds)
     - 1.07 (M4 Vds)
     - 1.16 (M3 Vgs)
     - 1.41 (M1 Vgd)
     - at most 1.5 (project)
   * - Highest stress peak, across pd edges (V)
     - 1.39 (M4 Vds)
     - 1.08 (M2 Vgd)
     - 1.16 (M3 Vgs)
     - 1.40 (M1 Vgd)
     - at most 1.5 (project)
   * - Bias settling after enable, RF input quiet (ns)
     - 109.9
     - 73.7
     - 91.4
     - 96.7
     - at most 200
   * - Quiescent current of M1 and M2 (mA)
     - 2.42
     - 3.95
     - 3.23
     - 3.09
     -
   * - Power-down current, 1 us after pd (uA)
     - 0.050
     - 0.092
     - 0.009
     - 0.060
     - at most 1 at ff_hot
   * - Least mu, 0.1 to 10 GHz
     - 1.022
     - 1.023
     - 1.023
     - 1.022
     - above 1
   * - Driver tank centre (GHz), loaded Q
     - 2.50, 2.72
     - 2.50, 2.62
     - 2.53, 2.55
     - 2.46, 2.79
     -
   * - Peak supply impedance at the die, vdd / vdd_pa (ohm)
     - 18.0 / 32.3
     - 21.5 / 34.2
     - 22.0 / 34.1
     - 17.6 / 32.5
     -

On the extracted core too, every row holds at every crossing. The lowest output power is again at ss_bcs_hot (7.33 dBm, 0.03 dB below ss_hot in CI), and the highest stress is 1.41 V (M1 gate to drain at ff_wcs_cold), below the 1.43 V of ff_cold in CI. The supply power at ff_wcs_cold, 35.2 mW, is the highest seen anywhere; the 36 mW row holds at tt only, where it is 24.8 mW.

Extracted core with the split ground and the package model
-----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v32_cold
     - ff_1v08_hot
     - ss_bcs_hot
     - ff_wcs_cold
     - Limit
   * - Output power (dBm)
     - 10.64
     - 8.22
     - 6.69
     - 11.18
     - at least 5
   * - Drain efficiency (%)
     - 41.6
     - 41.0
     - 35.9
     - 42.3
     - at least 22
   * - Total supply power (mW)
     - 30.6
     - 18.5
     - 14.9
     - 34.1
     - at most 36 at tt
   * - Second harmonic (dBc)
     - -18.1
     - -19.5
     - -15.5
     - -21.3
     - at most -30 (stretch)
   * - Input mismatch loss (dB)
     - 0.01
     - 0.20
     - 0.23
     - 0.02
     - at most 1 (project)
   * - Highest stress peak, rated drive (V)
     - 1.29 (M2 Vds)
     - 1.07 (M3 Vgs)
     - 1.17 (M3 Vgs)
     - 1.33 (M1 Vgd)
     - at most 1.5 (project)
   * - Highest stress peak, across pd edges (V)
     - 1.33 (M4 Vgd)
     - 1.09 (M4 Vgd)
     - 1.17 (M3 Vgs)
     - 1.33 (M4 Vgd)
     - at most 1.5 (project)
   * - Bias settling after enable, RF input quiet (ns)
     - 109.7
     - 73.5
     - 91.2
     - 96.5
     - at most 200
   * - Quiescent current of M1 and M2 (mA)
     - 2.42
     - 3.94
     - 3.22
     - 3.08
     -
   * - Power-down current, 1 us after pd (uA)
     - 0.050
     - 0.092
     - 0.009
     - 0.060
     - at most 1 at ff_hot
   * - Least mu, 0.1 to 10 GHz
     - 1.034
     - 0.998 (2.09 GHz)
     - 1.024
     - 1.028
     - above 1
   * - Driver tank centre (GHz), loaded Q
     - 2.48, 2.39
     - 2.44, 2.01
     - 2.48, 2.01
     - 2.46, 2.37
     -
   * - Peak supply impedance at the die, vdd / vdd_pa (ohm)
     - 23.9 / 30.8
     - 30.1 / 28.9
     - 30.5 / 30.4
     - 23.8 / 29.0
     -


Every row holds at every crossing but one. At ff_1v08_hot, fast transistors with a low supply, the least mu is 0.998 at 2.09 GHz, which belongs to the ``stability_mu`` row that is pending at ff_hot and ff_cold (see the failure log). The lowest output power is at ss_bcs_hot (6.69 dBm), and the highest stress is 1.33 V (M1 gate to drain at rated drive and M4 gate to drain across the pd edges, at ff_wcs_cold). These runs are ``make crossings`` on commit e8bc785, with the first bias cell.

Extracted core with the gm-holding bias cell
--------------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v32_cold
     - ff_1v08_hot
     - ss_bcs_hot
     - ff_wcs_cold
     - Limit
   * - Output power (dBm)
     - 10.45
     - 7.68
     - 6.15
     - 10.73
     - at least 5
   * - Drain efficiency (%)
     - 41.6
     - 39.9
     - 34.8
     - 41.7
     - at least 22
   * - Total supply power (mW)
     - 29.5
     - 17.1
     - 13.9
     - 31.3
     - at most 36 at tt
   * - Second harmonic (dBc)
     - -16.7
     - -16.6
     - -13.9
     - -18.3
     - at most -30 (stretch)
   * - Input mismatch loss (dB)
     - 0.01
     - 0.19
     - 0.22
     - 0.02
     - at most 1 (project)
   * - Highest stress peak, rated drive (V)
     - 1.27 (M2 Vds)
     - 1.01 (M3 Vgs)
     - 1.12 (M3 Vgs)
     - 1.38 (M1 Vgd)
     - at most 1.5 (project)
   * - Highest stress peak, across pd edges, code 7 (V)
     - 1.33 (M4 Vgd)
     - 1.09 (M4 Vgd)
     - 1.11 (M3 Vgs)
     - **1.51 (M1 Vgd), missed**
     - at most 1.5 (project)
   * - Bias settling after enable, RF input quiet (ns)
     - 71.1
     - 56.2
     - 79.1
     - 48.4
     - at most 200
   * - Quiescent current of M1 and M2 (mA)
     - 1.48
     - 2.03
     - 1.72
     - 1.50
     - 
   * - S21 at 2.45 GHz (dB)
     - 13.40
     - 14.34
     - 12.32
     - 13.36
     - 
   * - Power-down current, code 7, 1 us after pd (uA)
     - 0.061
     - 0.108
     - 0.016
     - 0.072
     - at most 1 at ff_hot
   * - Least mu, 0.1 to 10 GHz
     - 1.034
     - 1.024
     - 1.024
     - 1.034
     - above 1
   * - Driver tank centre (GHz), loaded Q
     - 2.51, 2.60
     - 2.51, 2.31
     - 2.54, 2.29
     - 2.50, 2.58
     - 
   * - Peak supply impedance at the die, vdd / vdd_pa (ohm)
     - 23.6 / 34.6
     - 29.0 / 35.0
     - 29.6 / 36.4
     - 23.3 / 34.5
     - 

One row is missed at one crossing. At ff_wcs_cold (fast transistors, 1.32 V, 0 C, worst-case passives) and code 7, M1's gate-drain peak across the pd edges reaches 1.511 V, over the 1.5 V rating, 20 ns after pd is released. The gate clamp holds M1's gate at vss through power-down and releases about 8 ns after pd falls. The gate's mean then climbs to its bias of 0.51 V through Rg2 over about 30 ns (0.16 V at 215 ns, 0.36 V at 220 ns), while the drive reaches the gate at full swing at once, so the gate swings down to -0.58 V against 0.94 V on d1. Once the bias has settled, the peak is 1.33 V. At the five sign-off corners the same peak is 1.46 V at most (ff_hot). The case is not mended in this release and stands in ``signoff/pending``. Releasing the driver's gate clamp about 30 ns after M1's, so that the drive arrives once M1's gate has reached its bias, would remove it.

Every other row holds at every crossing, and mu is above 1 at each of them (1.024 at least). The lowest output power is at ss_bcs_hot (6.15 dBm), where the bcs resistors raise the stage current but the slow transistors at 1.08 V limit the swing. The quiescent current at ss_1v32_cold read 1.48 mA, 23% above that of ss_cold (1.21 mA), but most of that rise came from the bias start-up, which stayed half on at ss_1v32_cold in this circuit (see the failure log). On the mended bias cell of commit a15c8c5, the stab bench at ss_1v32_cold and code 4 gives 1.314 mA and S21 12.08 dB, against 1.208 mA and 10.70 dB at ss_cold; the rest of ``make crossings`` was not rerun on it. These runs are ``make crossings`` on commit 940eb26, at code 4 for pa, startup and stab and code 7 for pdown and pdedge, without mismatch samples.
pa405 on the schematic
----------------------

The variant's crossings ran with ``make crossings``, which runs the same benches through ``benches/crossings_pa405.toml``, on the schematic leaves of the circuit of commit 1fd3c42, at code 4 for pa, startup and stab and code 7 for pdown and pdedge, without mismatch samples. Its core was not drawn then.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v32_cold
     - ff_1v08_hot
     - ss_bcs_hot
     - ff_wcs_cold
     - Limit
   * - Output power (dBm)
     - 10.26
     - 7.57
     - 5.85
     - 10.53
     - at least 5
   * - Drain efficiency (%)
     - 48.1
     - 44.0
     - 36.6
     - 49.3
     - at least 22
   * - Total supply power (mW)
     - 29.0
     - 20.0
     - 16.5
     - 29.9
     - 
   * - Second harmonic (dBc)
     - -20.4
     - -15.9
     - -14.9
     - -20.8
     - at most -30 (stretch)
   * - Quiescent current of M1 (mA)
     - 1.50
     - 2.05
     - 1.73
     - 1.51
     - 
   * - Highest stress peak at rated drive (V)
     - 1.45 (M4 Vds)
     - 1.22 (M4 Vds)
     - 1.24 (M4 Vds)
     - 1.44 (M1 Vgd)
     - at most 1.5
   * - Highest stress peak across pd edges, code 7 (V)
     - 1.45 (M4 Vds)
     - 1.22 (M4 Vds)
     - 1.24 (M4 Vds)
     - 1.42 (M1 Vgd)
     - at most 1.5
   * - Settling of the vdd_pa / vdd current, RF input quiet (ns)
     - 88.3 / 97.4
     - 57.9 / 67.9
     - 76.6 / 105.1
     - 67.6 / 66.9
     - at most 200
   * - Power-down current, code 7, 1 us after pd (uA)
     - 0.037
     - 0.058
     - 0.007
     - 0.045
     - at most 1
   * - Least mu, 10 MHz to 10 GHz
     - 1.0007
     - 1.0005
     - 1.0005
     - 1.0007
     - above 1
   * - S21 at 403.5 MHz (dB)
     - 14.01
     - 13.28
     - 11.35
     - 13.95
     - 
   * - Driver tank centre (MHz), loaded Q
     - 386, 4.90
     - 422, 3.93
     - 423, 3.95
     - 386, 4.87
     - 

Every row holds at every crossing of the variant, and mu is above 1 at each of them. The lowest output power is at ss_bcs_hot (5.85 dBm, 0.76 dB below ss_hot), where the bcs capacitors move both bondwire tanks about 4.6% above 403.5 MHz while the slow transistors at 1.08 V give the least gain. The highest stress is M4's drain to source at ss_1v32_cold (1.45 V), where the worst-case capacitors move the driver tank low and its swing rises with the 1.32 V supply. The second harmonic is the stretch row, missed as at the sign-off corners.

pa405 on the extracted core
---------------------------

The same runs were repeated on the extracted core of pa405 (Magic's capacitance-only extraction of ``layout/pa405_core.tcl`` with each device's fingers merged, in pa405_top with the drawn wiring resistance and the bondwire package), on commit 0f544e1, with the commands of the ``make crossings`` lines for the variant, at code 4 for pa, startup and stab and code 7 for pdown and pdedge, without mismatch samples. The 2.45 GHz crossings above were not rerun, because pa_core's drawing is unchanged by the shared painting file (KLayout XOR of the two GDS files).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v32_cold
     - ff_1v08_hot
     - ss_bcs_hot
     - ff_wcs_cold
     - Limit
   * - Output power (dBm)
     - 10.29
     - 7.76
     - 6.20
     - 10.55
     - at least 5
   * - Drain efficiency (%)
     - 47.8
     - 45.7
     - 38.6
     - 49.0
     - at least 22
   * - Total supply power (mW)
     - 29.2
     - 20.1
     - 16.8
     - 30.1
     - 
   * - Second harmonic (dBc)
     - -20.6
     - -16.6
     - -15.7
     - -21.0
     - at most -30 (stretch)
   * - Quiescent current of M1 (mA)
     - 1.51
     - 2.06
     - 1.75
     - 1.52
     - 
   * - Highest stress peak at rated drive (V)
     - 1.44 (M4 Vds)
     - 1.22 (M4 Vds)
     - 1.24 (M4 Vds)
     - 1.45 (M1 Vgd)
     - at most 1.5
   * - Highest stress peak across pd edges, code 7 (V)
     - 1.44 (M4 Vds)
     - 1.22 (M4 Vds)
     - 1.24 (M4 Vds)
     - 1.43 (M1 Vgd)
     - at most 1.5
   * - Settling of the vdd_pa / vdd current, RF input quiet (ns)
     - 92.1 / 103.4
     - 66.9 / 75.7
     - 92.4 / 119.6
     - 74.2 / 69.7
     - at most 200
   * - Power-down current, code 7, 1 us after pd (uA)
     - 0.061
     - 0.118
     - 0.017
     - 0.073
     - at most 1
   * - Least mu, 10 MHz to 10 GHz
     - 1.0007
     - 1.0005
     - 1.0005
     - 1.0007
     - above 1
   * - S21 at 403.5 MHz (dB)
     - 14.02
     - 13.65
     - 11.70
     - 13.98
     - 
   * - Driver tank centre (MHz), loaded Q
     - 385, 4.95
     - 421, 3.98
     - 422, 3.99
     - 385, 4.92
     - 

Every row holds at every crossing on the extracted core as well, and mu is above 1 at each of them. The extraction adds 0.02 to 0.35 dB of output power over the schematic, the lowest being 6.20 dBm at ss_bcs_hot, and the highest stress peak is 1.45 V, M1's gate to drain at ff_wcs_cold at rated drive. With the RF input quiet, the vdd current settles in 119.6 ns at ss_bcs_hot at most, against 105.1 ns on the schematic. The second harmonic is the stretch row, missed as on the schematic.
