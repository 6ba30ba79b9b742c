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

Figures from ngspice on the schematic (transistors, estimated wire loads, no layout), from the CI run of `make test` (`signoff run signoff/pa.toml`) on a clean clone on 2026-12-22. The drawn and extracted core is not built yet, so no figure below is extracted.

RESULTS_TABLE

The second harmonic is a stretch row that the plan expects to miss, because a drain tank of loaded Q near 2 does not filter it. Rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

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
