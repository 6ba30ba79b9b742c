"""Tests of the PA waveform measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

F0 = 2.45e9
PERIOD = 1 / F0


def uneven_grid(stop, mean_step, seed):
    """Time grid from 0 to at most stop with random steps of 0.2 to 1.8 times mean_step."""
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.2, 1.8, int(1.2 * stop / mean_step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def tone(time, amplitude, harmonic, degrees):
    return amplitude * np.cos(2 * np.pi * harmonic * F0 * time + np.radians(degrees))


def write_wrdata(path, names, rows):
    """Write a table laid out as ngspice wrdata writes it."""
    lines = ["".join(f" {name:<17}" for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# Harmonics

def test_harmonics_of_known_waveform():
    time = uneven_grid(20.37 * PERIOD, 1e-12, seed=1)
    values = (0.3 + tone(time, 1.0, 1, 20) + tone(time, 0.1, 2, -45)
              + tone(time, 0.03, 3, 100))

    # Disturb the start of the record to show that only the last periods count.
    values = values + np.where(time < time[-1] - 12 * PERIOD, 0.5, 0.0)

    phasors = measure.harmonics(time, values, F0, 10, 3)
    assert phasors.shape == (4,)
    assert phasors[0].real == pytest.approx(0.3, abs=1e-4)
    for k, amplitude, degrees in [(1, 1.0, 20), (2, 0.1, -45), (3, 0.03, 100)]:
        assert abs(phasors[k]) == pytest.approx(amplitude, rel=1e-3)
        assert np.degrees(np.angle(phasors[k])) == pytest.approx(degrees, abs=0.1)

    # check power into 50 ohm and h2
    carrier = measure.load_power(phasors[1], 50)
    assert measure.dbm(carrier) == pytest.approx(10.0, abs=0.01)
    second = measure.load_power(phasors[2], 50)
    assert measure.dbc(second, carrier) == pytest.approx(-20.0, abs=0.01)


def test_harmonics_exact_on_coarse_piecewise_linear_grid():
    # Sample a triangle wave at its corners plus one uneven point on each slope.
    # Its linear reading is then the exact triangle, whose series is known.
    fractions = np.array([0.0, 0.13, 0.5, 0.71])
    time = np.concatenate([(p + fractions) * PERIOD for p in range(6)] + [[6 * PERIOD]])
    phase = (time / PERIOD) % 1
    values = 1 - 4 * np.minimum(phase, 1 - phase)

    phasors = measure.harmonics(time, values, F0, 4, 3)
    expected = [0, 8 / np.pi ** 2, 0, 8 / (9 * np.pi ** 2)]
    assert np.allclose(phasors, expected, rtol=0, atol=1e-9)


def test_doubled_sine_reads_six_db_more():
    time = uneven_grid(12.6 * PERIOD, 1e-12, seed=2)
    small = measure.harmonics(time, 0.5 * np.sin(2 * np.pi * F0 * time), F0, 10, 1)
    large = measure.harmonics(time, 1.0 * np.sin(2 * np.pi * F0 * time), F0, 10, 1)
    gain = measure.dbm(measure.load_power(large[1], 50)) - measure.dbm(measure.load_power(small[1], 50))
    assert gain == pytest.approx(6.02, abs=0.01)


def test_cosine_leads_sine_by_90_degrees():
    time = uneven_grid(12.6 * PERIOD, 1e-12, seed=3)
    sine = measure.harmonics(time, np.sin(2 * np.pi * F0 * time), F0, 10, 1)[1]
    cosine = measure.harmonics(time, np.cos(2 * np.pi * F0 * time), F0, 10, 1)[1]
    assert np.degrees(np.angle(cosine / sine)) == pytest.approx(90.0, abs=0.05)
    assert np.degrees(np.angle(sine)) == pytest.approx(-90.0, abs=0.05)


def test_harmonics_rejects_short_record():
    time = uneven_grid(4.5 * PERIOD, 1e-12, seed=4)
    with pytest.raises(ValueError):
        measure.harmonics(time, np.sin(2 * np.pi * F0 * time), F0, 5, 3)


# Averages and supply power

def test_average_of_ramp_on_uneven_grid():
    # Crowd the samples near the start, where a plain mean of samples would be pulled low.
    time = np.concatenate((np.linspace(0, 0.2, 200), np.linspace(0.2, 1, 9)[1:]))
    assert measure.average(time, 3 * time + 1, 0.37, 0.81) == pytest.approx(3 * 0.59 + 1, abs=1e-12)


def test_average_of_offset_sine():
    time = uneven_grid(8.3 * PERIOD, 1e-12, seed=5)
    values = 1.5 + tone(time, 1.0, 1, 30)
    start = time[-1] - 5 * PERIOD
    assert measure.average(time, values, start, time[-1]) == pytest.approx(1.5, abs=1e-5)


@pytest.mark.parametrize("start, stop", [(-1.0, 0.5), (0.2, 1.5), (0.6, 0.4)])
def test_average_rejects_window_outside_record(start, stop):
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.average(time, time, start, stop)


def test_supply_power():
    time = uneven_grid(8.3 * PERIOD, 1e-12, seed=6)
    start, stop = time[-1] - 5 * PERIOD, time[-1]
    current = 10e-3 + tone(time, 4e-3, 1, 0)
    assert measure.dc_power(time, 1.2, current, start, stop) == pytest.approx(12e-3, rel=1e-5)

    # Ripple in phase on both traces leaves the product of averages at 12 mW.
    voltage = 1.2 + tone(time, 0.05, 1, 0)
    assert measure.dc_power(time, voltage, current, start, stop) == pytest.approx(12e-3, rel=1e-5)


# Stress peaks

def test_peak_abs_over_window():
    time = np.linspace(0, 10e-9, 101)
    values = np.where(time < 5e-9, -1.7, 0.9)
    assert measure.peak_abs(time, values) == pytest.approx(1.7)
    assert measure.peak_abs(time, values, start=6e-9) == pytest.approx(0.9)


def test_peak_to_peak_of_offset_sine():
    time = np.linspace(0, 100e-9, 2001)
    values = 0.5 + 2e-3 * np.sin(2 * np.pi * 50e6 * time)
    assert measure.peak_to_peak(time, values, 0, 100e-9) == pytest.approx(4e-3, rel=1e-3)


def test_peak_to_peak_over_window_only():
    time = np.linspace(0, 10e-9, 101)
    values = np.where(time < 5e-9, -1.7, 0.9) + np.where(time > 8e-9, 0.1, 0.0)
    assert measure.peak_to_peak(time, values, 6e-9, 10e-9) == pytest.approx(0.1)
    assert measure.peak_to_peak(time, values, 0, 7e-9) == pytest.approx(2.6)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (6e-9, 11e-9), (5e-9, 4e-9)])
def test_peak_to_peak_rejects_bad_window(start, stop):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.peak_to_peak(time, np.zeros_like(time), start, stop)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_peak_in_either_order(order):
    time = np.linspace(0, 1e-9, 11)
    traces = {"vds1": 1.2 * np.sin(np.linspace(0, 3, 11)),
              "vgd2": -1.45 * np.ones(11),
              "vgs1": 0.8 * np.ones(11)}
    traces = dict(list(traces.items())[::order])
    name, peak = measure.worst_peak(time, traces)
    assert name == "vgd2"
    assert peak == pytest.approx(1.45)


# Start-up settling

TAU = 10e-9
ENABLE = 50e-9
DESIGN = 12e-3
RUN_NS = 400.0


def settle(time, current, enable=ENABLE):
    return measure.settle_time(time, current, enable, 0.05, 0.25 * DESIGN, RUN_NS)


@pytest.fixture
def settle_grid():
    return uneven_grid(RUN_NS * 1e-9, 0.5e-9, seed=7)


def rise(time, final):
    return np.where(time >= ENABLE, final * (1 - np.exp(-(time - ENABLE) / TAU)), 0.0)


def test_settle_exponential_approach(settle_grid):
    current = rise(settle_grid, DESIGN)
    assert settle(settle_grid, current) == pytest.approx(TAU * math.log(20) * 1e9, abs=0.05)

    # ngspice reports supply current as negative
    assert settle(settle_grid, -current) == pytest.approx(TAU * math.log(20) * 1e9, abs=0.05)


def test_settle_overshoot_from_above(settle_grid):
    current = np.where(settle_grid >= ENABLE,
                       DESIGN * (1 + 0.5 * np.exp(-(settle_grid - ENABLE) / TAU)), 0.0)
    assert settle(settle_grid, current) == pytest.approx(TAU * math.log(10) * 1e9, abs=0.05)


def test_settle_cell_that_never_starts(settle_grid):
    assert settle(settle_grid, np.full(settle_grid.shape, 1e-9)) == RUN_NS
    assert settle(settle_grid, rise(settle_grid, 0.2 * DESIGN)) == RUN_NS

    # A cell that starts to 30 % of design is above the floor and is timed.
    assert settle(settle_grid, rise(settle_grid, 0.3 * DESIGN)) == pytest.approx(
        TAU * math.log(20) * 1e9, abs=0.05)


def test_settle_follows_enable_time(settle_grid):
    current = rise(settle_grid, DESIGN)
    assert settle(settle_grid, current, enable=40e-9) == pytest.approx(
        TAU * math.log(20) * 1e9 + 10, abs=0.05)


def test_settle_trace_that_keeps_ringing(settle_grid):
    ringing = rise(settle_grid, DESIGN) * (1 + 0.2 * np.sin(2 * np.pi * settle_grid / 3e-9))
    assert settle(settle_grid, ringing) > (settle_grid[-1] - ENABLE - 3e-9) * 1e9


@pytest.mark.parametrize("enable", [-1e-9, 401e-9])
def test_settle_rejects_enable_outside_record(settle_grid, enable):
    with pytest.raises(ValueError):
        settle(settle_grid, rise(settle_grid, DESIGN), enable=enable)


# Stability

def test_mu_matched_attenuator():
    assert measure.mu(0, 0.5, 0.5, 0) == pytest.approx(4.0)


def test_mu_unilateral_device():
    # With S12 = 0, mu reduces to 1 / |S22|, whatever S11 is.
    s11 = 0.6 * np.exp(1j * np.radians(-140))
    s22 = 0.8 * np.exp(1j * np.radians(-35))
    assert measure.mu(s11, 0, 3.0, s22) == pytest.approx(1 / 0.8)
    assert measure.mu(s11, 0, 3.0, 1.25 * s22 / 0.8) == pytest.approx(0.8)


def test_mu_unstable_active_device():
    # Matched ports with loop gain S12 S21 = 2.
    assert measure.mu(0, 0.5, 4.0, 0) == pytest.approx(0.5)


@pytest.mark.parametrize("s11, s12, s21, s22", [
    (0.7 * np.exp(-2.1j), 0.08 * np.exp(0.5j), 5.0 * np.exp(1.7j), 0.5 * np.exp(-0.7j)),
    (0.9 * np.exp(-0.6j), 0.15 * np.exp(1.2j), 4.0 * np.exp(2.4j), 0.6 * np.exp(-0.3j)),
])
def test_mu_is_reciprocal_of_worst_output_reflection(s11, s12, s21, s22):
    # Sweep passive sources on the unit circle and find the largest |Gamma_out|.
    source = np.exp(1j * np.linspace(0, 2 * np.pi, 200001))
    gamma_out = s22 + s12 * s21 * source / (1 - s11 * source)
    assert measure.mu(s11, s12, s21, s22) == pytest.approx(1 / np.max(np.abs(gamma_out)), rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_mu_min_picks_least_in_band(order):
    freq = np.array([0.05e9, 0.1e9, 2.45e9, 6e9, 10e9, 12e9])[::order]
    s22 = np.array([0.99, 0.5, 0.8, 0.25, 0.4, 0.95])[::order]
    zeros = np.zeros(freq.shape)
    least, where = measure.mu_min(freq, zeros, zeros, 3.0 + zeros, s22, 0.1e9, 10e9)
    assert least == pytest.approx(1.25)
    assert where == 2.45e9


def test_mu_min_rejects_empty_band():
    freq = np.array([1e9, 2e9])
    zeros = np.zeros(2)
    with pytest.raises(ValueError):
        measure.mu_min(freq, zeros, zeros, zeros + 2, zeros + 0.5, 3e9, 4e9)


# Reading wrdata files

def test_read_wrdata_transient(tmp_path):
    time = np.array([0.0, 1e-13, 3e-13, 7e-13])
    rows = np.column_stack((time, 2 * time, -time * 1e3))
    path = write_wrdata(tmp_path / "tran.txt", ["time", "v(rfout)", "i(vdd_pa)"], rows)

    scale, vectors = measure.read_wrdata(path, ["v(rfout)", "i(vdd_pa)"])
    assert np.array_equal(scale, time)
    assert set(vectors) == {"v(rfout)", "i(vdd_pa)"}
    assert vectors["v(rfout)"].dtype == float
    assert np.allclose(vectors["i(vdd_pa)"], -time * 1e3)


def test_read_wrdata_complex_pairs(tmp_path):
    freq = np.array([1e8, 2.45e9, 1e10])
    s21 = np.array([1 - 2j, 3 + 0.5j, -0.25 - 0.75j])
    s11 = np.array([0.1 + 0.2j, -0.3 + 0.1j, 0.05 - 0.4j])
    rows = np.column_stack((freq, s21.real, s21.imag, s11.real, s11.imag))
    path = write_wrdata(tmp_path / "sp.txt", ["frequency", "s_2_1", "s_2_1", "s_1_1", "s_1_1"], rows)

    scale, vectors = measure.read_wrdata(path, "s_2_1")
    assert np.array_equal(scale, freq)
    assert np.allclose(vectors["s_2_1"], s21)
    assert np.allclose(vectors["s_1_1"], s11)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt")


GOOD = " time v(a) v(b)\n 0.0 1.0 2.0\n 1.0e-12 1.5 2.5\n 2.0e-12 1.7 2.7\n"


@pytest.mark.parametrize("text", [
    "",
    " time v(a) v(b)\n",
    GOOD.replace(" 1.0e-12 1.5 2.5", " 1.0e-12 1.5"),
    GOOD.replace("1.5", "1.5x"),
    GOOD.replace(" time v(a) v(b)", " time v(a) v(b) v(c)"),
    GOOD.replace("1.7", "nan"),
    GOOD.replace("2.0e-12", "1.0e-12"),
    GOOD.replace(" time v(a) v(b)\n", ""),
    " time v(a) v(a) v(a)\n 0.0 1.0 2.0 3.0\n 1.0e-12 1.5 2.5 3.5\n",
], ids=["empty", "header only", "truncated row", "non-numeric", "header mismatch", "nan",
        "scale not increasing", "no header", "name three times"])
def test_read_wrdata_rejects_bad_file(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_name(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    scale, vectors = measure.read_wrdata(path)
    assert list(vectors) == ["v(a)", "v(b)"]
    with pytest.raises(KeyError):
        measure.read_wrdata(path, ["v(a)", "v(rfout)"])


# Tank resonance and supply impedance

def parallel_rlc(freq, centre, q, resistance=400.0):
    """Impedance of a parallel RLC with the given centre and loaded Q."""
    x = q * (freq / centre - centre / freq)
    return resistance / (1 + 1j * x)


def test_resonance_of_known_tank():
    print("parallel RLC at 2.45 GHz, Q = 3, on an uneven grid")
    rng = np.random.default_rng(3)
    freq = np.sort(rng.uniform(1e9, 5e9, 3000))
    centre, q = measure.resonance(freq, parallel_rlc(freq, 2.45e9, 3.0))
    assert centre == pytest.approx(2.45e9, rel=2e-3)
    assert q == pytest.approx(3.0, rel=0.01)


def test_resonance_tells_sharp_from_damped_tank():
    print("Q = 6 and Q = 1.5 differ by a factor of 4, gain does not enter")
    freq = np.linspace(0.5e9, 8e9, 4001)
    _, sharp = measure.resonance(freq, 0.1 * parallel_rlc(freq, 2.0e9, 6.0))
    _, damped = measure.resonance(freq, 10 * parallel_rlc(freq, 2.0e9, 1.5))
    assert sharp == pytest.approx(6.0, rel=0.01)
    assert damped == pytest.approx(1.5, rel=0.01)


def test_resonance_fails_when_peak_is_at_sweep_edge():
    print("a response still rising at the end of the sweep must fail")
    freq = np.linspace(1e9, 2e9, 201)
    with pytest.raises(ValueError, match="3 dB"):
        measure.resonance(freq, parallel_rlc(freq, 2.45e9, 3.0))


def test_resonance_rejects_garbled_sweep():
    print("frequency out of order and mismatched lengths must fail")
    freq = np.linspace(1e9, 5e9, 101)
    with pytest.raises(ValueError, match="increase"):
        measure.resonance(freq[::-1], parallel_rlc(freq, 2.45e9, 3.0))
    with pytest.raises(ValueError):
        measure.resonance(freq, parallel_rlc(freq, 2.45e9, 3.0)[:-1])


def test_peak_finds_largest_in_either_order():
    print("peak of two resonances, the larger first and then last")
    freq = np.linspace(0.1e9, 10e9, 5001)
    low = parallel_rlc(freq, 0.9e9, 4.0, resistance=30.0)
    high = parallel_rlc(freq, 3.0e9, 4.0, resistance=20.0)
    ohms, where = measure.peak(freq, low + high)
    assert ohms == pytest.approx(30.0, rel=0.03)
    assert where == pytest.approx(0.9e9, rel=0.01)
    ohms, where = measure.peak(freq, 0.5 * low + 2 * high)
    assert ohms == pytest.approx(40.0, rel=0.03)
    assert where == pytest.approx(3.0e9, rel=0.01)


def test_peak_rejects_empty_sweep():
    print("an empty sweep must fail")
    with pytest.raises(ValueError):
        measure.peak(np.array([]), np.array([]))
