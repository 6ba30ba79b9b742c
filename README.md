# nahcascode-pa

nahcascode-pa is a 2.4 GHz class-AB power amplifier hard macro on IHP SG13G2 for the transmitter of a battery-powered implant radio. It delivers at least 5 dBm into 50 ohm at a rated drive of -7 dBm, from a rail of 1.08 to 1.32 V. The design carries the two-stage cascode amplifier of Power Amplifiers and Antennas for Implantable Biomedical Transceivers (S. M. Abdelsayed, McMaster University, 2006), Section 6.3, down from 1.4 V to a sagging cell. Every device is sg13_lv MOS, cap_cmim or rppd, and the four coils are lumped models with a Q of 10, kept off the core. The core is drawn in Magic and every sign-off row runs on its extraction.

A variant, pa405, serves the 402 to 405 MHz MICS implant band with the same pins, bias cell, decoupling cell and package, and is held to the same rows at 403.5 MHz. Its coils are bondwires, modelled with their coupling in the package, and its core is drawn and judged on its extraction as well (see the results below, "pa405 layout" and "pa405 package").

```
                                 Ld ─ vdd                        Lc ─ vdd_pa
 rfin ─ pad ─ Cdc_in ─ Lg ─┬─ M3 ─ M4 ┴─ drv_drain ─ Ccpl ─┬─ M1 ─ M2 ┴─ pa_drain ─ Cdc_out ─ Lo ─┬─ rfout ─ pad ─ 50 ohm
                      Cin ─┤    (M4 gate: vcas)        Rg2 ─┘    (M2 gate: vcas)    Cd ─┘                     Co ─┘
                      Rg1 ─┘ vrep_drv  (Rd across Ld)      vrep_pa
        pa_bias: beta multiplier + start-up + pd + bias_code0..2 legs → vrep_drv, vrep_pa, vcas, gclamp
```

The driver M3 and the power stage M1 are both cascoded, with M2 and M4 on the line vcas, so no device sees more than the 1.5 V rating of sg13_lv while the drain swings above the supply. A constant-gm beta multiplier whose pair is built from M1's own unit finger sets the stage currents through replicas of M1 and M3, each under a cascode on vcas, so that the gm of the devices that amplify follows 1/R_REF over the corners. An rppd across Ld (Rd) damps the driver tank to a loaded Q near 2, so that the stage gate capacitance no longer tunes it. On power-down the gates of M1 and M3 are clamped at once and vcas falls at least 50 ns later. On enable vcas comes up first, and the clamps release only once an inverter sees it near vdd. pa_decap decouples vdd and vdd_pa on the die, so the drain tank's RF current closes there and not through the supply pins. The core has two ground pins: the power stage, the output match and the vdd_pa decoupling return to vss_pa, and the rest to vss, so that the load's return current stays out of the input loop in a package.

## Results

The extracted figures come from the CI run of `.ci/run` on a clean clone of commit ef5082e on 2026-12-23, with an empty HOME. Every locked row ran on the extracted core: Magic's capacitance-only extraction of the drawn pa_core, with each device's fingers merged, in pa_top with the coils and wiring resistors, reached through the package and pad models below. The schematic figures come from `signoff sim signoff/pa.toml pa --schematic --corner C --at code=4` on commit 6c80f3f, whose schematics and pa deck are those of ef5082e, which simulates the leaf schematics with the kit's pre-layout MOS model and no wire-load estimates. Commit a15c8c5 changed only the bias start-up (MN_RUN_LOAD and MN_RUN_HOLD in pa_bias, see `doc/failures.rst`); rows that name it come from runs on it, and the other figures were not rerun on it. Commit 2da887e changed only the layout: it moved Metal5 and TopMetal2 apart for the space rules beside wide lines (M5.f and TM2.bR, see "Layout"), which changed the capacitance on any net of the extraction by 1.3 fF at most (ld, 53.7 to 52.4 fF). Rows that name it come from runs on it, and the other figures were not rerun on it.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| Supply, temperature | 1.2 V, 27 C | 1.08 V, 70 C | 1.08 V, 0 C | 1.32 V, 70 C | 1.32 V, 0 C | |
| Output power, extracted (dBm) | 9.23 | 6.10 | 6.87 | 10.24 | 10.80 | at least 5 |
| Output power, schematic (dBm) | 8.93 | 5.53 | 6.39 | 9.95 | 10.57 |  |
| Drain efficiency, extracted (%) | 41.5 | 32.5 | 35.4 | 42.7 | 44.9 | at least 22 (30 at tt, stretch) |
| Drain efficiency, schematic (%) | 40.4 | 30.6 | 33.6 | 41.4 | 43.8 |  |
| Second harmonic, extracted (dBc) | -16.8 | -13.3 | -13.8 | -19.2 | -21.2 | at most -30 (stretch) |
| Second harmonic, schematic (dBc) | -16.5 | -12.8 | -13.4 | -18.6 | -20.8 |  |
| Peak Vds of M2 at rated drive, extracted / schematic (V) | 1.11 / 1.09 | 0.91 / 0.87 | 1.00 / 0.96 | 1.12 / 1.11 | 1.23 / 1.22 | at most 1.5 (project) |
| Peak Vds of M2 across pd edges, code 7, extracted (V) | 1.12 | 0.93 | 1.01 | 1.15 | 1.25 | at most 1.5 (project) |
| Highest stress peak at rated drive / across pd edges, extracted (V) | 1.13 / 1.21 | 1.11 / 1.10 | 1.11 / 1.11 | 1.36 / 1.46 | 1.32 / 1.45 | at most 1.5 (project) |
| Gain, transducer, extracted (dB) | 16.23 | 13.10 | 13.87 | 17.24 | 17.80 |  |
| S21 at 2.45 GHz, small signal, extracted (dB) | 13.44 | 10.87 | 10.70 | 15.47 | 15.22 |  |
| PAE over all supply power, extracted (%) | 35.9 | 27.1 | 30.1 | 36.9 | 39.3 |  |
| Total supply power, extracted (mW) | 22.8 | 14.3 | 15.5 | 28.1 | 30.1 | at most 36 at tt |
| Quiescent current of M1 and M2, extracted (mA) | 1.64 | 1.40 | 1.21 | 2.14 | 1.87 |  |
| Least mu, 0.1 to 10 GHz, extracted (at GHz) | 1.029 (0.10) | 1.034 (0.10) | 1.034 (0.10) | 1.024 (0.10) | 1.024 (0.10) | above 1 |
| Bias settling to 5% after enable, RF input quiet, extracted, startup bench on the circuit of a15c8c5 (ns) | 57.9 | 95.2 | 93.5 | 42.9 | 38.0 | at most 200 |
| Input mismatch loss, rated / 6 dB below, extracted (dB) | 0.04 / 0.03 | 0.00 / 0.01 | 0.01 / 0.01 | 0.16 / 0.13 | 0.15 / 0.13 | at most 1 (project) |
| Driver tank centre (GHz) and loaded Q, extracted | 2.52, 2.46 | 2.54, 2.57 | 2.50, 2.55 | 2.52, 2.30 | 2.50, 2.31 |  |
| Peak supply impedance at the die, vdd / vdd_pa, extracted (ohm) | 25.9 / 35.4 | 24.2 / 36.3 | 23.9 / 36.4 | 28.7 / 34.1 | 28.3 / 34.3 |  |
| Load at the M2 drain at f0, extracted (ohm) | 30.3 - j12.7 | 28.6 - j14.2 | 29.1 - j14.0 | 31.4 - j11.5 | 32.0 - j11.0 |  |

