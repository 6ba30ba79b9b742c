"""Ruggedness bench figures from synthetic waveforms with known answers"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post  # noqa: E402
import rugged  # noqa: E402

F0 = 2.45e9
OMEGA = 2 * np.pi * F0
TERMINALS = [name for terminals in post.DEVICES.values() for name in terminals]


def write(path, vectors, time):
    names = list(vectors)
    table = np.column_stack([time] + [vectors[name] for name in names])
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def load_wave(path, impedance, current=0.02, current_deg=30.0, periods=60, stress=None, drop=(),
              drive_periods=60, f0=F0, window_periods=40):
    # non-uniform grid over 10 ns of bias and the given periods of drive,
    # ending exactly at the stop time, with about 160 steps a period
    rng = np.random.default_rng(11)
    stop = post.RF_START + periods / f0
    mean_step = 1 / (160 * f0)
    steps = rng.uniform(0.25 * mean_step, 1.75 * mean_step, int(1.2 * stop / mean_step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop], stop)
    drive = np.where(time >= post.RF_START, 1.0, 0.0)
    phasor = current * np.exp(1j * np.radians(current_deg))
    voltage = impedance * phasor
    omega = 2 * np.pi * f0
    vectors = {
        "v(src)": 0.2825 * np.sin(omega * time) * drive,
        "v(pad_out)": drive * np.abs(voltage) * np.cos(omega * time + np.angle(voltage)),
        "i(vload)": drive * np.abs(phasor) * np.cos(omega * time + np.angle(phasor)),
    }
    for name in TERMINALS:
        vectors[name] = np.zeros_like(time)
    for terminals, trace in (stress or {}).items():
        for name in terminals:
            vectors[name] = trace(time)
    vectors["bias_code"] = np.full_like(time, 7)
    vectors["f0"] = np.full_like(time, f0)
    vectors["drive_periods"] = np.full_like(time, drive_periods)
    vectors["window_periods"] = np.full_like(time, window_periods)
    for name in drop:
        del vectors[name]
    return write(path, vectors, time)


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# Reflection and power from phasors

@pytest.mark.parametrize("impedance, magnitude, degrees", [
    (50.0, 0.0, None),
    (150.0, 0.5, 0.0),
    (50 / 3, 0.5, 180.0),
    (30 + 40j, 0.5, 90.0),
    (30 - 40j, 0.5, -90.0),
])
def test_reflection_of_known_loads(impedance, magnitude, degrees):
    print(f"reflection: {impedance} ohm")
    current = 0.01 * np.exp(0.7j)
    gamma = rugged.reflection(impedance * current, current)
    assert abs(gamma) == pytest.approx(magnitude, abs=1e-12)
    if degrees is not None:
        assert np.degrees(np.angle(gamma)) == pytest.approx(degrees, abs=1e-9)


def test_delivered_power_is_half_square_current_times_resistance():
    print("power: 20 mA peak into 150 ohm and into 30 + j40 ohm")
    current = 0.02 * np.exp(-1.1j)
    assert rugged.delivered_power(150 * current, current) == pytest.approx(0.5 * 0.02 ** 2 * 150)
    assert rugged.delivered_power((30 + 40j) * current, current) == pytest.approx(0.5 * 0.02 ** 2 * 30)
    assert rugged.delivered_power((30 - 40j) * current, current) == pytest.approx(0.5 * 0.02 ** 2 * 30)


def test_available_power_of_rated_source():
    print("available power: 0.2825 V peak behind 50 ohm is -7 dBm")
    assert post.measure.dbm(rugged.available_power(0.2825)) == pytest.approx(-7.0, abs=0.005)
    assert post.measure.dbm(rugged.available_power(0.2825 * np.sqrt(2))) == pytest.approx(-4.0, abs=0.02)


def test_no_current_fails():
    print("reflection and power: zero current must fail")
    with pytest.raises(ValueError):
        rugged.reflection(1.0, 0)
    with pytest.raises(ValueError):
        rugged.delivered_power(1.0, 0)


# Whole bench from a waveform file

def test_mismatched_drive_known_answer(tmp_path, capsys):
    print("rugged: 30 + j40 ohm load, 20 mA peak")
    rugged.mismatched_drive(load_wave(tmp_path / "rugged_wave.txt", 30 + 40j))
    got = figures(capsys)
    assert got["gamma_mag"] == pytest.approx(0.5, abs=1e-3)
    assert got["gamma_deg"] == pytest.approx(90.0, abs=0.1)
    assert got["pload_dbm"] == pytest.approx(10 * np.log10(0.5 * 0.02 ** 2 * 30 / 1e-3), abs=0.01)
    assert got["drive_dbm"] == pytest.approx(-7.0, abs=0.01)


def test_settings_of_the_run_are_printed(tmp_path, capsys):
    print("rugged: code 7, 2450 MHz, 60 periods read over the last 40")
    rugged.mismatched_drive(load_wave(tmp_path / "rugged_wave.txt", 50.0))
    got = figures(capsys)
    assert (got["bias_code"], got["f0_mhz"], got["drive_periods"], got["window_periods"]) == (7, 2450, 60, 40)


def test_variant_frequency_known_answer(tmp_path, capsys):
    print("rugged at 403.5 MHz: 30 + j40 ohm load, 20 mA peak, 30 periods read over the last 10")
    wave = load_wave(tmp_path / "rugged_wave.txt", 30 + 40j, periods=30, drive_periods=30, f0=403.5e6,
                     window_periods=10)
    rugged.mismatched_drive(wave)
    got = figures(capsys)
    assert got["f0_mhz"] == pytest.approx(403.5)
    assert (got["drive_periods"], got["window_periods"]) == (30, 10)
    assert got["gamma_mag"] == pytest.approx(0.5, abs=1e-3)
    assert got["gamma_deg"] == pytest.approx(90.0, abs=0.1)
    assert got["pload_dbm"] == pytest.approx(10 * np.log10(0.5 * 0.02 ** 2 * 30 / 1e-3), abs=0.01)
    assert got["drive_dbm"] == pytest.approx(-7.0, abs=0.01)


def test_capacitive_load_reads_270_degrees(tmp_path, capsys):
    print("rugged: 30 - j40 ohm load")
    rugged.mismatched_drive(load_wave(tmp_path / "rugged_wave.txt", 30 - 40j, current_deg=-60))
    got = figures(capsys)
    assert got["gamma_mag"] == pytest.approx(0.5, abs=1e-3)
    assert got["gamma_deg"] == pytest.approx(270.0, abs=0.1)


def test_stress_terminals(tmp_path, capsys):
    print("rugged: M2 drain at 2.6 V peak over a 0.9 V source, M1 gate at 1.1 V")
    stress = {
        ("m2_drain",): lambda t: 1.32 + 1.28 * np.cos(OMEGA * t),
        ("m1_drain", "m2_source"): lambda t: np.full_like(t, 0.9),
        ("m1_gate",): lambda t: 0.5 + 0.6 * np.cos(OMEGA * t),
    }
    rugged.mismatched_drive(load_wave(tmp_path / "rugged_wave.txt", 50.0, stress=stress))
    got = figures(capsys)
    assert got["m2_vds_peak"] == pytest.approx(1.7, abs=2e-3)
    assert got["m2_vgd_peak"] == pytest.approx(2.6, abs=2e-3)
    assert got["m1_vds_peak"] == pytest.approx(0.9, abs=1e-9)
    assert got["m1_vgs_peak"] == pytest.approx(1.1, abs=2e-3)
    assert got["m1_vgd_peak"] == pytest.approx(1.0, abs=2e-3)
    assert got["m3_vds_peak"] == pytest.approx(0.0, abs=1e-9)


def test_reversed_current_fails(tmp_path):
    print("rugged: a current sensed the wrong way round must fail")
    path = load_wave(tmp_path / "rugged_wave.txt", 50.0, current_deg=210)
    time, vectors = post.measure.read_wrdata(path)
    vectors["v(pad_out)"] = -vectors["v(pad_out)"]
    write(path, vectors, time)
    with pytest.raises(ValueError, match="no power"):
        rugged.mismatched_drive(path)


def test_missing_current_fails(tmp_path):
    print("rugged: no i(vload) must fail")
    with pytest.raises(KeyError):
        rugged.mismatched_drive(load_wave(tmp_path / "rugged_wave.txt", 50.0, drop=["i(vload)"]))


def test_missing_stress_node_fails(tmp_path):
    print("rugged: no M2 drain must fail")
    with pytest.raises(KeyError):
        rugged.mismatched_drive(load_wave(tmp_path / "rugged_wave.txt", 50.0, drop=["m2_drain"]))


def test_short_record_fails(tmp_path):
    print("rugged: a record of 30 periods where the deck asked for 60 must fail")
    with pytest.raises(ValueError, match="periods"):
        rugged.mismatched_drive(load_wave(tmp_path / "rugged_wave.txt", 50.0, periods=30))


@pytest.mark.parametrize("column", ["f0", "drive_periods", "window_periods", "bias_code"])
def test_missing_run_setting_fails(tmp_path, column):
    print(f"rugged: no {column} must fail")
    with pytest.raises(ValueError, match=column):
        rugged.mismatched_drive(load_wave(tmp_path / "rugged_wave.txt", 50.0, drop=[column]))


def test_shorter_record_of_its_own_length_reads_the_load(tmp_path, capsys):
    print("rugged: 50 periods with a window of 40 read the 30 + j40 ohm load")
    rugged.mismatched_drive(load_wave(tmp_path / "rugged_wave.txt", 30 + 40j, periods=50, drive_periods=50))
    got = figures(capsys)
    assert got["gamma_mag"] == pytest.approx(0.5, abs=1e-3)
    assert got["gamma_deg"] == pytest.approx(90.0, abs=0.1)


def test_garbled_file_fails(tmp_path):
    print("rugged: a field that is not a number must fail")
    path = load_wave(tmp_path / "rugged_wave.txt", 50.0)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        rugged.mismatched_drive(path)


def test_missing_file_fails(tmp_path):
    print("rugged: no waveform file must fail")
    with pytest.raises(FileNotFoundError):
        rugged.mismatched_drive(tmp_path / "rugged_wave.txt")
