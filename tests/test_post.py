"""Bench figures from synthetic waveforms with known answers"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post  # noqa: E402
import stage_current  # noqa: E402
from waves import write, write_complex  # noqa: E402

F0 = 2.45e9
PERIOD = 1 / F0
OMEGA = 2 * np.pi * F0
TERMINALS = [name for terminals in post.DEVICES.values() for name in terminals]
POST = Path(post.__file__)


@pytest.fixture
def table(monkeypatch):
    # known code-4 currents, so that the answers stay when the table is refilled
    monkeypatch.setitem(stage_current.CODE4_MA, "tt", 3.0)
    monkeypatch.setitem(stage_current.CODE4_MA, "ff_hot", 5.0)


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def drive_wave(path, out_amplitude=0.9, pa_current=10e-3, stress=None, out_phase=0.0,
               f0=F0, periods=60, window=40, columns=None):
    # non-uniform grid over 10 ns of bias and the periods of drive, ending
    # where ngspice ends, exactly at the stop time
    rng = np.random.default_rng(7)
    stop = post.RF_START + periods / f0
    steps = rng.uniform(1.2e-3, 7.4e-3, int(1.5 * stop * f0 / 4.3e-3) + 10) / f0
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop], stop)
    omega = 2 * np.pi * f0
    drive = np.where(time >= post.RF_START, 1.0, 0.0)
    source = 0.2825 * np.sin(omega * time) * drive
    vectors = {
        "v(src)": source,
        "v(pad_in)": source / 2,
        "v(pad_out)": drive * (out_amplitude * np.cos(omega * time + out_phase)
                               + 0.1 * out_amplitude * np.cos(2 * omega * time + 0.3)
                               + 0.05 * out_amplitude * np.cos(3 * omega * time)),
        "v(vdd)": np.full_like(time, 1.2),
        "v(vdd_pa)": np.full_like(time, 1.2),
        "i(vdd)": np.full_like(time, -1e-3),
        "i(vdd_pa)": np.where(time >= post.RF_START, -pa_current, -3e-3),
    }
    for name in TERMINALS:
        vectors[name] = np.zeros_like(time)
    for terminals, trace in (stress or {}).items():
        for name in terminals:
            vectors[name] = trace(time)
    settings = {"f0": f0, "drive_periods": periods, "window_periods": window, **(columns or {})}
    for name, value in settings.items():
        if value is None:
            vectors.pop(name, None)
        else:
            vectors[name] = np.full_like(time, value)
    write(path, "time", time, vectors)
    return path


def test_rated_drive_known_answer(tmp_path, capsys):
    print("rated drive: 0.9 V peak into 50 ohm, 10 mA from 1.2 V")
    post.rated_drive(drive_wave(tmp_path / "pa_wave.txt"))
    got = figures(capsys)
    pout = 0.9 ** 2 / 100
    assert got["pout_dbm"] == pytest.approx(10 * np.log10(pout / 1e-3), abs=0.01)
    assert got["pin_dbm"] == pytest.approx(-7.0, abs=0.01)
    assert got["mismatch_db"] == pytest.approx(0.0, abs=0.01)
    assert got["gain_db"] == pytest.approx(10 * np.log10(pout / 1e-3) + 7, abs=0.01)
    assert got["de_pct"] == pytest.approx(100 * pout / 12e-3, rel=1e-3)
    assert got["pdc_total_mw"] == pytest.approx(13.2, rel=1e-3)
    assert got["pae_pct"] == pytest.approx(100 * (pout - 0.2e-3) / 13.2e-3, rel=2e-3)
    assert got["h2_dbc"] == pytest.approx(-20.0, abs=0.01)
    assert got["h3_dbc"] == pytest.approx(20 * np.log10(0.05), abs=0.01)
    assert got["iq_pa_ma"] == pytest.approx(3.0, rel=1e-3)


def test_rated_drive_double_current_halves_efficiency(tmp_path, capsys):
    print("rated drive: twice the supply current")
    post.rated_drive(drive_wave(tmp_path / "pa_wave.txt", pa_current=20e-3))
    assert figures(capsys)["de_pct"] == pytest.approx(100 * 0.9 ** 2 / 100 / 24e-3, rel=1e-3)


@pytest.mark.parametrize("out_phase, expected", [(-2 * np.pi / 3, -30.0), (-np.pi / 2 + 0.5, 28.648)])
def test_drive_phase_both_signs(tmp_path, out_phase, expected):
    # the source is a sine, so an output cosine leads it by 90 degrees
    print(f"output phase against the source: expect {expected} degrees")
    wave = drive_wave(tmp_path / "pa_wave.txt", out_phase=out_phase)
    assert post.drive_figures(wave)["phase_deg"] == pytest.approx(expected, abs=0.05)


def test_mismatch_of_a_25_ohm_input(tmp_path, capsys):
    print("rated drive: pad at a third of the source voltage delivers 8/9 of the available power")
    path = drive_wave(tmp_path / "pa_wave.txt")
    time, vectors = post.measure.read_wrdata(path)
    vectors["v(pad_in)"] = vectors["v(src)"] / 3
    write(path, "time", time, vectors)
    post.rated_drive(path)
    assert figures(capsys)["mismatch_db"] == pytest.approx(-10 * np.log10(8 / 9), abs=0.01)


def test_above_threshold_both_sides(tmp_path, capsys):
    for amplitude, expected in ((0.56, 1.0), (0.50, 0.0)):
        print(f"mc threshold: {amplitude} V peak")
        post.rated_drive(drive_wave(tmp_path / "mc_wave.txt", out_amplitude=amplitude), above_dbm=4)
        got = figures(capsys)
        assert got["above_4dbm"] == expected
        assert (got["pout_dbm"] >= 4) == bool(expected)


def test_stress_against_each_ground(tmp_path, capsys):
    print("stress: vss_pa bounces 0.2 V peak under M1, vss stays quiet under M3")
    stress = {
        ("m1_drain", "m2_source"): lambda t: np.full_like(t, 0.6),
        ("m1_source",): lambda t: 0.2 * np.sin(OMEGA * t),
        ("m3_drain", "m4_source"): lambda t: np.full_like(t, 0.5),
    }
    post.rated_drive(drive_wave(tmp_path / "pa_wave.txt", stress=stress))
    got = figures(capsys)
    assert got["m1_vds_peak"] == pytest.approx(0.8, abs=2e-3)
    assert got["m1_vgs_peak"] == pytest.approx(0.2, abs=2e-3)
    assert got["m3_vds_peak"] == pytest.approx(0.5, abs=1e-9)


def test_stress_terminals(tmp_path, capsys):
    print("stress: M2 drain at 2.4 V peak over a 1.0 V source, M4 gate 1.3 V under its drain")
    stress = {
        ("m2_drain",): lambda t: 1.2 + 1.2 * np.sin(OMEGA * t),
        ("m1_drain", "m2_source"): lambda t: np.full_like(t, 1.0),
        ("m4_drain",): lambda t: 1.3 + 0.2 * np.cos(OMEGA * t),
    }
    post.rated_drive(drive_wave(tmp_path / "pa_wave.txt", stress=stress))
    got = figures(capsys)
    assert got["m2_vds_peak"] == pytest.approx(1.4, abs=2e-3)
    assert got["m2_vgd_peak"] == pytest.approx(2.4, abs=2e-3)
    assert got["m1_vds_peak"] == pytest.approx(1.0, abs=1e-9)
    assert got["m2_vgs_peak"] == pytest.approx(1.0, abs=1e-9)
    assert got["m4_vgd_peak"] == pytest.approx(1.5, abs=2e-3)
    assert got["m3_vds_peak"] == pytest.approx(0.0, abs=1e-9)


def test_short_record_fails(tmp_path):
    print("rated drive: record of 20 periods must fail")
    path = drive_wave(tmp_path / "pa_wave.txt")
    lines = path.read_text().splitlines()
    cut = post.RF_START + 20 * PERIOD
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= cut]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(ValueError, match="periods"):
        post.rated_drive(path)


def test_record_one_period_short_fails(tmp_path):
    print("rated drive: a record that asks for 61 periods and holds 60 must fail")
    with pytest.raises(ValueError, match="61 periods"):
        post.rated_drive(drive_wave(tmp_path / "pa_wave.txt", columns={"drive_periods": 61}))


def test_drive_of_another_f0_known_answer(tmp_path, capsys):
    # 30 periods at 403.5 MHz, read over the last 10, with f0 from the wave
    print("rated drive: 0.6 V peak into 50 ohm at 403.5 MHz, 20 mA from 1.2 V")
    post.rated_drive(drive_wave(tmp_path / "pa_wave.txt", out_amplitude=0.6, pa_current=20e-3,
                                f0=403.5e6, periods=30, window=10))
    got = figures(capsys)
    pout = 0.6 ** 2 / 100
    assert got["pout_dbm"] == pytest.approx(10 * np.log10(pout / 1e-3), abs=0.01)
    assert got["h2_dbc"] == pytest.approx(-20.0, abs=0.01)
    assert got["pin_dbm"] == pytest.approx(-7.0, abs=0.01)
    assert got["de_pct"] == pytest.approx(100 * pout / 24e-3, rel=1e-3)


def test_drive_of_the_wrong_f0_reads_off(tmp_path):
    # a 2.45 GHz drive labelled 2.5 GHz no longer reads its output power
    print("rated drive: f0 column of 2.5 GHz on a 2.45 GHz wave")
    right = post.drive_figures(drive_wave(tmp_path / "right.txt"))
    wrong = post.drive_figures(drive_wave(tmp_path / "wrong.txt", columns={"f0": 2.5e9}))
    assert right["pout_dbm"] == pytest.approx(10 * np.log10(0.9 ** 2 / 100 / 1e-3), abs=0.01)
    assert abs(wrong["pout_dbm"] - right["pout_dbm"]) > 3


def test_drive_window_is_the_end_of_the_record(tmp_path):
    # 0.9 V over the last 40 periods, 0.3 V before: a window of 40 reads
    # 0.9 V, one of 50 the mean amplitude over both, 0.78 V
    print("rated drive: the window covers the last window_periods")
    path = drive_wave(tmp_path / "pa_wave.txt")
    time, vectors = post.measure.read_wrdata(path)
    early = time < time[-1] - 40 * PERIOD
    vectors["v(pad_out)"] = np.where(early, vectors["v(pad_out)"] / 3, vectors["v(pad_out)"])
    write(path, "time", time, vectors)
    last = post.drive_figures(path)["pout_dbm"]
    assert last == pytest.approx(10 * np.log10(0.9 ** 2 / 100 / 1e-3), abs=0.01)
    vectors["window_periods"] = np.full_like(time, 50)
    write(path, "time", time, vectors)
    wider = post.drive_figures(path)["pout_dbm"]
    amplitude = abs(0.9 * 40 / 50 + 0.3 * 10 / 50)
    assert wider == pytest.approx(10 * np.log10(amplitude ** 2 / 100 / 1e-3), abs=0.01)


@pytest.mark.parametrize("columns, message", [
    ({"f0": None}, "f0"), ({"drive_periods": None}, "drive_periods"), ({"window_periods": None}, "window_periods"),
    ({"f0": 0.0}, "f0"), ({"f0": -2.45e9}, "f0"), ({"drive_periods": 60.5}, "whole"),
    ({"window_periods": 0}, "window_periods"), ({"window_periods": 60}, "settling"),
    ({"window_periods": 70}, "settling"),
])
def test_drive_settings_missing_or_garbled_fail(tmp_path, columns, message):
    print(f"rated drive: run settings {columns} must fail")
    with pytest.raises((ValueError, KeyError), match=message):
        post.rated_drive(drive_wave(tmp_path / "pa_wave.txt", columns=columns))


def test_drive_setting_that_changes_fails(tmp_path):
    print("rated drive: an f0 column that changes halfway must fail")
    path = drive_wave(tmp_path / "pa_wave.txt")
    time, vectors = post.measure.read_wrdata(path)
    vectors["f0"][len(time) // 2:] = 2.4e9
    write(path, "time", time, vectors)
    with pytest.raises(ValueError, match="f0"):
        post.rated_drive(path)


def test_missing_stress_terminal_fails(tmp_path):
    print("rated drive: a wave without m2_drain must fail")
    path = drive_wave(tmp_path / "pa_wave.txt")
    time, vectors = post.measure.read_wrdata(path)
    del vectors["m2_drain"]
    write(path, "time", time, vectors)
    with pytest.raises(KeyError, match="m2_drain"):
        post.rated_drive(path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(OSError):
        post.rated_drive(tmp_path / "absent.txt")


def stab_files(tmp_path, iq, code=4, f0=F0, start=0.1e9, stop=10e9, drop=()):
    settings = {"i(vdd_pa)": -iq, "bias_code": float(code), "f0": f0, "sweep_start": start, "sweep_stop": stop}
    write(tmp_path / "stab_op.txt", "vdd", np.array([1.2]),
          {name: np.array([value]) for name, value in settings.items() if name not in drop})
    freq = np.logspace(8, 10, 21)
    s11 = np.full(freq.shape, 0.5 + 0j)
    s22 = np.where(freq > 3e9, 0.8, 0.2) + 0j
    s21 = np.full(freq.shape, 2.0 + 0j)
    s12 = np.zeros(freq.shape, complex)
    write_complex(tmp_path / "stab_sp.txt", freq, {"s_1_1": s11, "s_1_2": s12, "s_2_1": s21, "s_2_2": s22})


def test_stability_in_window(tmp_path, capsys, table):
    print("stability: unilateral, |S22| 0.8 above 3 GHz, mu = 1.25")
    stab_files(tmp_path, 3e-3)
    post.stability(tmp_path / "stab_op.txt", tmp_path / "stab_sp.txt", "tt")
    got = figures(capsys)
    assert got["mu_min"] == pytest.approx(1.25, rel=1e-6)
    assert got["mu_min_ghz"] > 3
    assert got["bias_code"] == 4


@pytest.mark.parametrize("f0", [2.45e9, 1.5e9])
def test_stability_prints_forward_gain_at_f0(tmp_path, capsys, table, f0):
    print(f"stability: |S21| rising as f / 1 GHz reads {f0 / 1e9:g} at an f0 of {f0 / 1e9:g} GHz; S12 stays small")
    stab_files(tmp_path, 3e-3, f0=f0, start=1e9, stop=4e9)
    freq = np.linspace(1e9, 4e9, 31)
    s21 = freq / 1e9 + 0j
    s12 = np.full(freq.shape, 0.01 + 0j)
    flat = np.full(freq.shape, 0.2 + 0j)
    write_complex(tmp_path / "stab_sp.txt", freq, {"s_1_1": flat, "s_1_2": s12, "s_2_1": s21, "s_2_2": flat})
    post.stability(tmp_path / "stab_op.txt", tmp_path / "stab_sp.txt", "tt")
    got = figures(capsys)
    assert got["s21_db"] == pytest.approx(20 * np.log10(f0 / 1e9), abs=1e-3)


def test_stability_over_the_run_sweep(tmp_path, capsys, table):
    # unilateral with |S11| 0.5, so mu is 1 / |S22|: 1.25 below 50 MHz, 2.0 above
    freq = np.logspace(7, 10, 31)
    s22 = np.where(freq < 50e6, 0.8, 0.5) + 0j
    flat = np.full(freq.shape, 0.5 + 0j)
    zero = np.zeros(freq.shape, complex)
    for start, expected in ((10e6, 1.25), (0.1e9, 2.0)):
        print(f"stability: sweep from {start / 1e6:g} MHz reads mu {expected}")
        stab_files(tmp_path, 3e-3, f0=403.5e6, start=start)
        write_complex(tmp_path / "stab_sp.txt", freq,
                      {"s_1_1": flat, "s_1_2": zero, "s_2_1": flat * 4, "s_2_2": s22})
        post.stability(tmp_path / "stab_op.txt", tmp_path / "stab_sp.txt", "tt")
        assert figures(capsys)["mu_min"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(10e6, 10e9), (0.1e9, 20e9)])
def test_stability_sweep_short_of_the_run_range_fails(tmp_path, table, start, stop):
    print(f"stability: an S-parameter sweep of 0.1 to 10 GHz against a run range of {start:g} to {stop:g} Hz")
    stab_files(tmp_path, 3e-3, start=start, stop=stop)
    with pytest.raises(ValueError, match="cover"):
        post.stability(tmp_path / "stab_op.txt", tmp_path / "stab_sp.txt", "tt")


@pytest.mark.parametrize("settings, message", [
    ({"drop": ("f0",)}, "f0"), ({"drop": ("sweep_start",)}, "sweep_start"), ({"drop": ("sweep_stop",)}, "sweep_stop"),
    ({"f0": 20e9}, "outside"), ({"f0": 0.05e9}, "outside"), ({"start": 20e9}, "outside"), ({"f0": -1.0}, "f0"),
])
def test_stab_settings_missing_or_garbled_fail(tmp_path, table, settings, message):
    print(f"stability: run settings {settings} must fail")
    stab_files(tmp_path, 3e-3, **settings)
    with pytest.raises(ValueError, match=message):
        post.stab_settings(tmp_path / "stab_op.txt")
    with pytest.raises(ValueError, match=message):
        post.stability(tmp_path / "stab_op.txt", tmp_path / "stab_sp.txt", "tt")


def test_stability_bias_outside_window_prints_no_mu(tmp_path, capsys, table):
    for iq in (0.1e-3, 10e-3):
        print(f"stability: bias at {iq * 1e3} mA prints no mu")
        stab_files(tmp_path, iq)
        post.stability(tmp_path / "stab_op.txt", tmp_path / "stab_sp.txt", "tt")
        assert "mu_min" not in figures(capsys)


@pytest.mark.parametrize("code, corner, low, high", [
    (0, "tt", 0.75e-3, 3.0e-3), (7, "tt", 2.0625e-3, 8.25e-3),
    (0, "ff_hot", 1.25e-3, 5.0e-3), (7, "ff_hot", 3.4375e-3, 13.75e-3),
])
def test_bias_window_at_codes_0_and_7(table, code, corner, low, high):
    print(f"stability: window at code {code}, {corner} is {low * 1e3} to {high * 1e3} mA")
    assert post.bias_window(code, corner) == pytest.approx((low, high), rel=1e-12)


@pytest.mark.parametrize("code, iq, shown", [
    (0, 0.70e-3, False), (0, 0.80e-3, True), (0, 2.9e-3, True), (0, 3.1e-3, False),
    (7, 2.0e-3, False), (7, 2.1e-3, True), (7, 8.2e-3, True), (7, 8.3e-3, False),
])
def test_stability_window_edges_at_codes_0_and_7(tmp_path, capsys, table, code, iq, shown):
    print(f"stability: code {code} at tt, {iq * 1e3} mA {'prints' if shown else 'prints no'} mu")
    stab_files(tmp_path, iq, code)
    post.stability(tmp_path / "stab_op.txt", tmp_path / "stab_sp.txt", "tt")
    got = figures(capsys)
    assert got["bias_code"] == code
    assert got["iq_pa_ma"] == pytest.approx(iq * 1e3, rel=1e-9)
    assert ("mu_min" in got) == shown


def test_stability_unknown_corner_fails(tmp_path):
    print("stability: a corner outside the table must fail")
    stab_files(tmp_path, 3e-3)
    with pytest.raises(ValueError, match="corner"):
        post.stability(tmp_path / "stab_op.txt", tmp_path / "stab_sp.txt", "ss_warm")


def test_stability_without_code_fails(tmp_path):
    print("stability: an operating point without bias_code must fail")
    stab_files(tmp_path, 3e-3)
    write(tmp_path / "stab_op.txt", "vdd", np.array([1.2]), {"i(vdd_pa)": np.array([-3e-3])})
    with pytest.raises(ValueError, match="bias_code"):
        post.stability(tmp_path / "stab_op.txt", tmp_path / "stab_sp.txt", "tt")


def test_driver_tank_centre_and_q(tmp_path, capsys):
    print("driver tank: gate 0.2 V, drain a tank of Q 2.8 at 2.45 GHz")
    freq = np.linspace(1e9, 5e9, 801)
    x = 2.8 * (freq / 2.45e9 - 2.45e9 / freq)
    gate = np.full(freq.shape, 0.2 + 0.1j)
    write_complex(tmp_path / "tank.txt", freq, {"tank_in": gate, "tank_out": gate * 3 / (1 + 1j * x)})
    post.driver_tank(tmp_path / "tank.txt")
    got = figures(capsys)
    assert got["tank_f0_ghz"] == pytest.approx(2.45, abs=0.005)
    assert got["tank_q"] == pytest.approx(2.8, rel=0.02)


def test_driver_tank_input_and_output_not_swapped(tmp_path, capsys):
    print("driver tank: a flat input with a tank at its output reads the tank, swapped it does not")
    freq = np.linspace(1e9, 5e9, 801)
    x = 2.8 * (freq / 2.45e9 - 2.45e9 / freq)
    gate = np.full(freq.shape, 0.2 + 0.1j)
    write_complex(tmp_path / "tank.txt", freq, {"tank_in": gate * 3 / (1 + 1j * x), "tank_out": gate})
    with pytest.raises(ValueError, match="3 dB"):
        post.driver_tank(tmp_path / "tank.txt")


def test_supply_impedance_peak(tmp_path, capsys):
    print("supply: 25 ohm peak at 1.1 GHz, 2 ohm at 2.45 GHz from a 1 A test current")
    freq = np.logspace(8, 10, 2001)
    x = 3.0 * (freq / 1.1e9 - 1.1e9 / freq)
    z = 25 / (1 + 1j * x)
    write_complex(tmp_path / "z.txt", freq, {"zvdd": z})
    post.supply_impedance("vdd", tmp_path / "z.txt", 2.45e9)
    got = figures(capsys)
    assert got["zvdd_peak_ohm"] == pytest.approx(25, rel=0.01)
    assert got["zvdd_peak_ghz"] == pytest.approx(1.1, rel=0.01)
    assert got["zvdd_f0_ohm"] == pytest.approx(float(abs(25 / (1 + 3j * (2.45 / 1.1 - 1.1 / 2.45)))), rel=0.01)
    print("supply: the same sweep read at an f0 of 0.4035 GHz")
    post.supply_impedance("vdd", tmp_path / "z.txt", 403.5e6)
    assert figures(capsys)["zvdd_f0_ohm"] == pytest.approx(
        float(abs(25 / (1 + 3j * (0.4035 / 1.1 - 1.1 / 0.4035)))), rel=0.01)


def test_supply_impedance_sweep_short_of_f0_fails(tmp_path):
    freq = np.logspace(8, 10, 11)
    write_complex(tmp_path / "z.txt", freq, {"zvdd": np.ones(freq.shape, complex)})
    with pytest.raises(ValueError, match="GHz"):
        post.supply_impedance("vdd", tmp_path / "z.txt", 50e6)


def test_supply_impedance_missing_node_fails(tmp_path):
    freq = np.logspace(8, 10, 11)
    write_complex(tmp_path / "z.txt", freq, {"zvdd": np.ones(freq.shape, complex)})
    with pytest.raises(KeyError):
        post.supply_impedance("vdd_pa", tmp_path / "z.txt", 2.45e9)


@pytest.mark.parametrize("reactance", [-11.0, 11.0])
def test_drain_load_real_and_imaginary_parts(tmp_path, capsys, reactance):
    print(f"drain load: 37 ohm with {reactance:+g} ohm at 2.45 GHz, sloping across the sweep")
    freq = np.linspace(2.4e9, 2.5e9, 11)
    z = 37.0 + 1j * reactance + (freq - F0) / 1e9 * (20 - 5j)
    write_complex(tmp_path / "z.txt", freq, {"zdrain": z})
    post.drain_load(tmp_path / "z.txt", F0)
    got = figures(capsys)
    assert got["zdrain_r_ohm"] == pytest.approx(37.0, abs=0.01)
    assert got["zdrain_x_ohm"] == pytest.approx(reactance, abs=0.01)


def test_drain_load_sweep_short_of_f0_fails(tmp_path):
    freq = np.linspace(2.0e9, 2.4e9, 11)
    write_complex(tmp_path / "z.txt", freq, {"zdrain": np.full(freq.shape, 37 + 0j)})
    with pytest.raises(ValueError):
        post.drain_load(tmp_path / "z.txt", F0)


def test_drain_load_at_another_f0(tmp_path, capsys):
    print("drain load: 37 - j11 ohm at 403.5 MHz on a sweep of 0.39 to 0.42 GHz")
    freq = np.linspace(0.39e9, 0.42e9, 11)
    z = 37.0 - 11j + (freq - 403.5e6) / 1e8 * (20 - 5j)
    write_complex(tmp_path / "z.txt", freq, {"zdrain": z})
    post.drain_load(tmp_path / "z.txt", 403.5e6)
    got = figures(capsys)
    assert got["zdrain_r_ohm"] == pytest.approx(37.0, abs=0.01)
    assert got["zdrain_x_ohm"] == pytest.approx(-11.0, abs=0.01)


def startup_wave(path, final, tau=20e-9, code=4, vdd_final=1.4e-3, vdd_tau=30e-9, drop=(),
                 ripple=0.0, ripple_span=(0.0, 1.0)):
    """Exponential settling after enable, with a 50 MHz ripple of the given share
    of the final value on vrep_pa and the vdd_pa current within ripple_span."""
    time = np.linspace(0, 450e-9, 9001)
    enabled = np.clip(time - post.ENABLE_TIME, 0, None)
    inside = (time >= ripple_span[0]) & (time < ripple_span[1])
    wobble = 1 + np.where(inside, ripple / 2 * np.sin(2 * np.pi * 50e6 * time), 0.0)
    vectors = {"i(vdd)": -vdd_final * (1 - np.exp(-enabled / vdd_tau)),
               "i(vdd_pa)": -final * (1 - np.exp(-enabled / tau)) * wobble,
               "m1_gate": 0.5 * (1 - np.exp(-enabled / tau)),
               "vrep_pa": 0.5 * (1 - np.exp(-enabled / tau)) * wobble,
               "bias_code": np.full_like(time, code)}
    write(path, "time", time, {name: value for name, value in vectors.items() if name not in drop})
    return path


def test_startup_settles(tmp_path, capsys, table):
    print("startup: 20 ns time constant on vdd_pa settles to 5% in 59.9 ns, 30 ns on vdd in 89.9 ns")
    post.startup(startup_wave(tmp_path / "startup_wave.txt", 3e-3), "tt")
    got = figures(capsys)
    assert got["settle_ns"] == pytest.approx(20 * np.log(20), abs=0.5)
    assert got["settle_vdd_ns"] == pytest.approx(30 * np.log(20), abs=0.5)
    assert got["iq_final_ma"] == pytest.approx(3.0, rel=1e-3)
    assert got["gate_error_mv"] == pytest.approx(-500 * np.exp(-10), abs=0.01)
    assert got["bias_code"] == 4


def test_startup_stuck_reads_run_length(tmp_path, capsys, table):
    print("startup: a cell stuck at 0.3 mA reads the run length")
    post.startup(startup_wave(tmp_path / "startup_wave.txt", 0.3e-3), "tt")
    assert figures(capsys)["settle_ns"] == post.SETTLE_RUN_NS


@pytest.mark.parametrize("vdd_tau, tau", [(10e-9, 40e-9), (40e-9, 10e-9)])
def test_startup_vdd_and_vdd_pa_apart(tmp_path, capsys, table, vdd_tau, tau):
    print(f"startup: vdd at {vdd_tau * 1e9:g} ns and vdd_pa at {tau * 1e9:g} ns time constants")
    post.startup(startup_wave(tmp_path / "startup_wave.txt", 3e-3, tau=tau, vdd_tau=vdd_tau), "tt")
    got = figures(capsys)
    assert got["settle_ns"] == pytest.approx(tau * 1e9 * np.log(20), abs=0.5)
    assert got["settle_vdd_ns"] == pytest.approx(vdd_tau * 1e9 * np.log(20), abs=0.5)


# The vdd floor is 0.1 mA at every code and corner: a bias cell stuck at
# zero leaves vdd with leakage alone.
@pytest.mark.parametrize("code, corner, vdd_final, stuck", [
    (4, "tt", 1e-6, True), (4, "tt", 0.09e-3, True), (4, "tt", 0.11e-3, False),
    (0, "ff_hot", 0.09e-3, True), (7, "ff_hot", 0.11e-3, False), (7, "tt", 1.4e-3, False),
])
def test_startup_vdd_floor(tmp_path, capsys, table, code, corner, vdd_final, stuck):
    print(f"startup: vdd settling to {vdd_final * 1e3:g} mA at code {code}, {corner} "
          f"{'reads the run length' if stuck else 'settles'}")
    post.startup(startup_wave(tmp_path / "startup_wave.txt", 3e-3, code=code, vdd_final=vdd_final), corner)
    got = figures(capsys)
    expected = post.SETTLE_RUN_NS if stuck else 30 * np.log(20)
    assert got["settle_vdd_ns"] == pytest.approx(expected, abs=0.5)
    assert got["settle_ns"] == pytest.approx(20 * np.log(20), abs=0.5)


def test_startup_vdd_floor_stated_once():
    print("startup: the vdd floor is 0.1 mA, beside the stage floor of a quarter of the design current")
    assert post.SETTLE_VDD_FLOOR == pytest.approx(0.1e-3)
    assert post.SETTLE_FLOOR == pytest.approx(0.25)


def test_startup_vdd_ringing_reads_late(tmp_path, capsys, table):
    print("startup: vdd current ringing 20% to the end reads past 390 ns")
    path = startup_wave(tmp_path / "startup_wave.txt", 3e-3)
    time, vectors = post.measure.read_wrdata(path)
    vectors["i(vdd)"] = vectors["i(vdd)"] * (1 + 0.2 * np.sin(2 * np.pi * time / 3e-9))
    write(path, "time", time, vectors)
    post.startup(path, "tt")
    assert figures(capsys)["settle_vdd_ns"] > 390


@pytest.mark.parametrize("column", ["i(vdd)", "i(vdd_pa)", "m1_gate", "vrep_pa"])
def test_startup_missing_column_fails(tmp_path, table, column):
    print(f"startup: a wave without {column} must fail")
    with pytest.raises(KeyError, match=column.replace("(", r"\(").replace(")", r"\)")):
        post.startup(startup_wave(tmp_path / "startup_wave.txt", 3e-3, drop=(column,)), "tt")


# The floor is 25% of the design current: 0.375 mA at code 0 and 1.03125 mA
# at code 7 at tt, 0.625 and 1.71875 mA at ff_hot.
@pytest.mark.parametrize("code, corner, final, stuck", [
    (0, "tt", 0.36e-3, True), (0, "tt", 0.39e-3, False),
    (7, "tt", 1.00e-3, True), (7, "tt", 1.06e-3, False),
    (0, "ff_hot", 0.60e-3, True), (0, "ff_hot", 0.65e-3, False),
    (7, "ff_hot", 1.69e-3, True), (7, "ff_hot", 1.75e-3, False),
])
def test_startup_floor_at_codes_0_and_7(tmp_path, capsys, table, code, corner, final, stuck):
    print(f"startup: code {code} at {corner} settling to {final * 1e3} mA "
          f"{'reads the run length' if stuck else 'settles'}")
    post.startup(startup_wave(tmp_path / "startup_wave.txt", final, code=code), corner)
    got = figures(capsys)
    assert got["bias_code"] == code
    expected = post.SETTLE_RUN_NS if stuck else 20 * np.log(20)
    assert got["settle_ns"] == pytest.approx(expected, abs=0.5)


def test_startup_settled_bias_has_no_ripple(tmp_path, capsys, table):
    print("startup: a bias that settles with a 20 ns time constant leaves no ripple in the last 100 ns")
    post.startup(startup_wave(tmp_path / "startup_wave.txt", 3e-3), "tt")
    got = figures(capsys)
    assert got["vrep_pa_ripple_mv"] == pytest.approx(0.5e3 * (np.exp(-15) - np.exp(-20)), abs=1e-4)
    assert got["iq_ripple_pct"] == pytest.approx(100 * (np.exp(-15) - np.exp(-20)), abs=1e-4)


@pytest.mark.parametrize("share", [0.01, 0.03])
def test_startup_ripple_of_cycling_bias(tmp_path, capsys, table, share):
    print(f"startup: a {100 * share:g}% ripple to the end reads {500 * share:g} mV on vrep_pa "
          f"and {100 * share:g}% of the stage current")
    post.startup(startup_wave(tmp_path / "startup_wave.txt", 3e-3, ripple=share), "tt")
    got = figures(capsys)
    assert got["vrep_pa_ripple_mv"] == pytest.approx(500 * share, rel=0.01)
    assert got["iq_ripple_pct"] == pytest.approx(100 * share, rel=0.01)


@pytest.mark.parametrize("span, counted", [
    ((0.0, 340e-9), False), ((0.0, 1.0), True), ((360e-9, 1.0), True), ((250e-9, 340e-9), False),
])
def test_startup_ripple_read_at_the_record_end(tmp_path, capsys, table, span, counted):
    print(f"startup: a 2% ripple from {span[0] * 1e9:g} to {min(span[1], 450e-9) * 1e9:g} ns "
          f"{'is' if counted else 'is not'} read")
    post.startup(startup_wave(tmp_path / "startup_wave.txt", 3e-3, ripple=0.02, ripple_span=span), "tt")
    got = figures(capsys)
    assert (got["iq_ripple_pct"] > 1.9) == counted
    assert (got["vrep_pa_ripple_mv"] > 9.5) == counted
    assert (got["iq_ripple_pct"] < 0.01) == (not counted)


def test_startup_ripple_window_is_the_last_100_ns():
    print("startup: the ripple window is the last 100 ns, 300 ns after enable in a 450 ns record")
    assert post.RIPPLE_WINDOW == pytest.approx(100e-9)


def test_startup_ripple_of_stuck_cell_is_finite(tmp_path, capsys, table):
    print("startup: a cell stuck at zero reads its ripple against the settle floor")
    post.startup(startup_wave(tmp_path / "startup_wave.txt", 0.0), "tt")
    got = figures(capsys)
    assert got["iq_ripple_pct"] == 0.0
    assert got["settle_ns"] == post.SETTLE_RUN_NS


def test_startup_unknown_corner_fails(tmp_path):
    print("startup: a corner outside the table must fail")
    with pytest.raises(ValueError, match="corner"):
        post.startup(startup_wave(tmp_path / "startup_wave.txt", 3e-3), "ss_warm")


# Bias code and corner of a run

def code_wave(path, column):
    time = np.linspace(0, 1e-9, len(column))
    write(path, "time", time, {"i(vdd_pa)": np.full_like(time, -3e-3), "bias_code": np.asarray(column, float)})
    return path


@pytest.mark.parametrize("code", [0, 3, 7])
def test_run_code_reads_the_recorded_code(tmp_path, code):
    print(f"run code: a wave that records code {code}")
    assert post.run_code(code_wave(tmp_path / "wave.txt", [code] * 5)) == code


@pytest.mark.parametrize("column", [[8] * 5, [-1] * 5, [4.5] * 5, [4, 4, 7, 4, 4], [7, 7, 7, 7, 0]])
def test_run_code_garbled_fails(tmp_path, column):
    print(f"run code: bias_code column {column} must fail")
    with pytest.raises(ValueError, match="bias_code"):
        post.run_code(code_wave(tmp_path / "wave.txt", column))


def test_run_code_missing_fails(tmp_path):
    print("run code: a wave without bias_code must fail")
    time = np.linspace(0, 1e-9, 5)
    write(tmp_path / "wave.txt", "time", time, {"i(vdd_pa)": np.full_like(time, -3e-3)})
    with pytest.raises(ValueError, match="bias_code"):
        post.run_code(tmp_path / "wave.txt")
    with pytest.raises(OSError):
        post.run_code(tmp_path / "absent.txt")


def test_run_code_unparsed_value_fails(tmp_path):
    print("run code: a bias_code field that is not a number must fail")
    path = code_wave(tmp_path / "wave.txt", [4] * 5)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].rsplit(" ", 1)[0] + " four"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        post.run_code(path)


def test_run_corner_from_the_environment(monkeypatch):
    print("run corner: read from SIGNOFF_CORNER, missing or empty fails")
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    assert post.run_corner() == "ff_hot"
    monkeypatch.setenv("SIGNOFF_CORNER", " ")
    with pytest.raises(ValueError, match="SIGNOFF_CORNER"):
        post.run_corner()
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(ValueError, match="SIGNOFF_CORNER"):
        post.run_corner()


# Quiescent current of the core alone

def core_wave(path, current, code=4, stop=350e-9):
    time = np.linspace(0, stop, int(round(stop / 0.5e-9)) + 1)
    settled = np.where(time > 100e-9, current, 0.0)
    write(path, "time", time, {"i(vdd_pa)": -settled, "bias_code": np.full_like(time, code)})
    return path


@pytest.mark.parametrize("code, corner, ratio", [
    (0, "tt", 1.6), (7, "tt", 2.4 / 4.125), (0, "ff_hot", 0.96), (7, "ff_hot", 2.4 / 6.875),
])
def test_core_quiescent_ratio_at_codes_0_and_7(tmp_path, capsys, table, code, corner, ratio):
    print(f"core_iq: 2.4 mA at code {code}, {corner} is {ratio:.4f} of its design current")
    post.core_quiescent(core_wave(tmp_path / "core_iq_wave.txt", 2.4e-3, code), corner)
    got = figures(capsys)
    assert got["bias_code"] == code
    assert got["iq_pa_ma"] == pytest.approx(2.4, rel=1e-9)
    assert got["iq_design_ratio"] == pytest.approx(ratio, rel=1e-6)


def test_core_quiescent_averages_the_last_50_ns(tmp_path, capsys, table):
    print("core_iq: 2 mA until 300 ns and 4 mA after reads 4 mA")
    path = core_wave(tmp_path / "core_iq_wave.txt", 2e-3)
    time, vectors = post.measure.read_wrdata(path)
    vectors["i(vdd_pa)"] = np.where(time < 300e-9, -2e-3, -4e-3)
    write(path, "time", time, vectors)
    post.core_quiescent(path, "tt")
    assert figures(capsys)["iq_pa_ma"] == pytest.approx(4.0, rel=0.01)


def test_core_quiescent_bad_runs_fail(tmp_path, table):
    print("core_iq: a short record, an unknown corner or a missing code must fail")
    with pytest.raises(ValueError):
        post.core_quiescent(core_wave(tmp_path / "short.txt", 3e-3, stop=320e-9), "tt")
    with pytest.raises(ValueError, match="corner"):
        post.core_quiescent(core_wave(tmp_path / "core_iq_wave.txt", 3e-3), "ss_warm")
    time = np.linspace(0, 350e-9, 701)
    write(tmp_path / "no_code.txt", "time", time, {"i(vdd_pa)": np.full_like(time, -3e-3)})
    with pytest.raises(ValueError, match="bias_code"):
        post.core_quiescent(tmp_path / "no_code.txt", "tt")


# The script as signoff runs it

def run_post(bench, folder, corner):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_CORNER"}
    env["SIGNOFF_DIR"] = str(folder)
    if corner is not None:
        env["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, str(POST), bench], env=env, capture_output=True, text=True)


def test_script_prints_ratio_at_a_known_corner(tmp_path):
    print("post script: core_iq at tt, code 4")
    core_wave(tmp_path / "core_iq_wave.txt", 1e-3 * stage_current.CODE4_MA["tt"])
    result = run_post("core_iq", tmp_path, "tt")
    assert result.returncode == 0, result.stderr
    assert "bias_code = 4" in result.stdout
    assert "iq_design_ratio = 1\n" in result.stdout


@pytest.mark.parametrize("corner", [None, "", "ss_warm"])
def test_script_without_a_known_corner_fails(tmp_path, corner):
    print(f"post script: core_iq and startup with SIGNOFF_CORNER {corner!r} must fail")
    core_wave(tmp_path / "core_iq_wave.txt", 3e-3)
    startup_wave(tmp_path / "startup_wave.txt", 3e-3)
    for bench in ("core_iq", "startup"):
        result = run_post(bench, tmp_path, corner)
        assert result.returncode != 0
        assert "settle_ns" not in result.stdout and "iq_design_ratio" not in result.stdout


def test_powerdown_average(tmp_path, capsys):
    print("power-down: 0.4 uA on vdd and 0.3 uA on vdd_pa after a 50 uA tail")
    time = np.linspace(0, 1020e-9, 2041)
    vdd = np.where(time < 600e-9, -50e-6, -0.4e-6)
    write(tmp_path / "pdown_wave.txt", "time", time,
          {"v(vdd)": np.full_like(time, 1.32), "v(vdd_pa)": np.full_like(time, 1.32),
           "i(vdd)": vdd, "i(vdd_pa)": np.full_like(time, -0.3e-6)})
    post.powerdown(tmp_path / "pdown_wave.txt")
    assert figures(capsys)["idd_ua"] == pytest.approx(0.7, rel=1e-6)


def band_wave(path, freq, column=None, out_amplitude=0.9, pa_current=10e-3, periods=60, drive_periods=60):
    # non-uniform grid over 10 ns of bias and whole periods of drive at freq
    rng = np.random.default_rng(11)
    steps = rng.uniform(0.5e-12, 3e-12, 40000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    stop = post.RF_START + periods / freq
    time = np.append(time[time < stop], stop)
    omega = 2 * np.pi * freq
    drive = np.where(time >= post.RF_START, 1.0, 0.0)
    source = 0.2825 * np.sin(omega * time) * drive
    write(path, "time", time, {
        "v(src)": source,
        "v(pad_in)": source / 2,
        "v(pad_out)": drive * out_amplitude * np.cos(omega * time + 0.4),
        "v(vdd)": np.full_like(time, 1.2),
        "v(vdd_pa)": np.full_like(time, 1.2),
        "i(vdd)": np.full_like(time, -1e-3),
        "i(vdd_pa)": np.full_like(time, -pa_current),
        "freq_hz": np.full_like(time, freq if column is None else column),
        "drive_periods": np.full_like(time, drive_periods),
        "window_periods": np.full_like(time, 40),
    })
    return path


def test_band_drive_known_answer(tmp_path, capsys):
    print("band: 0.9 V peak into 50 ohm at 2.400 GHz, 10 mA from 1.2 V")
    post.band_drive(band_wave(tmp_path / "band_wave.txt", 2.4e9))
    got = figures(capsys)
    pout = 0.9 ** 2 / 100
    assert got["freq_ghz"] == pytest.approx(2.4, rel=1e-9)
    assert got["pout_dbm"] == pytest.approx(10 * np.log10(pout / 1e-3), abs=0.01)
    assert got["gain_db"] == pytest.approx(10 * np.log10(pout / 1e-3) + 7, abs=0.01)
    assert got["pin_dbm"] == pytest.approx(-7.0, abs=0.01)
    assert got["mismatch_db"] == pytest.approx(0.0, abs=0.01)
    assert got["de_pct"] == pytest.approx(100 * pout / 12e-3, rel=1e-3)
    assert got["pdc_total_mw"] == pytest.approx(13.2, rel=1e-3)
    assert got["pae_pct"] == pytest.approx(100 * (pout - 0.2e-3) / 13.2e-3, rel=2e-3)


def test_band_drive_upper_edge_and_double_current(tmp_path, capsys):
    print("band: 0.45 V peak at 2.4835 GHz, 20 mA from 1.2 V")
    post.band_drive(band_wave(tmp_path / "band_wave.txt", 2.4835e9, out_amplitude=0.45, pa_current=20e-3))
    got = figures(capsys)
    pout = 0.45 ** 2 / 100
    assert got["freq_ghz"] == pytest.approx(2.4835, rel=1e-9)
    assert got["pout_dbm"] == pytest.approx(10 * np.log10(pout / 1e-3), abs=0.01)
    assert got["de_pct"] == pytest.approx(100 * pout / 24e-3, rel=1e-3)


def test_band_drive_wrong_frequency_column_fails(tmp_path):
    for freq, column in ((2.4e9, 2.45e9), (2.45e9, 2.4e9)):
        print(f"band: a {freq / 1e9} GHz wave labelled {column / 1e9} GHz must fail")
        with pytest.raises(ValueError, match="source|periods"):
            post.band_drive(band_wave(tmp_path / "band_wave.txt", freq, column=column))


def test_band_drive_garbled_frequency_column_fails(tmp_path):
    print("band: a frequency column that changes must fail")
    path = band_wave(tmp_path / "band_wave.txt", 2.4e9)
    time, vectors = post.measure.read_wrdata(path)
    vectors["freq_hz"][len(time) // 2:] = 2.45e9
    write(path, "time", time, vectors)
    with pytest.raises(ValueError, match="freq_hz"):
        post.band_drive(path)


def test_band_drive_missing_frequency_column_fails(tmp_path):
    print("band: a wave without freq_hz must fail")
    path = band_wave(tmp_path / "band_wave.txt", 2.4e9)
    time, vectors = post.measure.read_wrdata(path)
    del vectors["freq_hz"]
    write(path, "time", time, vectors)
    with pytest.raises(KeyError):
        post.band_drive(path)


def test_band_drive_short_record_fails(tmp_path):
    print("band: 30 periods of a record of 60 must fail")
    with pytest.raises(ValueError, match="periods"):
        post.band_drive(band_wave(tmp_path / "band_wave.txt", 2.4e9, periods=30))


def test_band_drive_missing_wave_fails(tmp_path):
    with pytest.raises(OSError):
        post.band_drive(tmp_path / "absent.txt")


def test_script_without_a_recorded_code_fails(tmp_path):
    print("post script: a pa wave without bias_code must fail, with it the code is printed")
    wave = drive_wave(tmp_path / "pa_wave.txt")
    result = run_post("pa", tmp_path, "tt")
    assert result.returncode != 0
    assert "bias_code" in result.stderr and "pout_dbm" not in result.stdout
    time, vectors = post.measure.read_wrdata(wave)
    vectors["bias_code"] = np.full_like(time, 7.0)
    write(wave, "time", time, vectors)
    result = run_post("pa", tmp_path, "tt")
    assert result.returncode == 0, result.stderr
    assert "bias_code = 7" in result.stdout and "pout_dbm" in result.stdout
