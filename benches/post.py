"""Bench figures from the waveforms in SIGNOFF_DIR"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import stage_current  # noqa: E402

SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
AVAILABLE_DBM = -7.0
RF_START = 10e-9

# Shortfall of a drive record, in periods, still read as whole. ngspice
# rounds the stop time to six digits.
RECORD_SLACK_PERIODS = 1e-3

# Bias points outside these shares of the design stage current print no mu
IQ_WINDOW_SHARES = (0.5, 2.0)

ENABLE_TIME = 50e-9
SETTLE_BAND = 0.05
SETTLE_FLOOR = 0.25
SETTLE_RUN_NS = 400.0

# A bias cell stuck at zero leaves vdd with leakage alone, microamps, where
# the driver and bias cell draw about 1.4 mA at tt, so the vdd current is
# timed only above this floor.
SETTLE_VDD_FLOOR = 0.1e-3
GATE_ERROR_AT = 200e-9

# Ripple left on the settled bias, read over the end of the record. The slow
# corners still creep by about 0.5% at the 200 ns settling deadline, and are
# flat to 0.01% from 300 ns after enable.
RIPPLE_WINDOW = 100e-9

PDOWN_WINDOW = 200e-9

CORE_IQ_WINDOW = (300e-9, 350e-9)

# Device terminals (drain, gate, source) as the decks name them, from the
# nodes of the variant include, each source on its own ground at the core
DEVICES = {device: tuple(f"{device}_{terminal}" for terminal in ("drain", "gate", "source"))
           for device in ("m1", "m2", "m3", "m4")}


def report(name, value):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run_corner():
    """Corner name that signoff gives the post script."""
    corner = os.environ.get("SIGNOFF_CORNER", "").strip()
    if not corner:
        raise ValueError("SIGNOFF_CORNER is not set")
    return corner


def run_code(path):
    """Bias code that the run wrote beside its figures, as the vector bias_code."""
    _, vectors = measure.read_wrdata(path)
    if "bias_code" not in vectors:
        raise ValueError(f"{path}: no bias_code vector, so the run's code is unknown")
    column = np.real(vectors["bias_code"])
    code = float(column[0])
    if np.ptp(column) != 0 or code != round(code) or round(code) not in stage_current.CODES:
        raise ValueError(f"{path}: bias_code is not one integer from 0 to 7")
    return int(round(code))


def run_setting(path, vectors, name):
    """One positive number that the run wrote as the column name, the same in every row."""
    if name not in vectors:
        raise ValueError(f"{path}: no {name} vector, so the run's {name} is unknown")
    column = vectors[name]
    value = float(np.real(column[0]))
    if np.any(np.imag(column) != 0) or not value > 0 or np.ptp(np.real(column)) > 1e-9 * value:
        raise ValueError(f"{path}: {name} is not one positive number")
    return value


def run_periods(path, vectors, name):
    """A whole number of periods that the run wrote as the column name."""
    value = run_setting(path, vectors, name)
    if value != round(value):
        raise ValueError(f"{path}: {name} is {value:g}, not a whole number of periods")
    return int(round(value))


def drive_window(path, time, vectors, freq):
    """Whole periods of freq over which a drive record is read, and the time where they start.

    The record must hold the drive_periods that the deck asked for after
    RF_START, and window_periods must leave some of them for settling."""
    drive = run_periods(path, vectors, "drive_periods")
    window = run_periods(path, vectors, "window_periods")
    if window >= drive:
        raise ValueError(f"{path}: a window of {window} periods leaves no settling in {drive} periods of drive")
    if time[-1] < RF_START + (drive - RECORD_SLACK_PERIODS) / freq:
        raise ValueError(f"{path}: the record ends before {drive} periods of drive")
    return window, time[-1] - window / freq


def bias_window(code, corner):
    """Quiescent currents in A between which the stab bench prints mu."""
    design = stage_current.design_current(code, corner)
    return IQ_WINDOW_SHARES[0] * design, IQ_WINDOW_SHARES[1] * design


def stress_peak_values(time, vectors, start):
    """Peak |Vds|, |Vgs| and |Vgd| of M1 to M4 from start on, by figure name."""
    peaks = {}
    for device, (drain, gate, source) in DEVICES.items():
        d, g, s = (vectors[name] for name in (drain, gate, source))
        for label, trace in (("vds", d - s), ("vgs", g - s), ("vgd", g - d)):
            peaks[f"{device}_{label}_peak"] = measure.peak_abs(time, trace, start, time[-1])
    return peaks


def stress_peaks(time, vectors, start):
    """Print the peak |Vds|, |Vgs| and |Vgd| of M1 to M4 from start on."""
    for name, value in stress_peak_values(time, vectors, start).items():
        report(name, value)


DRIVE_VECTORS = ["v(src)", "v(pad_in)", "v(pad_out)", "v(vdd)", "v(vdd_pa)", "i(vdd)", "i(vdd_pa)",
                 "drive_periods", "window_periods"]


def drive_figures(wave, available_dbm=AVAILABLE_DBM, freq=None, record=None):
    """Output, harmonics, phase, supply power and efficiency over the window of the record.

    freq is the drive frequency, by default the run's f0 column. record is
    the wave already read, as (time, vectors)."""
    time, vectors = record if record is not None else measure.read_wrdata(wave, DRIVE_VECTORS)
    if freq is None:
        freq = run_setting(wave, vectors, "f0")
    periods, start = drive_window(wave, time, vectors, freq)
    stop = time[-1]

    # output and its harmonics
    out = measure.harmonics(time, vectors["v(pad_out)"], freq, periods, 3)
    pout = measure.load_power(out[1], LOAD_OHMS)
    pout_dbm = measure.dbm(pout)

    # input power delivered past the source resistor
    source = measure.harmonics(time, vectors["v(src)"], freq, periods, 1)[1]
    pad = measure.harmonics(time, vectors["v(pad_in)"], freq, periods, 1)[1]
    pin = 0.5 * np.real(pad * np.conj((source - pad) / SOURCE_OHMS))

    # supply power, vdd_pa alone for drain efficiency
    pdc_pa = measure.dc_power(time, vectors["v(vdd_pa)"], -vectors["i(vdd_pa)"], start, stop)
    pdc_vdd = measure.dc_power(time, vectors["v(vdd)"], -vectors["i(vdd)"], start, stop)
    iq = measure.average(time, -vectors["i(vdd_pa)"], RF_START / 2, RF_START)

    pin_dbm = measure.dbm(pin)
    return {
        "pout_dbm": pout_dbm,
        "gain_db": pout_dbm - available_dbm,
        "pin_dbm": pin_dbm,
        "mismatch_db": available_dbm - pin_dbm,
        "de_pct": 100 * pout / pdc_pa,
        "pae_pct": 100 * (pout - pin) / (pdc_pa + pdc_vdd),
        "pdc_total_mw": 1e3 * (pdc_pa + pdc_vdd),
        "pdc_pa_mw": 1e3 * pdc_pa,
        "h2_dbc": measure.dbc(measure.load_power(out[2], LOAD_OHMS), pout),
        "h3_dbc": measure.dbc(measure.load_power(out[3], LOAD_OHMS), pout),
        "iq_pa_ma": 1e3 * iq,
        "phase_deg": float(np.degrees(np.angle(out[1] / source))),
    }


def rated_drive(wave, above_dbm=None, available_dbm=AVAILABLE_DBM):
    """Print the drive figures, or for mc only whether the output clears above_dbm."""
    time, vectors = measure.read_wrdata(wave, DRIVE_VECTORS + ["f0"])
    figures = drive_figures(wave, available_dbm, record=(time, vectors))
    report("pout_dbm", figures["pout_dbm"])
    if above_dbm is not None:
        report(f"above_{above_dbm:g}dbm", float(figures["pout_dbm"] >= above_dbm))
        return
    for name, value in figures.items():
        if name not in ("pout_dbm", "phase_deg"):
            report(name, value)
    _, start = drive_window(wave, time, vectors, run_setting(wave, vectors, "f0"))
    report("vdrain_peak", measure.peak_abs(time, vectors["m2_drain"], start, time[-1]))
    stress_peaks(time, vectors, RF_START)


def band_drive(wave, available_dbm=AVAILABLE_DBM):
    """Output power, gain and drain efficiency at the frequency that the wave carries."""
    time, vectors = measure.read_wrdata(wave, DRIVE_VECTORS + ["freq_hz"])
    column = vectors["freq_hz"]
    freq = float(column[0])
    if not freq > 0 or np.ptp(column) > 1e-9 * freq:
        raise ValueError(f"{wave}: freq_hz is not one positive frequency")
    figures = drive_figures(wave, available_dbm, freq, (time, vectors))

    # The source must read the rated drive at this frequency; a wave whose
    # frequency column disagrees with its source reads low and stops here.
    periods, _ = drive_window(wave, time, vectors, freq)
    source = measure.harmonics(time, vectors["v(src)"], freq, periods, 1)[1]
    drive_dbm = measure.dbm(np.abs(source) ** 2 / (8 * SOURCE_OHMS))
    if abs(drive_dbm - available_dbm) > 0.05:
        raise ValueError(f"{wave}: the source gives {drive_dbm:.2f} dBm at {freq:.6g} Hz, "
                         f"not {available_dbm:g} dBm")

    report("freq_ghz", freq / 1e9)
    for name in ("pout_dbm", "gain_db", "pin_dbm", "mismatch_db", "de_pct", "pae_pct", "pdc_total_mw"):
        report(name, figures[name])


def stab_settings(op_file):
    """f0 and the ends of the S-parameter sweep that the stab run wrote beside its bias point."""
    _, op = measure.read_wrdata(op_file)
    settings = {name: run_setting(op_file, op, name) for name in ("f0", "sweep_start", "sweep_stop")}
    if not settings["sweep_start"] < settings["f0"] < settings["sweep_stop"]:
        raise ValueError(f"{op_file}: f0 {settings['f0']:.6g} Hz lies outside the sweep "
                         f"{settings['sweep_start']:.6g} to {settings['sweep_stop']:.6g} Hz")
    return settings


def stability(op_file, sp_file, corner):
    """Least mu over the run's sweep, printed only at a sane bias point for the run's code and corner."""
    code = run_code(op_file)
    settings = stab_settings(op_file)
    low, high = bias_window(code, corner)
    _, op = measure.read_wrdata(op_file, ["i(vdd_pa)"])
    iq = -float(op["i(vdd_pa)"][0])
    report("bias_code", code)
    report("iq_pa_ma", 1e3 * iq)
    if not low <= iq <= high:
        print(f"bias point outside {low * 1e3:.4g} to {high * 1e3:.4g} mA at code {code}, {corner}: no mu")
        return
    freq, s = measure.read_wrdata(sp_file, ["s_1_1", "s_1_2", "s_2_1", "s_2_2"])
    start, stop = settings["sweep_start"], settings["sweep_stop"]
    if freq[0] > start * (1 + 1e-6) or freq[-1] < stop * (1 - 1e-6):
        raise ValueError(f"{sp_file}: the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz does not cover "
                         f"{start:.6g} to {stop:.6g} Hz")
    least, where = measure.mu_min(freq, s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"], start, stop)
    report("mu_min", least)
    report("mu_min_ghz", where / 1e9)
    report("s21_db", 20 * np.log10(abs(np.interp(settings["f0"], freq, s["s_2_1"]))))


def driver_tank(tank_file):
    """Centre and loaded Q of the driver tank, from the gain of its input (M3's gate) to its output."""
    freq, v = measure.read_wrdata(tank_file, ["tank_in", "tank_out"])
    centre, q = measure.resonance(freq, v["tank_out"] / v["tank_in"])
    report("tank_f0_ghz", centre / 1e9)
    report("tank_q", q)


def supply_impedance(name, z_file, f0):
    """Peak impedance of one supply at the die, from a 1 A test current, and its value at f0."""
    vector = f"z{name}"
    freq, v = measure.read_wrdata(z_file, [vector])
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"{z_file}: the sweep does not reach {f0 / 1e9:g} GHz")
    ohms, where = measure.peak(freq, v[vector])
    report(f"z{name}_peak_ohm", ohms)
    report(f"z{name}_peak_ghz", where / 1e9)
    report(f"z{name}_f0_ohm", float(np.abs(np.interp(f0, freq, v[vector]))))