| Figure | Condition | Value | Limit |
| --- | --- | --- | --- |
| Power-down current, vdd and vdd_pa | ff_hot, code 7, read 1 us after pd is asserted (mean of the last 200 ns), extracted | 0.128 uA, before the current has settled (the settled current is higher) | at most 1 uA |
| Monte Carlo, 30 samples of process and mismatch | tt, 1.08 V, 70 C, extracted | 30 of 30 at 4 dBm or more (5.85 to 7.95 dBm) | at least 28 of 30 |
| Least mu over 30 mismatch samples | ff_hot, code 7, extracted | 1.0049 | every sample above 1 (project) |
| Highest stress peak of any of M1 to M4 | every corner, codes 0, 4 and 7 (pa bench) and code 7 (pdedge bench), extracted | 1.46 V (M1 Vgd, pdedge, ff_hot) | at most 1.5 V (project) |
| Largest ground inductance per pin at which every figure of the package sweep holds | `make package` at codes 4 and 7, extracted, commit 940eb26 | 0.5 nH | |
| Quiescent current on pa_core alone, over its design value | tt, ss_hot, ff_cold (signoff/pa_core.toml) | 1.000 (1.40 to 1.87 mA) | 0.5 to 2 (project) |

The model of compression and efficiency (`model/pa_model.py`) is fitted at each corner to the drive levels of the transistors from -25 dBm available up to the last level below the stress limit, with the rated -7 dBm left out and run on its own. The sweep ends at the first level where a stress peak of M1 to M4 reaches 1.5 V (0 dBm at four corners and -2 dBm at ff_hot, with M3's gate-source peak leading at tt and the slow corners and M1's gate-drain peak at the fast ones), so ten levels up to -2 dBm enter the fit at four corners and nine up to -4 dBm at ff_hot. P1dB is read 1 dB below the peak of the gain curve, and it lies below the stress limit at every corner.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| Model against transistors, output power at rated drive (dB) | 0.061 | 0.031 | 0.028 | 0.038 | 0.035 | at most 0.5 |
| Output power, model / transistors (dBm) | 9.28 / 9.22 | 6.08 / 6.05 | 6.84 / 6.81 | 10.27 / 10.24 | 10.83 / 10.79 |  |
| Drain efficiency, model / transistors (%) | 41.5 / 41.5 | 32.2 / 32.3 | 35.0 / 35.2 | 42.7 / 42.8 | 44.9 / 45.0 |  |
| Output power at 1 dB compression, model (dBm) | 9.02 | 6.08 | 6.69 | 10.04 | 10.51 | at least 5 (project) |
| AM-PM at rated drive from -25 dBm, model (degrees) | 14.7 | 15.6 | 17.5 | 8.9 | 10.3 |  |
| O-QPSK ACPR at 5 MHz, constant / band-limited, model (dBc) | -40.0 / -69.4 | -40.0 / -72.4 | -40.0 / -71.7 | -40.0 / -70.3 | -40.0 / -70.1 | |
| Margin to the relative PSD mask, constant / band-limited, model (dB) | 15.8 / 44.5 | 15.8 / 44.4 | 15.8 / 45.3 | 15.8 / 43.8 | 15.8 / 45.4 | |

These ACPR and mask figures come from the 200-symbol records of the model bench. The 10,000-symbol records of `make records` are in `doc/records.rst`. The model's AM-PM is a bump and a step, with a bounded fit (`doc/failures.rst`, "pa405: model parameters that ran away on the variant's sweep"), so the model rows of this table come from the model bench runs of `make records` on commit e36ae9f, on the same extracted core, which gave the same transistor figures as the CI run of ef5082e. Against the earlier form, the model's output power and P1dB moved by 0.011 dB at most, the AM-PM at rated drive by up to 0.96 degree (ff_hot), and the band-limited record's mask margin by 0.5 dB at most. The datasheet is `doc/datasheet.rst`, and `doc/design_note.rst` says what changed from the published design and why.

The bias code scales the stage current by (4 + code)/8 of its code-4 value. Every code is stable at every corner with the package model. The table gives codes 0, 4 and 7 at the corners of least gain (ss_cold), least output power (ss_hot) and most gain and stress (ff_hot), from the same CI run (stab bench for the current, S21 and mu, pa bench at rated drive for the rest). The datasheet has all five corners.

