Design failures
===============

Each entry is a failure met while the amplifier was designed, with its cause and the fix that went in. Figures are from ngspice on the schematic unless an entry says otherwise.

Driver load tuned to 3.15 GHz
-----------------------------

The first interstage used Ld = 6 nH, sized for a stage input of about 0.7 pF. An AC sweep of the driver gain (M3 gate to driver drain) peaked at 3.15 GHz instead of 2.45 GHz, and the stage gate swung 0.17 V peak to peak at rated drive.

Cause: the M1 gate seen through Ccpl is smaller than the hand estimate, about 0.43 pF at the driver drain in all.

Fix: Ld = 9.5 nH, from the measured resonance scaled to 2.45 GHz. The stage gate now swings 0.93 V peak to peak at tt.

Driver starved at a fixed 0.5 V gate
------------------------------------

With the M3 gate held at 0.5 V, M3 carried 58 uA and the driver had almost no gain.

Cause: the 10 um driver needs about 0.74 V at its gate for 0.6 mA at tt.

Fix: the driver gate is fed from a diode-connected 8:1 replica of M3 in pa_bias, so its current is set, not its voltage.