def drain_load(z_file, f0):
    """Impedance that M2's drain sees at f0, from a 1 A test current."""
    freq, v = measure.read_wrdata(z_file, ["zdrain"])
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"{z_file}: the sweep does not reach {f0 / 1e9:g} GHz")
    z = np.interp(f0, freq, v["zdrain"])
    report("zdrain_r_ohm", float(np.real(z)))
    report("zdrain_x_ohm", float(np.imag(z)))


def startup(wave, corner):
    """Settling of the vdd_pa and vdd currents after enable, the M1 gate error at 200 ns,
    and the ripple left on vrep_pa and the vdd_pa current at the end of the record."""
    code = run_code(wave)
    design = stage_current.design_current(code, corner)
    time, vectors = measure.read_wrdata(wave, ["i(vdd_pa)", "i(vdd)", "m1_gate", "vrep_pa"])
    report("bias_code", code)
    current = -vectors["i(vdd_pa)"]
    gate = vectors["m1_gate"]
    tail = time[-1] - 20e-9
    final = measure.average(time, current, tail, time[-1])
    report("iq_final_ma", 1e3 * final)
    report("settle_ns", measure.settle_time(time, current, ENABLE_TIME, SETTLE_BAND,
                                            SETTLE_FLOOR * design, SETTLE_RUN_NS))
    report("settle_vdd_ns", measure.settle_time(time, -vectors["i(vdd)"], ENABLE_TIME, SETTLE_BAND,
                                                SETTLE_VDD_FLOOR, SETTLE_RUN_NS))
    final_gate = measure.average(time, gate, tail, time[-1])
    report("gate_error_mv", 1e3 * (np.interp(ENABLE_TIME + GATE_ERROR_AT, time, gate) - final_gate))

    # Take the current ripple against the settle floor where the cell is
    # stuck, which the settling rows fail already, to keep it finite.
    window = (time[-1] - RIPPLE_WINDOW, time[-1])
    report("vrep_pa_ripple_mv", 1e3 * measure.peak_to_peak(time, vectors["vrep_pa"], *window))
    reference = max(abs(final), SETTLE_FLOOR * design)
    report("iq_ripple_pct", 100 * measure.peak_to_peak(time, current, *window) / reference)