| Corner | Code | Stage current (mA) | S21 at 2.45 GHz (dB) | Least mu | Output power (dBm) | Drain efficiency (%) | Highest stress peak (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot | 0 | 0.71 | 5.87 | 1.034 | 5.34 | 30.6 | 1.11 (M3 Vgs) |
| ss_hot | 4 | 1.40 | 10.87 | 1.034 | 6.10 | 32.5 | 1.10 (M3 Vgs) |
| ss_hot | 7 | 1.91 | 12.79 | 1.034 | 6.44 | 33.2 | 1.10 (M3 Vgs) |
| ss_cold | 0 | 0.61 | 5.79 | 1.034 | 6.34 | 34.2 | 1.12 (M3 Vgs) |
| ss_cold | 4 | 1.21 | 10.70 | 1.034 | 6.87 | 35.4 | 1.11 (M3 Vgs) |
| ss_cold | 7 | 1.65 | 12.63 | 1.034 | 7.11 | 35.8 | 1.11 (M3 Vgs) |
| ff_hot | 0 | 1.08 | 11.15 | 1.024 | 9.83 | 42.0 | 1.41 (M1 Vgd) |
| ff_hot | 4 | 2.14 | 15.47 | 1.024 | 10.24 | 42.7 | 1.36 (M1 Vgd) |
| ff_hot | 7 | 2.93 | 17.11 | 1.024 | 10.45 | 42.9 | 1.33 (M1 Vgd) |

The closing CI run, `.ci/run` on a clean clone of commit 4439f37 with a copy of the shared documents beside it and an empty HOME, exited 0 in 1347 s (22 min 27 s) on 8 cores, with both macros drawn. pytest passed 713 tests. `signoff/pa.toml` ended `SIGNOFF PASS`: all 54 gating rows passed (the stretch rows are printed), in 872 s, and all four planted faults were caught, in 393 s. It reproduced every 2.45 GHz transistor figure of the tables above, which come from the CI run of ef5082e on the same circuit, and the model rows of the bench runs of e36ae9f. `signoff/pa405.toml` ended `SIGNOFF PASS` on the extracted core: 53 of 53 rows in 431 s, with every figure of its tables, and its fault caught at 3.74 dBm. `signoff/pa_core.toml` and `signoff/pa405_core.toml` ended `SIGNOFF PASS`, each with zero DRC errors, an LVS match, its quiescent-current row (0.99995 to 1.00003 and 1.014 to 1.019 of the design value, limit 0.5 to 2) and its layout fault caught by LVS. The four configurations run side by side. The CI run of 056c9bf, with pa405 on its schematic leaves and without its model bench, took 966 s.

What stays pending, in `signoff/pending`:

| Item | Why |
| --- | --- |
| `crossing_ff_wcs_cold_pdedge_m1_vgd` | At the crossing ff_wcs_cold (fast, 1.32 V, 0 C, worst-case passives) and code 7, M1's gate-drain peak across the pd edges reaches 1.509 V on commits a15c8c5 and 2da887e (1.511 V before a15c8c5), 20 ns after enable, while M1's gate recovers from its clamp through Rg2 and the drive already reaches it at full swing. It is not a sign-off corner, so CI does not judge it; `make crossings` found it, and `doc/crossings.rst` has the figures and the remedy. |
| `crossing_pa405_ff_wcs_hot_m1_vgd` | At fast transistors, 1.32 V and 70 C with worst-case passives, pa405's M1 gate-drain peak at rated drive reaches 1.559, 1.526 and 1.507 V at codes 0, 4 and 7 on the extracted core of commit 2da887e (`benches/crossing_pa405_ff_wcs_hot.toml`, pa bench). `make crossings` does not run that case. It is not mended yet, and the 2.45 GHz macro was not run there. |

The second harmonic is a stretch row that is missed at every corner, because a drain tank of loaded Q near 2 does not filter it, and a 2 f0 trap would raise M2's peak past 1.5 V at ff_cold. The four crossings listed in `doc/crossings.rst` (slow and cold at 1.32 V, fast and hot at 1.08 V, slow transistors with best-case passives at 1.08 V and 70 C, and fast transistors with worst-case passives at 1.32 V and 0 C) were run on the extracted core with `make crossings` on commit 940eb26, before the bias start-up was mended in a15c8c5 (`doc/crossings.rst`). Every row holds there, mu included, except M1's gate-drain peak across the enable edge at ff_wcs_cold and code 7 (1.511 V, and 1.509 V in a pdedge run on a15c8c5), which is listed above. Fast transistors with worst-case passives at 1.32 V and 70 C were not run for this macro. The ruggedness sweep (`make ruggedness`, `doc/ruggedness.rst`) is described in the datasheet.

The small-signal gain S21 at code 4 spans 4.77 dB over the five corners, against a design budget of 3 dB. The rppd corner of R_REF accounts for 1.45 dB. At ss and 0 C the supply raises S21 by 1.38 dB from 1.08 to 1.32 V (10.70 to 12.08 dB, stab bench on the extracted core of a15c8c5), where the stage current rises by 8.7% (1.208 to 1.314 mA). No row of the specification is missed by it, since mu holds at every code and corner and S21 at code 7 stays at 17.11 dB at most. `doc/failures.rst` has the analysis and the remedy for a next release.

`make replicas` prints the stage and driver currents against 20 and 10 times their replicas on the schematic, at the five corners, the four crossings and codes 0, 4 and 7. On commit a15c8c5 the ratios run from 1.008 to 1.024 for the stage and 1.0035 to 1.0067 for the driver.

### pa405, the 405 MHz variant

pa405 serves the MICS implant band (402 to 405 MHz) and is judged at 403.5 MHz by the same locked rows, at the same five corners, from `signoff/pa405.toml`. Its coils are bondwires in the package model (`spice/pa405_coil.spice`, see "pa405 package" below). Every row runs on the extracted core: Magic's capacitance-only extraction of the drawn pa405_core with each device's fingers merged, in pa405_top with the drawn wiring resistance, reached through the bondwire package. The extracted figures come from `signoff run signoff/pa405.toml` on commit 6783ebe, which ended `SIGNOFF PASS` with 53 of 53 rows met and the planted fault caught (pout_slow_hot at 3.74 dBm with g2's RF ground at the 2.45 GHz value), in 232 s of wall time and 1534 s of CPU on 8 cores, and the closing CI run of 4439f37 gave the same figures. Commit 2da887e moved Metal5 and TopMetal2 apart in this core too (see "pa405 layout"), which changed the capacitance on any net of the extraction by 8.0 fF at most (vss, 2498 fF) and that on rfout by 3.4 fF (409 fF). Rows that name it come from runs on it, and the other figures were not rerun on it. The schematic figures come from the CI run of commit 056c9bf, on the leaves pa405_imatch, pa405_driver, pa405_stage and pa405_omatch with the shared pa_bias and pa_decap, before the core was drawn. Code 4 unless a row says otherwise.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| Output power, extracted / schematic (dBm) | 9.42 / 9.32 | 6.68 / 6.61 | 6.97 / 6.89 | 10.02 / 9.84 | 10.41 / 10.22 | at least 5 |
| Drain efficiency, extracted / schematic (%) | 50.9 / 50.3 | 39.2 / 39.3 | 40.3 / 40.4 | 48.7 / 46.9 | 51.0 / 49.1 | at least 22 (30 at tt, stretch) |
| Second harmonic, extracted / schematic (dBc) | -20.4 / -19.6 | -19.3 / -19.0 | -19.8 / -19.5 | -16.5 / -15.8 | -16.7 / -15.9 | at most -30 (stretch) |
| Total supply power, extracted (mW) | 23.8 | 16.9 | 16.9 | 29.8 | 29.9 | at most 36 at tt |
| Transducer gain, extracted (dB) | 16.42 | 13.68 | 13.97 | 17.02 | 17.41 |  |
| PAE over all supply power, extracted (%) | 35.9 | 26.3 | 28.3 | 33.0 | 36.1 |  |
| S21 at 403.5 MHz, small signal, extracted / schematic (dB) | 14.35 / 14.15 | 11.36 / 11.39 | 11.36 / 11.35 | 14.82 / 14.46 | 14.70 / 14.32 |  |
| Quiescent current of M1 and M2, extracted (mA) | 1.67 | 1.42 | 1.23 | 2.18 | 1.91 |  |
| Least mu, 10 MHz to 10 GHz, codes 0 / 4 / 7, extracted | 1.0006 / 1.0006 / 1.0006 | 1.0007 / 1.0007 / 1.0007 | 1.0007 / 1.0007 / 1.0007 | 1.0005 / 1.0005 / 1.0005 | 1.0005 / 1.0005 / 1.0005 | above 1 |
| Driver tank centre (MHz) and loaded Q, extracted | 402, 4.45 | 385, 4.95 | 385, 4.93 | 422, 3.97 | 422, 3.95 |  |
| Settling of the vdd_pa / vdd current after enable, RF input quiet, extracted, startup bench on the circuit of a15c8c5 (ns) | 74.3 / 82.3 | 115.5 / 147.9 | 115.6 / 148.7 | 54.0 / 52.4 | 50.4 / 47.6 | at most 200 (vdd: project) |
| Settling of the vdd_pa / vdd current after enable, RF input quiet, schematic, startup bench on the circuit of a15c8c5 (ns) | 66.7 / 76.4 | 101.6 / 135.4 | 102.2 / 137.6 | 49.8 / 51.4 | 45.8 / 46.3 |  |
| Peak Vds of M2, rated drive / across pd edges at code 7, extracted (V) | 1.18 / 1.20 | 0.94 / 0.96 | 1.01 / 1.02 | 1.26 / 1.31 | 1.36 / 1.41 | at most 1.5 (project) |
| Peak Vds of M2 at rated drive, schematic (V) | 1.19 | 0.95 | 1.02 | 1.26 | 1.36 |  |
| Highest stress peak, codes 0, 4 and 7 / across pd edges, extracted (V) | 1.36 (M4 Vds) / 1.36 (M4 Vds) | 1.26 (M4 Vds) / 1.26 (M4 Vds) | 1.28 (M4 Vds) / 1.28 (M4 Vds) | 1.46 (M1 Vgd, code 0) / 1.45 (M1 Vgd) | 1.39 (M2 Vds) / 1.41 (M2 Vds) | at most 1.5 (project) |
| Input mismatch loss, rated / 6 dB below, extracted (dB) | 0.04 / 0.04 | 0.04 / 0.04 | 0.04 / 0.03 | 0.06 / 0.06 | 0.06 / 0.06 | at most 1 (project) |
| Output power at code 0 / 7, extracted (dBm) | 9.03 / 9.60 | 6.15 / 6.91 | 6.56 / 7.15 | 9.39 / 10.30 | 9.85 / 10.65 | at least 5 at ss_hot, code 0 (project) |
| Peak supply impedance at the die, vdd / vdd_pa, extracted (ohm) | 22.6 / 60.4 | 21.2 / 60.4 | 21.2 / 60.7 | 24.4 / 59.6 | 24.4 / 60.3 |  |
| Load at the M2 drain at f0, extracted (ohm) | 44.8 - j3.0 | 38.5 - j14.8 | 38.6 - j14.6 | 42.9 + j10.4 | 42.9 + j10.4 |  |

| Figure, extracted | Condition | Value | Limit |
| --- | --- | --- | --- |
| Power-down current, vdd and vdd_pa | ff_hot, code 7, read 1 us after pd is asserted (mean of the last 200 ns) | 0.139 uA, before the current has settled (the settled current is higher) | at most 1 uA |
| Monte Carlo, 30 samples of process and mismatch | tt, 1.08 V, 70 C | 30 of 30 at 4 dBm or more (6.39 to 8.40 dBm) | at least 28 of 30 |
| Least mu over 30 mismatch samples | ff_hot, code 7 | 1.0005 (at 10 MHz) | every sample above 1 (project) |
| Quiescent current on pa405_core alone, over its design value | tt, ss_hot, ff_cold (`signoff/pa405_core.toml`) | 1.014 to 1.019 | 0.5 to 2 (project) |

The least mu lies at 10 MHz, the low end of the sweep, at every corner and code. There the tanks are far below resonance, the amplifier has no gain, and the output DC block makes the port nearly lossless, so mu approaches 1 from above. From 100 MHz up the least mu on the extracted core is 1.025 (ff_hot and ff_cold) to 1.030 (ss_hot and ss_cold), and from 1 GHz up it is 1.033 or more. The driver tank sits 4.6% low at the slow corners and 4.6% high at the fast ones, from the capacitor corners, as planned, with a loaded Q of 3.95 to 4.95. The extraction adds 0.07 to 0.19 dB of output power to the schematic's and moves no tank by more than 1 MHz. Over the five sign-off corners the highest stress peak, 1.46 V on M1's gate to drain at ff_hot and code 0, holds the 1.5 V rating with less than the 50 mV of margin that the design aimed at. The crossings of pa405 are the four listed in `doc/crossings.rst`, and every row holds at them on the extracted core (commit 0f544e1). At fast transistors, 1.32 V and 70 C with worst-case passives, a case that `make crossings` does not run, M1's gate-drain peak at rated drive exceeds the 1.5 V rating at every code run, with 1.559, 1.526 and 1.507 V at codes 0, 4 and 7 (failing, `signoff sim benches/crossing_pa405_ff_wcs_hot.toml pa --corner ff_wcs_hot --at code=0,4,7 --samples 0` on the extracted core of commit 2da887e). It stands in `signoff/pending`.

The model bench fits the same model to pa405's own drive sweep on the extracted core, and CI holds it to the locked model_agreement row and the project's p1db_output row. The figures below come from the same run. The sweep ends at the first level where a stress peak reaches 1.5 V: -2 dBm at tt, -4 dBm at ff_cold and -5.5 dBm at ff_hot, while at the slow corners it runs to +2 dBm under the limit.

| Figure, extracted | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| Model against transistors, output power at rated drive (dB) | 0.099 | 0.063 | 0.069 | 0.166 | 0.082 | at most 0.5 |
| Output power, model / transistors (dBm) | 9.51 / 9.41 | 6.71 / 6.64 | 7.01 / 6.94 | 9.88 / 10.05 | 10.52 / 10.43 |  |
| Drain efficiency, model / transistors (%) | 51.1 / 50.9 | 38.7 / 39.0 | 39.7 / 40.1 | 48.2 / 49.1 | 51.7 / 51.4 |  |
| Output power at 1 dB compression (dBm) | 9.16 | 6.66 | 6.77 | 10.03 | 10.50 | at least 5 (project) |
| Levels in the fit, and the top one (dBm) | 9, -4 | 12, +2 | 12, +2 | 7, -8 | 8, -5.5 |  |
| AM-PM at rated drive from -25 dBm, model (degrees) | 6.3 | 7.5 | 8.1 | 4.6 | 4.5 |  |
| MICS record of 320,000 chips, band-limited: out-of-channel power / spectrum margin, model (dBc / dB) | -60.6 / 39.3 | -59.6 / 39.0 | -61.2 / 40.3 | -52.6 / 32.3 | -54.7 / 34.2 |  |
| Its samples above the fit range (%) | 0.00 | 0.00 | 0.00 | 85.88 | 5.66 |  |

At ff_hot the fit ends at -8 dBm, one level under rated drive, because the next level of the sweep (-5.5 dBm) takes M1's gate-drain peak to 1.53 V. The model therefore reaches rated drive by extrapolation there, and 86% of the band-limited record's samples lie above its fit range. Its gain does not fall 1 dB below the peak inside the fit, so the compression point is read on the transistor runs past the fit's top, at -7.0 dBm available. The MICS records are half-sine O-QPSK at 100 kchip/s (seed 1), run through each corner's model by `make records` (the model benches of `build/records_pa405` on commit 6783ebe, extracted), and `doc/records.rst` states how the out-of-channel power and the margin to the limit 20 dB under the peak density are read. The constant-envelope record gives -31.1 dBc and 10.9 dB at every corner, since it passes the model unchanged in shape.

## Supply, pad and wiring models

The figures above assume these models, which every bench applies outside pa_top.

| Model | Value | Where |
| --- | --- | --- |
| Supply pins, vdd and vdd_pa each | a bondwire of 1 nH in series with 0.1 ohm, from an ideal source | `benches/package.spice` |
| Ground pins, vss and vss_pa each | a bondwire of 0.5 nH in series with 0.05 ohm to the bench ground, the two coupled with k = 0.3 | `benches/package.spice` |
| RF pad, rfin and rfout each | 60 fF to ground and 0.3 ohm in series (80 um TopMetal2 pad) | every bench |
| Source and load | 50 ohm, -7 dBm available at 2.45 GHz | pa bench |
| Control pins | kit inverters (sg13g2_inv_1, with their own extracted layout) on a supply of their own | every bench |
| Wiring of vss, vss_pa, lc, lo1 and rfout | in pa_top, the larger of 0.1 ohm and the drawn value (0.155 ohm on vss, 0.1 ohm on the others) | `spice/pa_top.spice` |
| Coils Lg, Ld, Lc, Lo | 10, 9.0, 3.2 and 1.2 nH at Q = 10, the series R kept at DC | `spice/pa_top.spice` |

The RF source and the load return to the bench ground. The pad capacitors return to the die side of the vss bondwire, because vss taps the substrate under the pads. Device voltages are probed against the core's own grounds, M1's against vss_pa and M3's against vss.

## Layout

![pa_core layout](doc/layout.png)

pa_core is 519.3 by 277.0 um (143,850 um2). `layout/pa_core.tcl` draws it with the kit's Magic device generators, through the painting procedures of `layout/paint.tcl`, and `layout/pa_bias.tcl` draws the bias cell that it places at the lower left. The power stage sits at the upper right, with M1 and M2 in two mirrored rows of 80 fingers around the vss_pa source bus and the M1 replica with its cascode at the end of the lower rows, in the same finger width, length and orientation. The driver and input match are at the upper left, the output match at the right, and pa_decap fills the lower right. The M1 replica and its cascode have 8 fingers each, and the lc joiner lies over the replica's lines to the bias cell. In the bias cell, the gm-setting pair is drawn in M1's unit finger, right of the capacitors, in two mirrored rows around a routing channel of their own. Each row holds 4 of MN_REF1's 8 fingers in two islands, at a quarter and three quarters of 64 of MN_REF2's 128, with a dummy at each end, and the cascodes follow with MN_CAS1's 4 fingers split around MN_CAS2's 4. The pMOS mirror is interleaved ABBA in one diffusion, 16 fingers of 5.2 um for each side with a dummy at each end, in a second pMOS row over a routing channel of its own. The code legs (MP_LEG_FIX at 9 fingers, MP_LEG0, MP_LEG1 and MP_LEG2 at 2, 4 and 8) and the driver leg at 20 sit beside it with the same finger and orientation. The cascode of the M1 replica feeds rep_top back to the code legs on a track of its own, and the driver replica (2 fingers each) stays in the bias cell. R_DAMP lies below the pair.

The ground rail under the RF chain is split by a 4 um gap: vss runs left of it, from the driver to the vss pin at the left edge, and vss_pa right of it, over the decoupling and up the stage column to the vss_pa pin at the top edge. vss alone taps the substrate. The substrate tie under the stage's source bus has a Metal1 line of its own to the vss part of the rail, and the M1 replica's source lands on that line, because the replica returns to vss in pa_bias. Metal1 shields on vss_pa lie under the lc buses, the joiner, the output match and the vdd_pa strap, in strips of at most 20 um, so that the output nets see vss_pa rather than the substrate.

The stage source, vss_pa, vss and the drain to rfout path run on TopMetal1 and TopMetal2. The script prints their squares and resistance from the kit's sheet resistance (TopMetal2 0.011, TopMetal1 0.018 and Metal5 0.088 ohm per square), without vias:

| Net | Squares | Resistance (ohm) |
| --- | --- | --- |
| vss, driver tap to the pin | 22.70 | 0.155 |
| vss_pa, stage source bus to the pin | 7.70 | 0.053 |
| lc, M2 drain buses to the pin | 14.10 | 0.096 |
| lo1 | 5.41 | 0.067 |
| rfout | 0.84 | 0.009 |

Every coil terminal (lg1, lg2, ld, lc, lo1), rfin, rfout, the supplies, both grounds, pd and the code bits are labelled pins at the core edge, and the nets that the benches probe (g1, d1, d3, vcas, gclamp, vrep_pa, vrep_drv) are labelled in the top cell.

Magic extracts each finger as a device, 723 MOS in all. `scripts/merge_fingers.py` merges each device's fingers (widths, finger counts and junction areas summed, every capacitor kept) into 85 MOS, six of them merged dummies, and signoff matches the merged netlist with the schematic before it simulates it. The release is tuned and judged on the merged netlist, because the kit models a multi-finger device as one instance with ng fingers, as the schematic has it. The kit's sg13_lv model divides its outer fringe capacitance by the finger count, so an instance of ng fingers carries one finger's fringe, while Magic's netlist has one instance per finger and counts the fringe on every finger. Magic's per-finger netlist is therefore not a simulation view of this release. On it the 2.45 GHz macro fails the output-power and drain-efficiency rows at the slow corners. pa405 was not simulated on it. The merge also keeps CI within its time: on the core of commit 838f321, whose Magic netlist held 472 MOS, one pa run at tt took 38 s on the schematic, 67 s on the merged netlist and 410 s on Magic's netlist.

The sign-off's drc check runs the kit's KLayout deck on both cores. That deck does not report every place below M5.f and TM2.bR, the rules for space beside wide lines: 0.6 um beside a Metal5 line over 10 um wide for a run of more than 10 um, and 5 um beside a TopMetal2 line over 5 um wide for a run of more than 50 um (`doc/failures.rst` gives the places that it passed). So the bias cell's capacitors stand 0.6 um apart, the strips of wide straps have 5 um between them, and pa_core's ld plate over Ccpl ends 5 um short of the vss_pa column. On the cores of commit 2da887e, a KLayout script outside the project, which measures space and notch beside the wide part of Metal5 and TopMetal2, finds no place under either rule. The project has no check of its own for these two rules, so CI does not judge them beyond the kit's deck.

### pa405 layout

![pa405_core layout](doc/layout_pa405.png)

pa405_core is 770.0 by 405.0 um (311,850 um2). `layout/pa405_core.tcl` draws it through the same procedures of `layout/paint.tcl` as pa_core, which place the power stage rows with the M1 replica and its cascode, the bias cell and the pa_decap arrays in both cores. `make layout-png` writes the picture above.

The bias cell and the decoupling lie along the bottom as in pa_core, with the channel and the rails above them. The input match (the 44 pF DC block, XC7 and the 50 ohm termination) fills the west. The driver tank (two plates of 53.4 um) lies under the north pins between ld_top and ld, with the pads ld_1 and ld_2 between them, and the driver sits below it on the rails. The power stage stands over the stage tank (four plates of 67.7 um), which lies on the south pins between lc and lc_top. Each tank's circulating current therefore closes between its own two pins and never crosses a ground rail. The output block (C6 and the DC block of six 66.67 um plates) lies above the stage and leads east to rfout, and the four 6 pF plates of g2's RF ground lie west of it. A vdd_pa spine on TopMetal1 runs up the east edge from lc_top to the vdd_pa supply pin, and the rfout and vss_pa pins cross it on TopMetal2. Every capacitor over 30 um a side is one drawn device, because the script raises the Magic generator's 30 um limit to the 75 um that the kit's rules allow. Straps wider than 30 um are drawn as strips of at most 28 um, as the slit rule requires, with 5 um between them, because TopMetal2 lines over 5 um wide that run side by side for more than 50 um need that much space (TM2.bR).

vss alone taps the substrate. The substrate tie under the stage reaches vss on a Metal4 line under the vss_pa rail. vss_pa reaches the stage sources on metal alone, east to its pin under the lc joiner on TopMetal1, and down a column to the rail that the decoupling and g2's ground share. The script prints the squares of these nets like pa_core's:

| Net | Squares | Resistance (ohm) |
| --- | --- | --- |
| vss, driver tap to the pin | 22.89 | 0.180 |
| vss_pa, stage source bus to the pin | 9.36 | 0.100 |
| ld, driver tank to the pin | 3.91 | 0.043 |
| lc, drain buses and stage tank to the pin | 7.56 | 0.077 |
| rfout, output block to the pin | 2.57 | 0.028 |

`spice/pa405_top.spice` carries 0.18 ohm on vss and the 0.1 ohm floor on the others. vss runs from the driver along the rails to its pin on the west edge, so it stays above 0.1 ohm, as in pa_core. Every pad of the table in "pa405 pins" is a labelled pin on its edge, vdd and vdd_pa on both of theirs, and g1, g2, g3, d1, d3, vcas, gclamp, vrep_pa and vrep_drv are labelled in the top cell. `tests/test_pin_order.py` reads the pin labels from `build/layout/pa405_core.gds` and checks the order on each edge against that table, and `make test` draws both cores before pytest runs. Magic extracts 875 MOS, which `scripts/merge_fingers.py` merges into 85.

`signoff/pa405_core.toml` judges the core alone. Its last run ended `SIGNOFF PASS`, with zero DRC errors, an LVS match, the quiescent current at 1.014 to 1.019 of the design value at tt, ss_hot and ff_cold (limit 0.5 to 2), and the layout fault caught by LVS. `signoff/pa405.toml` lists the merged extraction as the core of every bench, and the results of the variant above come from it.

Magic's capacitance adds 162 fF on ld, 93 fF on g1, 172 fF on g2 and 447 fF on lc, of which 178 fF lie between lc and rfout in the output block. That is small against the 8.5 pF of the driver tank, and the extracted core gives slightly more output than the schematic, as pa_core does.

## Ports

| Pin | Direction | Function |
| --- | --- | --- |
| rfin | input | RF input, 50 ohm, AC coupled inside the core |
| rfout | output | RF output into 50 ohm, AC coupled inside the core |
| vdd | supply | driver and bias supply, 1.08 to 1.32 V |
| vdd_pa | supply | power-stage supply through the choke Lc, the same rail metered apart for drain efficiency |
| vss | ground | ground of the input match, driver, bias cell and vdd decoupling, and the substrate |
| vss_pa | ground | ground of the power stage, output match and vdd_pa decoupling, on metal alone |
| pd | input | power-down, active high, CMOS levels of vdd |
| bias_code0, 1, 2 | input | power-stage quiescent current of (4 + code)/8 times nominal, 1.64 mA at code 4 and tt |

## Getting started

You need ngspice 45 with the kit's OSDI models, xschem, Magic, KLayout with its Python module, the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), Python 3 with NumPy, SciPy, Matplotlib and pytest, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from signoff means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the amplifier at the typical corner (netlists the schematics, draws and extracts both cores, and prints the pa bench's figures on the extraction of each macro):

    make

Run the tests and the whole sign-off on every configuration in `signoff/`:

    make test

`make test` prints `signoff/pending` and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. One bench at one corner runs with `signoff sim signoff/pa.toml BENCH --corner CORNER` (`signoff/pa405.toml` for the variant), and on the schematic with `--schematic`. `make layout` draws both cores into `build/layout/pa_core.gds` and `build/layout/pa405_core.gds`, `make extract` extracts them, `make layout-png` redraws `doc/layout.png` and `doc/layout_pa405.png` from them, and `make crossings` runs the blocks' shortest benches of both macros at the crossings of the ranges.

Six longer runs stay outside CI, and each writes what it finds into `doc/`, misses included:

| Target | What it runs | Writes |
| --- | --- | --- |
| `make records` | the model bench of both macros at the five corners, then 10,000-symbol O-QPSK records through each corner's 2.45 GHz model and 320,000-chip MICS records through each corner's pa405 model | `doc/records.rst` |
| `make ruggedness` | the rugged bench of each macro at ff_cold and code 7 into VSWR 2:1 and 3:1 at eight phases, and 3 dB above rated drive | `doc/ruggedness.rst`, a section for each macro |
| `make ruggedness405` | the same sweep of pa405 alone | its section of `doc/ruggedness.rst`, keeping the other |
| `make package` | the stab bench at ff_cold and ss_cold and the pa bench at ss_hot and ff_cold, at bias codes 4 and 7, with each ground bondwire at 0.1, 0.25, 0.5 and 1 nH | `doc/package.rst` |
| `make plots` | `make records`, then the pa bench against supply, the band bench and the stab bench | the datasheet's PNG plots |
| `make plots405` | `make records`, then the pa bench of pa405 against supply, its band bench across 402 to 405 MHz and its stab bench | `doc/pa405_pout_supply.png`, `doc/pa405_band.png`, `doc/pa405_mu.png`, and from the records `doc/pa405_drive_sweep.png` and `doc/pa405_spectrum.png` |

## Layout of the repository

| Path | Contents |
| --- | --- |
| `xschem/` | the leaf cells: pa_imatch, pa_driver, pa_stage, pa_omatch, pa_bias, pa_decap, and pa405_imatch, pa405_driver, pa405_stage, pa405_omatch of the 405 MHz variant |
| `spice/` | pa_core (the leaves), pa_top (core, coils, wiring resistance), pa_coil, pa405_core and pa405_top of the variant, and pa405_coil (the bondwire package of pa405, written by `scripts/bondwires.py`) |
| `layout/` | the Magic scripts of both cores and of the bias cell, the painting procedures that the core scripts share, the GDS fix-up that adds EXTBlock to rppd, and the PNG script |
| `model/` | the amplifier model (AM-AM, AM-PM, supply power), the O-QPSK and MICS records, the spectrum, ACPR and out-of-channel code, and the records page script |
| `scripts/` | the finger merge for Magic's extracted netlist, the datasheet plots, the ruggedness and package page scripts with their common post.log reader and the reader of a run's macro and netlist, and the bondwire generator of pa405 |
| `benches/` | one ngspice deck per bench, the variant includes with each macro in its package, the model bench's command, the package model, the measurement code, and the configurations of the crossings, the plots and the ruggedness sweep |
| `signoff/` | the sign-off configurations (each macro and each drawn core), the locked limits and the pending list |
| `tests/` | tests of the measurement code, the model, the O-QPSK, MICS and spectrum code, the plots, the merge, the GDS fix-up, the bondwire generator and the pin order of the drawn pa405 core, hand-written netlists in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plots, the design note, the design review table, the log of design failures, the crossings, the records and the ruggedness sweep |

## Benches

| Bench | What it runs | Figures |
| --- | --- | --- |
| pa | 2.45 GHz at -7 dBm available, 120 periods at a step of at most 4 ps, figures over the last 40 | pout_dbm, de_pct, pdc_total_mw, h2_dbc, h3_dbc, gain_db, pae_pct, mismatch_db, iq_pa_ma, stress peaks of M1 to M4 |
| backoff | the same 6 dB below rated drive | gain_db, mismatch_db |
| mc | pa at 1.08 V and 70 C, 30 samples of mismatch plus global process draws | above_4dbm, pout_dbm |
| stab | S-parameters from 0.1 to 10 GHz at the quiescent point (no mu where the stage current lies outside half to twice its design value in `benches/stage_current.py`), and S21 at f0; the driver tank from the M3 gate to its drain; the supply impedance at the die and the load at the M2 drain, each from a 1 A test current | mu_min, s21_db, iq_pa_ma, tank_f0_ghz, tank_q, zvdd_peak_ohm, zvdd_pa_peak_ohm, zdrain_r_ohm, zdrain_x_ohm |
| startup | enable at 50 ns, RF input quiet, 400 ns | settle_ns (vdd_pa current), settle_vdd_ns (vdd current), iq_final_ma, gate_error_mv, and the peak-to-peak of vrep_pa (vrep_pa_ripple_mv) and of the vdd_pa current in percent of its final value (iq_ripple_pct) over the last 100 ns |
| pdown | pd asserted at 20 ns and held for 1 us, RF input quiet, code 7 | idd_ua, the mean over the last 200 ns, read before the current has settled |
| pdedge | pd asserted at 40 ns and released at 200 ns under rated drive, code 7, at a step of at most 8 ps | stress peaks of M1 to M4 |
| core_iq | pa_core alone in signoff/pa_core.toml, and pa405_core alone in signoff/pa405_core.toml: enable at 50 ns, RF off | iq_pa_ma |
| model | command `benches/model.py`: the pa bench's deck at rising drive levels from -25 to +2 dBm and at rated drive (the variant include's model step, 8 ps at 2.45 GHz and 40 ps for pa405, three runs at a time), up to the first level where a stress peak of M1 to M4 reaches 1.5 V, the model fitted to the levels below it without the rated level, and short records through it, chosen by the f0 of the variant include (200 O-QPSK symbols at 2.45 GHz, 6400 MICS chips for pa405). P1dB is taken 1 dB below the peak gain. Where the model does not compress within its fit, the point is read between the transistor runs past the fit's top (the rated level among them) and the stress limit, and where the gain stays within 1 dB up to that limit, p1db_out_dbm is the output power at the limit and p1db_at_stress_limit is 1 | pout_err_db, pout_model_dbm, pout_dbm, de_model_pct, de_pct, am_pm_deg, p1db_in_dbm, p1db_out_dbm, p1db_at_stress_limit, fit_levels, fit_top_dbm, fit_stress_peak_v, fit residuals, oqpsk_acpr_dbc and oqpsk_mask_margin_db (2.45 GHz) or mics_out_of_channel_dbc and mics_margin_db (pa405), and the band-limited record's |
| band | `benches/plots.toml` and `benches/plots_pa405.toml`, outside CI: the pa bench at a set frequency | pout_dbm, gain_db, de_pct |
| rugged | `benches/ruggedness.toml` and `benches/ruggedness_pa405.toml`, outside CI: the pa bench at code 7 into a set load reflection and drive | stress peaks, delivered power, and the run's bias_code, f0_mhz, drive_periods and window_periods |

