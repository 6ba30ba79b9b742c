Crossings of the ranges
=======================

The five sign-off corners pair slow process with low supply and fast process with high supply, and they take the passives from the same side as the transistors. The four runs below cross those pairings, once each, outside CI. They run the shortest bench of each block: pa for the driver, stage and matching networks, startup for the bias cell, pdown for power-down, pdedge for the enable and disable sequence, and stab for stability, the driver tank and the supply impedance.

You can repeat them with ``make crossings``, which runs ``signoff sim benches/crossings.toml pa startup stab pdown pdedge`` at the four corners that ``benches/crossings.toml`` adds to the sign-off configuration. They were run three times: first on the schematic (transistors with estimated wire loads) at commit 846e854, before the core was drawn, then on the extracted core of commit 7caaccc after Ld and Lc were retuned for the extraction, both with the single ground, and last on the extracted core with the split ground and the package model, the circuit of the CI run in the README.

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
   * - Bias settling after enable (ns)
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
   * - Power-down current (uA)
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
   * - Bias settling after enable (ns)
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
   * - Power-down current (uA)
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
   * - Bias settling after enable (ns)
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
   * - Power-down current (uA)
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


Every row holds at every crossing but one. At ff_1v08_hot, fast transistors with a low supply, the least mu is 0.998 at 2.09 GHz, which belongs to the ``stability_mu`` row that is pending at ff_hot and ff_cold (see the failure log). The lowest output power is at ss_bcs_hot (6.69 dBm), and the highest stress is 1.33 V (M1 gate to drain at rated drive and M4 gate to drain across the pd edges, at ff_wcs_cold). These runs are ``make crossings`` on commit e8bc785, whose circuit and layout are those of the README.
