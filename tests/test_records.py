"""Tests of the O-QPSK and MICS records through a stand-in amplifier"""

import json
import shutil
import sys
import time
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import mics  # noqa: E402
import oqpsk  # noqa: E402
import records  # noqa: E402
import spectrum  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "records"
RATED_POWER = 10 ** (-7 / 10) * 1e-3
RATED_AMPLITUDE = np.sqrt(RATED_POWER)
SAMPLE_RATE = 2e6 * records.SAMPLES_PER_CHIP
MICS_RATE = mics.CHIP_RATE * records.SAMPLES_PER_CHIP
FIGURES = ("acpr_lower_dbc", "acpr_upper_dbc", "acpr_dbc", "mask_margin_db")
MICS_FIGURES = ("out_of_channel_dbc", "margin_db")


class StandIn:
    """Cubic AM-AM and AM-PM in the input power against rated drive, with an optional added tone."""

    def __init__(self, gain=10.0, cubic=0.0, am_pm=0.0, tone_hz=0.0, tone_db=None, nan=False,
                 fit_top=2 * RATED_AMPLITUDE, shape=None, rate=SAMPLE_RATE):
        self.gain = gain
        self.cubic = cubic
        self.am_pm = am_pm
        self.tone_hz = tone_hz
        self.tone_db = tone_db
        self.nan = nan
        self.fit_range = (0.01 * RATED_AMPLITUDE, fit_top)
        self.shape = shape
        self.rate = rate
        self.input_powers = []

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text())["stand_in"])

    def amplify(self, a):
        self.input_powers.append(np.mean(np.abs(a) ** 2))
        power = np.abs(a) ** 2 / RATED_POWER
        b = self.gain * a * (1 - self.cubic * power) * np.exp(1j * self.am_pm * power)
        if self.tone_db is not None:
            level = self.gain * RATED_AMPLITUDE * 10 ** (self.tone_db / 20)
            b = b + level * np.exp(2j * np.pi * self.tone_hz * np.arange(a.size) / self.rate)
        if self.nan:
            b[a.size // 2] = np.nan
        if self.shape:
            b = b[:self.shape]
        return b


def input_spectrum(band_limited):
    envelope, rate = oqpsk.record(records.SHORT_SYMBOLS, 3, records.SAMPLES_PER_CHIP, band_limited)
    return envelope, spectrum.psd(envelope, rate)


# Short records

def test_keys_and_drive():
    print("the CI figures are nine floats, and the model sees -7 dBm of mean available power")
    model = StandIn()
    start = time.process_time()
    figures = records.short_record_figures(model, 3)
    seconds = time.process_time() - start
    print(f"  {seconds:.2f} s of CPU with a stand-in model")
    expected = set(FIGURES) | {"bl_" + name for name in FIGURES} | {"bl_above_fit_pct"}
    assert set(figures) == expected
    assert all(type(value) is float for value in figures.values())
    assert model.input_powers == pytest.approx([RATED_POWER, RATED_POWER], rel=1e-9)
    assert seconds < 5


@pytest.mark.parametrize("prefix, band_limited", [("", False), ("bl_", True)])
def test_linear_model_keeps_input_figures(prefix, band_limited):
    name = "band-limited" if band_limited else "constant-envelope"
    print(f"a linear model leaves the {name} record's figures")
    figures = records.short_record_figures(StandIn(gain=7.0), 3)
    _, (freq, density) = input_spectrum(band_limited)
    lower, upper = spectrum.acpr(freq, density)
    assert figures[prefix + "acpr_lower_dbc"] == pytest.approx(lower, abs=1e-6)
    assert figures[prefix + "acpr_upper_dbc"] == pytest.approx(upper, abs=1e-6)
    assert figures[prefix + "mask_margin_db"] == pytest.approx(spectrum.mask_margin(freq, density), abs=1e-6)


def test_compression_moves_band_limited_record_only():
    print("AM-AM and AM-PM leave the constant envelope alone and spread the band-limited record")
    linear = records.short_record_figures(StandIn(), 3)
    bent = records.short_record_figures(StandIn(cubic=0.15, am_pm=0.4), 3)
    for name in FIGURES:
        print(f"  {name}: {linear[name]:.2f} and {bent[name]:.2f}; bl_ {linear['bl_' + name]:.2f} and "
              f"{bent['bl_' + name]:.2f}")
        assert bent[name] == pytest.approx(linear[name], abs=1e-6)
    assert bent["bl_mask_margin_db"] < linear["bl_mask_margin_db"] - 10


@pytest.mark.parametrize("offset, hit, miss", [(5e6, "acpr_upper_dbc", "acpr_lower_dbc"),
                                               (-5e6, "acpr_lower_dbc", "acpr_upper_dbc")])
def test_tone_lands_in_its_channel(offset, hit, miss):
    print(f"a tone 20 dB below the carrier at {offset / 1e6:+.0f} MHz moves {hit} by a known amount, "
          f"and not {miss}")
    figures = records.short_record_figures(StandIn(tone_hz=offset, tone_db=-20.0), 3)
    for prefix, band_limited in (("", False), ("bl_", True)):
        _, (freq, density) = input_spectrum(band_limited)
        carrier = spectrum.band_power(freq, density, -1e6, 1e6)
        centre = np.sign(offset) * 5e6
        adjacent = spectrum.band_power(freq, density, centre - 1e6, centre + 1e6)
        expected = 10 * np.log10((adjacent + 0.01) / carrier)
        print(f"  {prefix}{hit}: {figures[prefix + hit]:.3f} dBc, {expected:.3f} expected")
        assert figures[prefix + hit] == pytest.approx(expected, abs=0.01)
        assert figures[prefix + miss] < -35
        assert figures[prefix + "acpr_dbc"] == figures[prefix + hit]


@pytest.mark.parametrize("top_db", [-3.0, 1.0, 3.0])
def test_share_above_fit(top_db):
    print(f"the share of band-limited input above a fit top {top_db:+} dB from rated drive")
    top = RATED_AMPLITUDE * 10 ** (top_db / 20)
    figures = records.short_record_figures(StandIn(fit_top=top), 3)
    envelope, _ = input_spectrum(True)
    expected = 100 * np.mean(np.abs(envelope) > 10 ** (top_db / 20))
    print(f"  {figures['bl_above_fit_pct']:.3f}% ({expected:.3f}% expected)")
    assert figures["bl_above_fit_pct"] == pytest.approx(expected, abs=1e-9)
    if top_db < 0:
        assert figures["bl_above_fit_pct"] > 50
    if top_db == 1.0:
        assert 0 < figures["bl_above_fit_pct"] < 20
    if top_db == 3.0:
        assert figures["bl_above_fit_pct"] == 0


@pytest.mark.parametrize("model, reason", [
    (StandIn(nan=True), "a NaN in the output"),
    (StandIn(shape=100), "an output of the wrong length"),
    (StandIn(fit_top=np.nan), "a NaN fit range"),
    (StandIn(fit_top=0.0), "a falling fit range"),
])
def test_bad_model_fails(model, reason):
    print(f"a model with {reason} must fail")
    with pytest.raises(ValueError):
        records.short_record_figures(model, 3)


# Long-record script

@pytest.fixture
def stand_in_module(monkeypatch):
    module = types.ModuleType("pa_model")
    module.PaModel = StandIn
    monkeypatch.setitem(sys.modules, "pa_model", module)


def verdicts(text, corner, column=7):
    """Verdict cells of a corner's rows in a results table, column cells after the corner."""
    lines = text.splitlines()
    records = ("     - constant envelope", "     - band-limited")
    return [lines[index + column].split("- ")[-1] for index, line in enumerate(lines)
            if line == f"   * - {corner}" and lines[index + 1] in records]


def run_case(case, tmp_path, *more):
    folders = []
    for name in (case, *more):
        folders.append(tmp_path / name)
        shutil.copytree(CASES / name, folders[-1])
    page = tmp_path / "records.rst"
    code = records.main([*map(str, folders), str(page), "--symbols", "20", "--chips", "6400"])
    return code, folders[0], page


def test_script_writes_page_and_spectra(stand_in_module, tmp_path):
    print("two corners give a page that names its runs and netlist, and a spectrum file each")
    code, runs, page = run_case("good", tmp_path)
    assert code == 0
    text = page.read_text()
    assert "model/records.py" in text
    for corner in ("tt", "ss_hot"):
        assert f"``{runs / corner}``" in text
        rows = [line for line in text.splitlines() if line == f"   * - {corner}"]
        assert len(rows) == 3
        table = np.genfromtxt(runs / f"spectrum_{corner}.csv", delimiter=",", names=True)
        assert table.dtype.names == ("freq_hz", "input_db", "output_db")
        assert table.size == spectrum.segment_length(SAMPLE_RATE)
        assert table["input_db"].max() == 0 and table["output_db"].max() == 0
        assert verdicts(text, corner) == ["pass", "pass"]
    assert "build/extracted/pa_core_merged.spice" in text


def test_script_writes_miss(stand_in_module, tmp_path):
    print("a corner whose output breaks the mask is written down as a miss")
    code, _, page = run_case("miss", tmp_path)
    assert code == 0
    found = verdicts(page.read_text(), "ff_cold")
    print(f"  verdicts {found}")
    assert found == ["miss", "miss"]


@pytest.mark.parametrize("case", ["empty", "garbled", "no_netlist", "duplicate", "nan", "no_carrier",
                                  "odd_carrier", "two_carriers"])
def test_script_fails(stand_in_module, tmp_path, case):
    print(f"the script must exit non-zero on the {case} case and write no page")
    if case == "empty":
        (tmp_path / "runs").mkdir()
        page = tmp_path / "records.rst"
        code = records.main([str(tmp_path / "runs"), str(page), "--symbols", "20"])
    else:
        code, _, page = run_case(case, tmp_path)
    assert code != 0
    assert not page.exists()


def test_script_fails_on_a_bad_second_folder(stand_in_module, tmp_path):
    print("a good 2.45 GHz folder and a MICS folder without a carrier: exit non-zero, no page")
    code, _, page = run_case("good", tmp_path, "no_carrier")
    assert code != 0
    assert not page.exists()


# MICS records

def test_record_for_the_carrier():
    print("2.4 to 2.4835 GHz takes O-QPSK, 402 to 405 MHz the MICS record, anything else fails")
    for f0 in (2.4e9, 2.45e9, 2.4835e9):
        assert records.record_for(f0) is records.OQPSK
    for f0 in (402e6, 403.5e6, 405e6):
        assert records.record_for(f0) is records.MICS
    for f0 in (401.9e6, 405.1e6, 2.39e9, 2.5e9, 915e6, np.nan, "403.5 MHz", None):
        with pytest.raises(ValueError):
            records.record_for(f0)


def mics_input(band_limited):
    envelope, rate = mics.record(records.SHORT_CHIPS, 3, records.SAMPLES_PER_CHIP, band_limited)
    return envelope, spectrum.psd(envelope, rate, mics.RBW)


def test_mics_keys_and_drive():
    print("the MICS CI figures are five floats, and the model sees -7 dBm of mean available power")
    model = StandIn(rate=MICS_RATE)
    start = time.process_time()
    figures = records.short_record_figures(model, 3, records.MICS)
    seconds = time.process_time() - start
    print(f"  {seconds:.2f} s of CPU with a stand-in model: {figures}")
    expected = set(MICS_FIGURES) | {"bl_" + name for name in MICS_FIGURES} | {"bl_above_fit_pct"}
    assert set(figures) == expected
    assert all(type(value) is float for value in figures.values())
    assert model.input_powers == pytest.approx([RATED_POWER, RATED_POWER], rel=1e-9)
    assert seconds < 5


@pytest.mark.parametrize("prefix, band_limited", [("", False), ("bl_", True)])
def test_linear_model_keeps_mics_input_figures(prefix, band_limited):
    name = "band-limited" if band_limited else "constant-envelope"
    print(f"a linear model leaves the {name} MICS record's figures")
    figures = records.short_record_figures(StandIn(gain=7.0, rate=MICS_RATE), 3, records.MICS)
    _, (freq, density) = mics_input(band_limited)
    expected = mics.channel_figures(freq, density)
    print(f"  {figures[prefix + 'out_of_channel_dbc']:.2f} dBc, margin {figures[prefix + 'margin_db']:.2f} dB")
    for name in MICS_FIGURES:
        assert figures[prefix + name] == pytest.approx(expected[name], abs=1e-6)


def test_compression_spreads_the_band_limited_mics_record_only():
    print("AM-AM and AM-PM leave the constant envelope alone and spread the band-limited MICS record")
    linear = records.short_record_figures(StandIn(rate=MICS_RATE), 3, records.MICS)
    bent = records.short_record_figures(StandIn(cubic=0.15, am_pm=0.4, rate=MICS_RATE), 3, records.MICS)
    for name in MICS_FIGURES:
        print(f"  {name}: {linear[name]:.2f} and {bent[name]:.2f}; bl_ {linear['bl_' + name]:.2f} and "
              f"{bent['bl_' + name]:.2f}")
        assert bent[name] == pytest.approx(linear[name], abs=1e-6)
    assert bent["bl_margin_db"] < linear["bl_margin_db"] - 10
    assert bent["bl_out_of_channel_dbc"] > linear["bl_out_of_channel_dbc"] + 10


@pytest.mark.parametrize("offset", [250e3, -250e3])
def test_mics_tone_outside_the_channel(offset):
    print(f"a tone 10 dB under the record at {offset / 1e3:+.0f} kHz adds a known out-of-channel power")
    figures = records.short_record_figures(StandIn(tone_hz=offset, tone_db=-10.0, rate=MICS_RATE), 3, records.MICS)
    for prefix, band_limited in (("", False), ("bl_", True)):
        _, (freq, density) = mics_input(band_limited)
        width = freq[1] - freq[0]
        total = spectrum.band_power(freq, density, freq[0] - width / 2, freq[-1] + width / 2)
        outside = total * 10 ** (spectrum.out_of_channel(freq, density, 150e3) / 10)
        expected = 10 * np.log10((outside + 0.1) / (total + 0.1))
        print(f"  {prefix}out_of_channel_dbc: {figures[prefix + 'out_of_channel_dbc']:.3f} dBc, "
              f"{expected:.3f} expected")
        assert figures[prefix + "out_of_channel_dbc"] == pytest.approx(expected, abs=0.01)


def test_mics_script_writes_its_section(stand_in_module, tmp_path):
    print("two MICS corners give a section that names its runs, netlist and carrier, and a spectrum file each")
    code, runs, page = run_case("mics_good", tmp_path)
    assert code == 0
    text = page.read_text()
    assert "MICS at 403.5 MHz" in text and "6400 random chips (seed 1)" in text
    assert "IEEE 802.15.4" not in text
    for corner in ("tt", "ss_hot"):
        assert f"``{runs / corner}``" in text
        assert len([line for line in text.splitlines() if line == f"   * - {corner}"]) == 3
        table = np.genfromtxt(runs / f"spectrum_{corner}.csv", delimiter=",", names=True)
        assert table.size == spectrum.segment_length(MICS_RATE, mics.RBW)
        assert verdicts(text, corner, 5) == ["pass", "pass"]
    assert "``schematic``" in text


def test_mics_script_writes_miss(stand_in_module, tmp_path):
    print("a MICS corner with a tone 10 dB under the record at 200 kHz is written down as a miss")
    code, _, page = run_case("mics_miss", tmp_path)
    assert code == 0
    found = verdicts(page.read_text(), "ff_cold", 5)
    print(f"  verdicts {found}")
    assert found == ["miss", "miss"]


def test_script_writes_both_macros(stand_in_module, tmp_path):
    print("a 2.45 GHz folder and a MICS folder give one page with a section each, in that order")
    code, _, page = run_case("good", tmp_path, "mics_good")
    assert code == 0
    text = page.read_text()
    single = tmp_path / "single"
    single.mkdir()
    _, _, alone = run_case("good", single)
    oqpsk_part = alone.read_text().split("\nIEEE 802.15.4 O-QPSK", 1)[1]
    assert text.index("IEEE 802.15.4 O-QPSK at 2.45 GHz") < text.index("MICS at 403.5 MHz")
    assert oqpsk_part.replace(str(single), str(tmp_path)) in text
    first, second = text.split("\nMICS at")
    assert verdicts(first, "tt") == ["pass", "pass"]
    assert verdicts(second, "tt", 5) == ["pass", "pass"]