Both settling figures use a band of 5% around the mean of the last 2% of the record, timed from the enable edge. A current that ends below its floor reads the whole run of 400 ns, so that a bias cell stuck at zero fails. The floor of the vdd_pa current is a quarter of the design stage current of the run's code and corner, and that of the vdd current is 0.1 mA, against about 1.4 mA that the driver and the bias cell draw at tt.

The row bias_settling_vdd holds the vdd current to 200 ns at every corner. `signoff sim signoff/pa.toml startup --corner C --at code=4 --samples 0` gave these figures on the extracted core with the RF input quiet, beside settle_ns of the same runs, on the circuit of commit a15c8c5 for the settling rows and on commit 3485ac8 for the final vdd current:

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| settle_vdd_ns, vdd current (ns) | 68.5 | 105.8 | 106.0 | 53.7 | 51.6 | at most 200 (project) |
| settle_ns, vdd_pa current (ns) | 57.9 | 95.2 | 93.5 | 42.9 | 38.0 | at most 200 |
| Final vdd current (mA) | 1.41 | 1.20 | 1.05 | 1.82 | 1.61 | |

The project's rows bias_ripple_vrep_pa and bias_ripple_current hold the peak-to-peak of vrep_pa to 0.5 mV and of the vdd_pa current to 0.5% of its final value over the last 100 ns of the record, at every corner, and at ss_cold with 1.32 V at codes 0, 4 and 7 and in two mismatch samples, where the start-up once stayed half on (`doc/failures.rst`). On the circuit of a15c8c5 the highest figures are 0.0007 mV and 0.0017% for pa and 0.0019 mV and 0.0055% for pa405, both at ss_hot (startup bench, extracted).

