"""Amplifier model against curves with known answers"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import pa_model  # noqa: E402
from pa_model import AmAm, AmPm, PaModel, Supply  # noqa: E402

LEVELS = np.array([-25.0, -20.0, -16.0, -13.0, -11.0, -9.0, -8.0, -5.5, -4.0])


def known_model(expansion=2.5, phi_bump=9.0, phi_step=-15.0):
    return PaModel(AmAm(gain=9.5, expansion=expansion, a_expand=0.01, b_sat=0.1, knee=1.3),
                   AmPm(phi_bump, 0.004, phi_step, 0.01),
                   Supply(2.5e-3, 0.12, 0.9),
                   (float(pa_model.dbm_to_amplitude(LEVELS[0])), float(pa_model.dbm_to_amplitude(LEVELS[-1]))))


def sweep_of(model, levels=LEVELS):
    a = pa_model.dbm_to_amplitude(levels)
    b = model.am_am(a)
    return levels, pa_model.amplitude_to_dbm(b), model.am_pm(a) - 40.0, model.supply(b)


def test_amplitude_units():
    print("-7 dBm available is 0.447 mW^0.5; 0 dBm is 1 mW")
    assert pa_model.dbm_to_amplitude(-7.0) ** 2 == pytest.approx(10 ** -0.7 * 1e-3)
    assert pa_model.amplitude_to_dbm(np.sqrt(1e-3)) == pytest.approx(0.0)


def test_rapp_p1db_known_answer():
    # without expansion the Rapp curve is 1 dB down where x^(2p) = 10^(p/10) - 1
    model = known_model(expansion=1.0)
    x = (10 ** (model.am_am.knee / 10) - 1) ** (1 / (2 * model.am_am.knee))
    expected = pa_model.amplitude_to_dbm(x * model.am_am.b_sat / model.am_am.gain)
    print(f"P1dB of a plain Rapp curve: expect {expected:.3f} dBm")
    assert model.p1db_dbm(step_db=0.001) == pytest.approx(expected, abs=0.01)


def test_expansion_raises_gain_before_compression():
    model = known_model(expansion=2.5)
    gain = model.pout_dbm(LEVELS) - LEVELS
    print(f"gain against level: {np.round(gain, 2)}")
    assert gain.max() > gain[0] + 1.0
    assert gain[-1] < gain.max() - 2.0


def test_compression_point_below_the_peak_of_a_rising_curve():
    # peak 17 dB at -10 dBm; 16 dB a quarter of the way from -5 to 0 dBm
    level = [-25.0, -15.0, -10.0, -5.0, 0.0]
    gain = [15.0, 16.0, 17.0, 16.5, 14.5]
    point = pa_model.compression_point(level, gain, small_signal_db=15.0)
    print(f"1 dB below the 17 dB peak at {point} dBm, expect -3.75")
    assert point == pytest.approx(-3.75, abs=1e-9)


def test_compression_point_below_a_higher_small_signal_gain():
    # 18 dB of small signal over a falling curve: 17 dB a quarter of the way from -25 to -15 dBm
    point = pa_model.compression_point([-25.0, -15.0, -10.0], [17.2, 16.4, 15.0], small_signal_db=18.0)
    print(f"1 dB below small signal at {point} dBm, expect -22.5")
    assert point == pytest.approx(-22.5, abs=1e-9)


def test_compression_point_that_never_falls_1db_is_none():
    assert pa_model.compression_point([-20.0, -10.0, 0.0], [15.0, 17.0, 16.1]) is None


@pytest.mark.parametrize("damage", ["one point", "shape", "nan", "falling levels", "already below"])
def test_compression_point_refuses_a_broken_curve(damage):
    level, gain, small = [-20.0, -10.0, 0.0], [15.0, 17.0, 15.0], -np.inf
    if damage == "one point":
        level, gain = level[:1], gain[:1]
    elif damage == "shape":
        gain = gain[:2]
    elif damage == "nan":
        gain = [15.0, np.nan, 15.0]
    elif damage == "falling levels":
        level = level[::-1]
    else:
        small = 17.0
        gain = [15.5, 15.0, 14.0]
    print(f"broken gain curve: {damage}")
    with pytest.raises(ValueError):
        pa_model.compression_point(level, gain, small)


def test_p1db_below_the_peak_of_an_expanding_model():
    # find the peak and the 1 dB point of the model's own formula by root finding
    model = known_model(expansion=2.5)
    gain = np.vectorize(lambda a: 20 * np.log10(model.am_am(a) / a))
    low, high = np.log(model.fit_range)
    top = minimize_scalar(lambda x: -gain(np.exp(x)), bounds=(low, high), method="bounded",
                          options={"xatol": 1e-10})
    peak_db = float(gain(np.exp(top.x)))
    crossing = brentq(lambda x: gain(np.exp(x)) - (peak_db - 1), top.x, high, xtol=1e-12)
    expected = float(pa_model.amplitude_to_dbm(np.exp(crossing)))
    small_signal = 20 * np.log10(model.am_am.gain)
    print(f"peak {peak_db:.3f} dB against {small_signal:.3f} dB of small signal; "
          f"1 dB below the peak at {expected:.3f} dBm")
    assert peak_db > small_signal + 1.0
    assert model.gain_peak_db() == pytest.approx(peak_db, abs=1e-3)
    assert model.p1db_dbm() == pytest.approx(expected, abs=0.01)


def test_p1db_of_an_expansion_complete_below_the_fit():
    # a Rapp curve of gain G k over the whole fit range, read against its first level
    model = known_model(expansion=2.5)
    model.am_am.a_expand = 1e-7
    peak, knee, b_sat = model.am_am.gain * model.am_am.expansion, model.am_am.knee, model.am_am.b_sat
    x0 = peak * model.fit_range[0] / b_sat
    x1 = ((1 + x0 ** (2 * knee)) * 10 ** (knee / 10) - 1) ** (1 / (2 * knee))
    expected = float(pa_model.amplitude_to_dbm(x1 * b_sat / peak))
    print(f"1 dB below the gain at the fit's first level: expect {expected:.3f} dBm")
    assert model.p1db_dbm(step_db=0.001) == pytest.approx(expected, abs=0.005)


def test_p1db_beyond_the_sweep_fails():
    model = known_model()
    model.am_am.b_sat = 10.0
    with pytest.raises(pa_model.NoCompression):
        model.p1db_dbm()


def test_amplify_rotates_by_am_pm_with_its_sign():
    for phi in (12.0, -12.0):
        model = known_model(phi_bump=phi, phi_step=0.0)
        a = pa_model.dbm_to_amplitude(-7.0) * np.exp(1j * np.radians(30.0))
        b = model.amplify(np.array([a]))[0]
        expected = 30.0 + float(model.am_pm(abs(a)))
        print(f"phi_bump {phi}: output at {np.degrees(np.angle(b)):.3f}, expect {expected:.3f} degrees")
        assert np.degrees(np.angle(b)) == pytest.approx(expected, abs=1e-9)
        assert abs(b) == pytest.approx(float(model.am_am(abs(a))))


def test_am_pm_bump_and_step_known_values():
    # the bump is phi_bump at a_bump, the step half of phi_step at a_step
    am_pm = AmPm(12.0, 0.01, -5.0, 0.02)
    found = am_pm(np.array([0.0, 0.01, 0.02, -0.02]))
    expected = [0.0, 12.0 - 5.0 * 0.25 / 1.25, 12.0 * 16 / 25 - 2.5, 12.0 * 16 / 25 - 2.5]
    print(f"AM-PM at 0, a_bump, a_step and -a_step: {np.round(found, 4)}, expect {np.round(expected, 4)}")
    assert found == pytest.approx(expected, abs=1e-12)


def test_drain_efficiency_is_output_over_supply():
    model = known_model()
    b = model.am_am(pa_model.dbm_to_amplitude(-7.0))
    assert model.drain_efficiency(-7.0) == pytest.approx(b ** 2 / (2.5e-3 + 0.12 * b + 0.9 * b ** 2))


def test_fit_recovers_a_known_model_at_a_level_left_out():
    truth = known_model()
    model = pa_model.fit(*sweep_of(truth))
    for level in (-7.0, -14.5):
        error = float(model.pout_dbm(level) - truth.pout_dbm(level))
        print(f"fit against truth at {level} dBm: {error:+.4f} dB")
        assert abs(error) < 0.02
    a = pa_model.dbm_to_amplitude(np.array([-25.0, -7.0]))
    shape = np.diff(model.am_pm(a))[0]
    assert shape == pytest.approx(np.diff(truth.am_pm(a))[0], abs=0.1)
    assert model.drain_efficiency(-7.0) == pytest.approx(truth.drain_efficiency(-7.0), rel=1e-3)
    assert model.fit["gain_rms_db"] < 0.01


def test_fit_of_two_cancelling_steps_is_a_bounded_bump():
    # two steps of 1500 degrees a percent apart make a bump of about 7 degrees
    truth = known_model()
    levels, pout, _, supply = sweep_of(truth)
    a = pa_model.dbm_to_amplitude(levels)
    u, v = (a / 0.0100) ** 2, (a / 0.0101) ** 2
    phase = 1500.0 * u / (1 + u) - 1500.0 * v / (1 + v)
    model = pa_model.fit(levels, pout, phase, supply)
    fitted = model.am_pm(a) - model.am_pm(a[0])
    error = np.abs(fitted - (phase - phase[0])).max()
    print(f"bump of {np.ptp(phase):.2f} degrees: fitted {model.am_pm}, worst error {error:.4f} degrees")
    assert error < 0.05
    assert abs(model.am_pm.phi_bump) <= pa_model.PHASE_LIMIT_DEG
    assert abs(model.am_pm.phi_step) <= pa_model.PHASE_LIMIT_DEG
    for centre in (model.am_pm.a_bump, model.am_pm.a_step):
        assert a[0] / pa_model.PHASE_CENTRE_SPAN * 0.999 <= centre <= a[-1] * pa_model.PHASE_CENTRE_SPAN * 1.001


def test_fit_caps_an_expansion_that_goes_on_above_the_sweep():
    # a gain that rises as a^2 through the sweep: only the onset of the expansion shows
    truth = known_model()
    truth.am_am.expansion, truth.am_am.a_expand = 1e4, 3.0
    model = pa_model.fit(*sweep_of(truth))
    worst = max(abs(float(model.pout_dbm(level) - truth.pout_dbm(level))) for level in (-22.0, -14.5, -7.0))
    print(f"truth expands by 80 dB around +40 dBm; fitted {model.am_am}, worst error {worst:.4f} dB")
    assert model.am_am.expansion <= pa_model.EXPANSION_LIMIT
    assert worst < 0.02
    assert model.fit["gain_rms_db"] < 0.01


def test_fit_ignores_the_order_of_levels():
    levels, pout, phase, supply = sweep_of(known_model())
    order = np.arange(levels.size)[::-1]
    forward = pa_model.fit(levels, pout, phase, supply)
    backward = pa_model.fit(levels[order], pout[order], phase[order], supply[order])
    assert float(backward.pout_dbm(-7.0)) == pytest.approx(float(forward.pout_dbm(-7.0)), abs=1e-6)
    assert backward.fit_range == pytest.approx(forward.fit_range)


@pytest.mark.parametrize("damage", ["short", "nan", "shape"])
def test_fit_refuses_a_broken_sweep(damage):
    levels, pout, phase, supply = sweep_of(known_model())
    if damage == "short":
        levels, pout, phase, supply = levels[:4], pout[:4], phase[:4], supply[:4]
    elif damage == "nan":
        pout = pout.copy()
        pout[3] = np.nan
    else:
        supply = supply[:-1]
    print(f"broken sweep: {damage}")
    with pytest.raises(ValueError):
        pa_model.fit(levels, pout, phase, supply)


def test_save_and_load_round_trip(tmp_path):
    model = known_model()
    model.save(tmp_path / "model.json", corner="tt", netlist="extracted")
    loaded = PaModel.load(tmp_path / "model.json")
    assert float(loaded.pout_dbm(-7.0)) == pytest.approx(float(model.pout_dbm(-7.0)))
    assert json.loads((tmp_path / "model.json").read_text())["corner"] == "tt"


@pytest.mark.parametrize("text", ["{not json", '{"am_am": {}}', "[]"])
def test_load_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        PaModel.load(path)


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        PaModel.load(tmp_path / "none.json")


def test_load_refuses_a_non_finite_parameter(tmp_path):
    known_model().save(tmp_path / "model.json")
    data = json.loads((tmp_path / "model.json").read_text())
    data["am_am"]["gain"] = float("nan")
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        PaModel.load(tmp_path / "model.json")
