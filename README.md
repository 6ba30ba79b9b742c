# nahcascode-pa

nahcascode-pa is a 2.4 GHz class-AB power amplifier hard macro on IHP SG13G2 for the transmitter of a battery-powered implant radio. It delivers at least 5 dBm into 50 ohm at a rated drive of -7 dBm, from a rail of 1.08 to 1.32 V. The design carries the two-stage cascode amplifier of Power Amplifiers and Antennas for Implantable Biomedical Transceivers (S. M. Abdelsayed, McMaster University, 2006), Section 6.3, down from 1.4 V to a sagging cell. Every device is sg13_lv MOS, cap_cmim or rppd, and the four coils are lumped models with a Q of 10, kept off the core.

```
                                 Ld ─ vdd                        Lc ─ vdd_pa
 rfin ─ pad ─ Cdc_in ─ Lg ─┬─ M3 ─ M4 ┴─ drv_drain ─ Ccpl ─┬─ M1 ─ M2 ┴─ pa_drain ─ Cdc_out ─ Lo ─┬─ rfout ─ pad ─ 50 ohm
                      Cin ─┤    (M4 gate: vcas)        Rg2 ─┘    (M2 gate: vcas)    Cd ─┘                     Co ─┘
                      Rg1 ─┘ vrep_drv                     vrep_pa
        pa_bias: beta multiplier + start-up + pd + bias_code0..2 legs → vrep_drv, vrep_pa, vcas, gclamp
```

The driver M3 and the power stage M1 are both cascoded, with M2 and M4 on the line vcas, so no device sees more than the 1.5 V rating of sg13_lv while the drain swings above the supply. A constant-gm beta multiplier sets the stage currents through replicas of M1 (with its cascode) and M3. On power-down the gates of M1 and M3 are clamped at once and vcas falls at least 50 ns later. On enable vcas comes up first, and the clamps release only once an inverter sees it near vdd.

## Results

Figures from ngspice on the schematic (transistors, estimated wire loads, no layout), from the CI run of `make test` (`signoff run signoff/pa.toml`, whole) on a clean clone of commit 7fce048 on 2026-12-22. The run, both planted faults included, took 6 min 23 s on 8 cores. The drawn and extracted core is not built yet, so no figure below is extracted.

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| Supply, temperature | 1.2 V, 27 C | 1.08 V, 70 C | 1.08 V, 0 C | 1.32 V, 70 C | 1.32 V, 0 C | |
| Output power (dBm) | 9.45 | 6.14 | 6.44 | 10.93 | 11.23 | at least 5 |
| Drain efficiency (%) | 41.2 | 31.9 | 33.3 | 43.5 | 45.1 | at least 22 (30 at tt, stretch) |
| Gain, transducer (dB) | 16.5 | 13.1 | 13.4 | 17.9 | 18.2 | |
| PAE over all supply power (%) | 38.4 | 28.7 | 30.2 | 40.5 | 42.3 | |
| Total supply power (mW) | 22.5 | 13.7 | 13.9 | 30.2 | 31.0 | at most 36 at tt |
| Quiescent current of M1 and M2 (mA) | 3.00 | 2.51 | 1.88 | 5.01 | 3.83 | |
| Second harmonic (dBc) | -18.6 | -13.8 | -13.5 | -22.4 | -22.3 | at most -30 (stretch) |
| Least mu, 0.1 to 10 GHz | 1.022 | 1.022 | 1.022 | 1.022 | 1.022 | above 1 |
| Bias settling to 5% after enable (ns) | 80.3 | 102.9 | 116.7 | 59.1 | 63.6 | at most 200 |
| Input mismatch loss, rated / 6 dB below (dB) | 0.40 / 0.40 | 0.18 / 0.18 | 0.18 / 0.18 | 0.67 / 0.68 | 0.67 / 0.68 | at most 1 (project) |
| Peak drain-source voltage of M2, rated / across pd edges (V) | 1.21 / 1.23 | 0.95 / 0.96 | 1.00 / 1.02 | 1.36 / 1.38 | 1.44 / 1.46 | at most 1.5 (project) |