### Variant include

The decks take every number that depends on the macro, the macro itself and the names of the inner nodes that they probe from a variant include: `benches/variant_pa.spice` for the 2.45 GHz macro and `benches/variant_pa405.spice` for pa405. It is named under `[spice] include` in `signoff/pa.toml` and `signoff/pa405.toml` and, for core_iq, in `signoff/pa_core.toml` and `signoff/pa405_core.toml`, and the configurations in `benches/` inherit it from the configuration that they include. signoff places it ahead of the deck, so its control block runs first. The model bench reads it through `$SIGNOFF_HEADER`, which carries it too.

| Parameter | pa | pa405 | Used by |
| --- | --- | --- | --- |
| f0 | 2.45 GHz | 403.5 MHz | RF sources, the load of rugged, every figure at f0 |
| drive_periods | 120 | 30 | drive record after the 10 ns bias interval: pa, backoff, mc, band, rugged, model |
| window_periods | 40 | 10 | periods at the end of the drive record over which the figures are read |
| drive_step | 4 ps | 20 ps | step limit of pa, backoff and mc |
| edge_step | 8 ps | 20 ps | step limit of pdedge |
| model_step | 8 ps | 40 ps | step limit of the model bench's runs |
| fine_step | 2 ps | 10 ps | step limit of band and rugged |
| stab_start, stab_stop | 0.1 and 10 GHz | 10 MHz and 10 GHz | S-parameter and supply-impedance sweeps of stab, and the range of mu_min |
| tank_start, tank_stop | 1 and 5 GHz | 200 and 600 MHz | driver-tank sweep of stab (801 points) |
| drain_start, drain_stop | 2.4 and 2.5 GHz | 380 and 430 MHz | sweep of the load at the M2 drain (11 points) |