def powerdown(wave):
    """Supply current of vdd and vdd_pa over the last 200 ns."""
    time, vectors = measure.read_wrdata(wave, ["i(vdd)", "i(vdd_pa)"])
    current = -(vectors["i(vdd)"] + vectors["i(vdd_pa)"])
    report("idd_ua", 1e6 * measure.average(time, current, time[-1] - PDOWN_WINDOW, time[-1]))


def core_quiescent(wave, corner):
    """Power-stage quiescent current of the core alone, and its ratio to the design current."""
    code = run_code(wave)
    design = stage_current.design_current(code, corner)
    time, vectors = measure.read_wrdata(wave, ["i(vdd_pa)"])
    iq = measure.average(time, -vectors["i(vdd_pa)"], *CORE_IQ_WINDOW)
    report("bias_code", code)
    report("iq_pa_ma", 1e3 * iq)
    report("iq_design_ratio", iq / design)


def pd_edges(wave):
    time, vectors = measure.read_wrdata(wave)
    stress_peaks(time, vectors, time[0])


def main():
    bench = sys.argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"post: {bench} in {folder} at {os.environ.get('SIGNOFF_CORNER')}", file=sys.stderr)
    if bench == "pa":
        report("bias_code", run_code(folder / "pa_wave.txt"))
        rated_drive(folder / "pa_wave.txt")
    elif bench == "backoff":
        report("bias_code", run_code(folder / "backoff_wave.txt"))
        rated_drive(folder / "backoff_wave.txt", available_dbm=AVAILABLE_DBM - 6)
    elif bench == "band":
        report("bias_code", run_code(folder / "band_wave.txt"))
        band_drive(folder / "band_wave.txt")
    elif bench == "mc":
        report("bias_code", run_code(folder / "mc_wave.txt"))
        rated_drive(folder / "mc_wave.txt", above_dbm=4)
    elif bench == "stab":
        f0 = stab_settings(folder / "stab_op.txt")["f0"]
        stability(folder / "stab_op.txt", folder / "stab_sp.txt", run_corner())
        driver_tank(folder / "stab_tank.txt")
        supply_impedance("vdd", folder / "stab_zvdd.txt", f0)
        supply_impedance("vdd_pa", folder / "stab_zvdd_pa.txt", f0)
        drain_load(folder / "stab_zdrain.txt", f0)
    elif bench == "startup":
        startup(folder / "startup_wave.txt", run_corner())
    elif bench == "core_iq":
        core_quiescent(folder / "core_iq_wave.txt", run_corner())
    elif bench == "pdown":
        report("bias_code", run_code(folder / "pdown_wave.txt"))
        powerdown(folder / "pdown_wave.txt")
    elif bench == "pdedge":
        report("bias_code", run_code(folder / "pdedge_wave.txt"))
        pd_edges(folder / "pdedge_wave.txt")
    else:
        raise SystemExit(f"post: no bench {bench}")


if __name__ == "__main__":
    main()