| Figure | Condition | Value | Limit |
| --- | --- | --- | --- |
| Power-down current, vdd and vdd_pa | ff_hot, pd held 1 us | 0.053 uA | at most 1 uA |
| Monte Carlo, 30 samples of process and mismatch | tt, 1.08 V, 70 C | 30 of 30 at 4 dBm or more (5.67 to 8.14 dBm) | at least 28 of 30 |
| Highest stress peak of any of M1 to M4 | every corner, pa and pdedge benches | 1.46 V (M2, pdedge, ff_cold) | at most 1.5 V (project) |

The sign-off verdict of that run is `SIGNOFF OPEN`: every row is met except the model's agreement with the transistors, which waits for the Python model and stands in `signoff/pending`. mu stays just above 1 at both ends of the band, where the amplifier has almost no gain and behaves as a nearly lossless two-port.

The second harmonic is a stretch row that is expected to be missed, because a drain tank of loaded Q near 2 does not filter it. Rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

## Ports

| Pin | Direction | Function |
| --- | --- | --- |
| rfin | input | RF input, 50 ohm, AC coupled inside the core |
| rfout | output | RF output into 50 ohm, AC coupled inside the core |
| vdd | supply | driver and bias supply, 1.08 to 1.32 V |
| vdd_pa | supply | power-stage supply through the choke Lc, the same rail metered apart for drain efficiency |
| vss | ground | common ground and substrate |
| pd | input | power-down, active high, CMOS levels of vdd |
| bias_code0, 1, 2 | input | power-stage quiescent current of (4 + code)/8 times nominal, 3 mA at code 4 and tt |

## Getting started

You need ngspice 45 with the kit's OSDI models, xschem, the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from signoff means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the amplifier at the typical corner (netlists the schematics into `build/netlist/` and prints the pa bench's figures):

    make

Run the tests and the whole sign-off on every configuration in `signoff/`:

    make test

`make test` prints `signoff/pending` and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. One bench at one corner runs with `signoff sim signoff/pa.toml BENCH --corner CORNER`.

## Layout of the repository

| Path | Contents |
| --- | --- |
| `xschem/` | the five leaf cells: pa_imatch, pa_driver, pa_stage, pa_omatch, pa_bias |
| `spice/` | pa_core (leaves and wire loads), pa_top (core, coils, wiring resistance), pa_coil |
| `benches/` | one ngspice deck per bench, and the measurement code that turns waveforms into figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, and the planted faults in `tests/faults/` |
| `doc/` | the design review table and the log of design failures |

## Benches

| Bench | What it runs | Figures |
| --- | --- | --- |
| pa | 2.45 GHz at -7 dBm available, 120 periods, figures over the last 40 | pout_dbm, de_pct, pdc_total_mw, h2_dbc, h3_dbc, gain_db, pae_pct, mismatch_db, iq_pa_ma, stress peaks of M1 to M4 |
| backoff | the same 6 dB below rated drive | gain_db, mismatch_db |
| mc | pa at 1.08 V and 70 C, 30 samples of mismatch plus global process draws | above_4dbm, pout_dbm |
| stab | S-parameters from 0.1 to 10 GHz at the quiescent point, no mu outside 1.5 to 6 mA | mu_min, iq_pa_ma |
| startup | enable at 50 ns, RF off, 400 ns | settle_ns, iq_final_ma, gate_error_mv |
| pdown | pd asserted at 20 ns and held for 1 us, RF off, code 7 | idd_ua |
| pdedge | pd asserted at 40 ns and released at 200 ns under rated drive, code 7 | stress peaks of M1 to M4 |

Every bench drives pa_top from a 50 ohm source into 50 ohm through a pad model of 60 fF and 0.3 ohm (an 80 um TopMetal2 pad), feeds vdd and vdd_pa from separate sources, and drives pd and the code bits through kit inverters on a supply of their own.