The control blocks read these as vectors of the same names, handed over by `benches/macros.spice`, except f0, drive_periods and window_periods, which they read as f0_value, drive_periods_value and window_periods_value, because the decks write columns under the plain names. `benches/macros.spice` also holds the 1 A test currents of stab (iz_vdd, iz_vdd_pa and iz_drain), whose nodes lie inside dut and are named alike in both variant includes. They return to the decks' pin_vss and pin_vss_pa.

| Variable | Node of the 2.45 GHz macro | Node of pa405, where it differs |
| --- | --- | --- |
| m1_drain, m1_gate, m1_source | d1, g1, core_vss_pa | |
| m2_drain, m2_gate, m2_source | core_lc, vcas, d1 | M2's own gate g2 |
| m3_drain, m3_gate, m3_source | d3, lg2, core_vss | gate g3 |
| m4_drain, m4_gate, m4_source | ld, vcas, d3 | drain core_ld |
| vcas, gclamp, vrep_pa, vrep_drv | the bias lines of the same names | |
| tank_in, tank_out | lg2 and ld, the driver tank's input and output | g3 and core_ld |
| die_vdd, die_vdd_pa | the die side of the supply bondwires | |
| stage_ids, stage_replica_ids, driver_ids, driver_replica_ids | drain currents of M1, its replica, M3 and its replica, as whole vector expressions (replica bench, schematic only) | |
| stage_replica_drain, driver_replica_drain | rep_mid and drv_mid in the bias cell (replica bench) | |

