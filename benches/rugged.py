"""Ruggedness figures from the waveforms in SIGNOFF_DIR"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import post  # noqa: E402

REFERENCE_OHMS = 50.0
SOURCE_OHMS = 50.0


def reflection(voltage, current, reference=REFERENCE_OHMS):
    """Reflection coefficient of a load from its voltage and inflowing current phasors."""
    if current == 0:
        raise ValueError("no current into the load")
    impedance = voltage / current
    return (impedance - reference) / (impedance + reference)


def delivered_power(voltage, current):
    """Power of peak phasors into a load, 0.5 |I|^2 Re(Z), in W."""
    if current == 0:
        raise ValueError("no current into the load")
    resistance = np.real(voltage / current)
    return 0.5 * abs(current) ** 2 * resistance


def available_power(source_voltage, resistance=SOURCE_OHMS):
    """Available power of a source of open-circuit peak phasor source_voltage, in W."""
    return abs(source_voltage) ** 2 / (8 * resistance)


def mismatched_drive(wave):
    time, vectors = measure.read_wrdata(wave, ["v(src)", "v(pad_out)", "i(vload)"])
    f0 = post.run_setting(wave, vectors, "f0")
    periods, _ = post.drive_window(wave, time, vectors, f0)

    # settings of the run, for the page
    post.report("bias_code", post.run_code(wave))
    post.report("f0_mhz", f0 / 1e6)
    post.report("drive_periods", post.run_periods(wave, vectors, "drive_periods"))
    post.report("window_periods", periods)

    # fundamentals over the window of the record
    def fundamental(name):
        return measure.harmonics(time, vectors[name], f0, periods, 1)[1]

    source = fundamental("v(src)")
    voltage = fundamental("v(pad_out)")
    current = fundamental("i(vload)")

    # drive, load and delivered power
    gamma = reflection(voltage, current)
    power = delivered_power(voltage, current)
    if not power > 0:
        raise ValueError(f"{wave}: the load takes no power at the fundamental ({power:.6g} W)")
    post.report("drive_dbm", measure.dbm(available_power(source)))
    post.report("gamma_mag", abs(gamma))
    post.report("gamma_deg", np.degrees(np.angle(gamma)) % 360)
    post.report("pload_dbm", measure.dbm(power))

    # device stress from the start of drive on
    post.stress_peaks(time, vectors, post.RF_START)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"rugged: waveforms in {folder}", file=sys.stderr)
    mismatched_drive(folder / "rugged_wave.txt")


if __name__ == "__main__":
    main()