The variant include also holds the macro in its package as the subcircuit dut. signoff supplies the cells only where the deck's own text reaches them and does not read the configuration's include, so each deck includes `benches/macros.spice` as well, which holds both macros and a second dut that instantiates both tops, each in its package. ngspice keeps the first definition of a subcircuit and ignores a later one with a warning (`redefinition of .subckt dut, ignored` in every run log), so the include's dut is the one that runs, and the second only leads signoff to the cells. An ngspice `.if` on a parameter of the include was tried first, and ngspice ignored it in the run decks (doc/failures.rst).

| dut port | Connects to |
| --- | --- |
| vdd, vdd_pa | the supply sources, on the board side of the bondwires |
| board | the bench ground |
| pin_vss, pin_vss_pa | the die side of the ground bondwires, where the pad capacitors and test currents return |
| rfin, rfout | the RF pads |
| pd, bias_code0, bias_code1, bias_code2 | the control inverters |

The drive decks write f0, drive_periods and window_periods beside bias_code, and stab writes f0 and the ends of its sweep (sweep_start, sweep_stop) beside its bias point. `benches/post.py` takes them from the files and fails on a record that is shorter than its drive_periods, a window that leaves no periods for settling, a sweep that does not cover its range, or a column that is missing or not one positive number.

## Planted faults

| Fault | What it changes | Check that must fail |
| --- | --- | --- |
| `tests/faults/no_startup.patch` | removes the start-up device MN_KICK from the bias cell, in the schematic and the layout | row bias_settling |
| `tests/faults/late_vcas_on_enable.patch` | delays vcas on enable as on disable and releases the gate clamps on pd alone, in the schematic and the layout | row stress_pdedge_m2_vds |
| `tests/faults/stage_source_via.patch` | stops the via stack over the stage source bus at Metal5, in the stage procedure that both cores share | LVS of pa_core |
| `tests/faults/no_vcas_rf_ground.patch` | leaves out the four 1 pF RF-ground capacitors of vcas in pa_stage, in the schematic and the layout | row p1db_output_slow_hot (the model's 1 dB compression point at ss_hot, where the fault shows first; p1db_output holds every corner) |
| `tests/faults/merged_grounds.patch` | joins vss_pa to vss inside the core, by a TopMetal1 strap across the gap in the ground rail and a ptap1 in pa_core, which signoff's LVS reads as a wire | row stability_mu with the package model |
| `tests/faults/pa405_vcas_rf_ground.patch` | leaves the RF ground of M2's gate node g2 in pa405_stage at the 2.45 GHz value, four 1 pF cap_cmim in place of four 6 pF, in the schematic and the layout (signoff/pa405.toml) | row pout_slow_hot of pa405 (3.74 dBm against 6.68 dBm, extracted) |
| `tests/faults/pa405_replica_gate.patch` | joins the gate of the M1 replica's cascode to the lower M2 gate strap, as pa_core is drawn, which makes vcas and g2 one net in pa405 (signoff/pa405_core.toml) | LVS of pa405_core |

On the core before the split ground, vcas swung 0.23 V at f0 without its RF ground in place of 0.03 V (ss_hot, rated drive, extracted), and the model's output power at 1 dB compression fell at ss_hot from 7.09 to 3.32 dBm. On the core of this release it falls to 4.48 dBm at ss_hot, against 6.08 dBm without the fault, in the CI run of 4439f37, which reruns the model at ss_hot alone for this fault. The same run gave 2.00 V across M2 at ff_cold under the late-vcas fault, 400 ns of settling at every corner under the start-up fault, and a least mu of 0.912 at ff_hot under the merged-ground fault, below 1 at every corner. The vcas fault was first a cut to a tenth (two 0.2 pF capacitors). On the extracted core that moved the same figure only to 6.06 dBm, which the row does not catch, so the planted fault leaves the capacitors out.

## pa405 package

pa405 is the 405 MHz variant of the amplifier, judged at 403.5 MHz, and it is designed beside the 2.4 GHz macro. Its coils Ld and Lc are bondwires, each one to three loops of 25 um gold wire in series through pads on the die. Each coil runs from a die pad to a die pad, so its tank current closes on the die and not through the board. The subcircuit pa405_package in `spice/pa405_coil.spice` holds the coils with the supply and ground wires, with the ports board_vdd, board_vdd_pa, board, die_vdd, die_vdd_pa, die_vss, die_vss_pa, ld and lc, followed by the inner pads of the coils in loop order (ld_1 and ld_2), which the core lands on pins of their own. `scripts/bondwires.py` writes that file from the two tables below. To retune a loop or move a pad, you edit the tables, run `make bondwires` and commit the netlist as the script writes it. A test fails when the committed file differs from the script's output.

| Element | Value |
| --- | --- |
| Coil loop | 1 nH and 0.08 ohm per mm, at most 5 mm |
| Supply wire, vdd and vdd_pa each | 1 nH and 0.1 ohm, from the board |
| Ground wire, vss and vss_pa each | ground_nh (0.5 nH by default) and 0.05 ohm, to the board ground |
| Die pad with a wire | 60 fF to die_vss |
| Loops of one coil | k = 0.3 between every pair |
| Wires of different nets on one edge, 1, 2, and 3 or more pad positions apart | k = 0.3, 0.1 and 0.03 |

The loop resistance is the skin-effect value at 403.5 MHz (a Q near 30), and the model keeps it at DC as well, which overstates the DC drop. The supply and ground wires take the values of the 2.4 GHz package. The pad capacitors return to die_vss because vss is the substrate, and the vss pad itself has none, since it sits on that node. The distance between two wires is the least difference in position between their pads on a common edge, a loop having the two pads it joins. Wires with no pads on a common edge do not couple. Every k is positive, with the dot at the first node of each inductor, which is the board end of a supply or ground wire and the From pad of a loop. The script stops with a message on a malformed or missing table, an unknown edge, a loop over 5 mm, a coil of more than three loops, a pad used twice, or an inductance matrix that is not positive definite.

### pa405 pins

Positions count from the top on the west and east edges, from the left on the north edge and from the right on the south edge. Only the supplies, the grounds and the coil pads carry wires in the model. rfin and rfout keep the benches' own pad model and the control pins are driven on the die, but each keeps its place on the edge. The die net of a coil's end pad is the port it is joined to (ld_top to vdd and lc_top to vdd_pa), and an inner pad is a net of its own, a pin of the core that nothing on the die joins.

| Pin | Edge | Position | Bondwire | Die net |
| --- | --- | --- | --- | --- |
| vdd | west | 1 | supply | vdd |
| rfin | west | 2 | none | rfin |
| vss | west | 3 | ground | vss |
| pd | west | 4 | none | pd |
| bias_code0 | west | 5 | none | bias_code0 |
| bias_code1 | west | 6 | none | bias_code1 |
| bias_code2 | west | 7 | none | bias_code2 |
| ld_top | north | 1 | Ld | vdd |
| ld_1 | north | 2 | Ld | ld_1 |
| ld_2 | north | 3 | Ld | ld_2 |
| ld | north | 4 | Ld | ld |
| vdd_pa | east | 1 | supply | vdd_pa |
| rfout | east | 2 | none | rfout |
| vss_pa | east | 3 | ground | vss_pa |
| lc_top | south | 1 | Lc | vdd_pa |
| lc | south | 2 | Lc | lc |

### pa405 coils

Ld is the driver's drain coil and Lc the power stage's. The loops of a coil are numbered from its supply end.

| Coil | Loop | From pad | To pad | Length (mm) |
| --- | --- | --- | --- | --- |
| Ld | 1 | ld_top | ld_1 | 3.5 |
| Ld | 2 | ld_1 | ld_2 | 3.5 |
| Ld | 3 | ld_2 | ld | 3.5 |
| Lc | 1 | lc_top | lc | 4.5 |

### pa405 coil figures

The deck `tests/cases/bondwires/coils.spice` drives each coil with 1 A at 403.5 MHz in ngspice, with every other port of pa405_package grounded, and `tests/test_bondwires.py` runs it. The pad capacitors raise the effective inductance and resistance slightly over the series values. Ld has the higher Q because the coupling between its loops adds inductance but no resistance.

| Coil | Loops | Series inductance (nH) | Series resistance (ohm) | Effective inductance at 403.5 MHz (nH) | Resistance at 403.5 MHz (ohm) | Q at 403.5 MHz |
| --- | --- | --- | --- | --- | --- | --- |
| Ld | three of 3.5 mm | 16.8 | 0.84 | 16.97 | 0.857 | 50.2 |
| Lc | one of 4.5 mm | 4.5 | 0.36 | 4.51 | 0.361 | 31.6 |

The largest off-diagonal row sum of the normalised coupling matrix is 0.6, in each loop of Ld. The matrix is therefore diagonally dominant, and the inductance matrix stays positive definite for any ground_nh.
