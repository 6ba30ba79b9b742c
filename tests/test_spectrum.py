"""Tests of the spectrum, ACPR and mask measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import spectrum  # noqa: E402

RATE = 32e6
LENGTH = 2 ** 16

# Bin width of the 100 kHz Welch grid at RATE
BIN = RATE / spectrum.segment_length(RATE)


def tones(*pairs, rate=RATE, length=LENGTH):
    """Sum of complex tones, each given as (frequency, power)."""
    time = np.arange(length) / rate
    return sum(np.sqrt(power) * np.exp(2j * np.pi * freq * time) for freq, power in pairs)


def db(value):
    return 10 * np.log10(value)


# Density

def test_segment_for_rbw():
    print("a 100 kHz RBW at 32 MHz takes a Hann segment of 480 samples, 1.5 bins of noise bandwidth")
    assert spectrum.segment_length(32e6, 100e3) == 480
    assert spectrum.segment_length(16e6, 100e3) == 240


def test_white_noise_density():
    print("complex white noise of power 2 has a flat density of 2/fs, which integrates to 2")
    rng = np.random.default_rng(4)
    noise = rng.normal(size=LENGTH * 4) + 1j * rng.normal(size=LENGTH * 4)
    freq, density = spectrum.psd(noise, RATE)
    spread = np.std(density) / np.mean(density)
    print(f"  mean density {np.mean(density) * RATE:.3f} / fs, spread {spread:.3f}")
    assert np.mean(density) == pytest.approx(2 / RATE, rel=0.02)
    whole = (freq[0] - BIN / 2, freq[-1] + BIN / 2)
    assert whole == pytest.approx((-RATE / 2 - BIN / 2, RATE / 2 - BIN / 2))
    assert spectrum.band_power(freq, density, *whole) == pytest.approx(2.0, rel=0.02)
    assert freq[0] == pytest.approx(-RATE / 2)
    assert np.all(np.diff(freq) > 0)


def test_tone_peak_is_power_over_rbw():
    print("a tone on a bin has a peak density of its power over the 100 kHz RBW, at its own frequency")
    freq, density = spectrum.psd(tones((12 * BIN, 0.5)), RATE)
    peak = np.argmax(density)
    assert freq[peak] == pytest.approx(12 * BIN)
    assert density[peak] * 100e3 == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("offset", [1.3e6, -1.3e6])
def test_band_power_of_tone(offset):
    print(f"a tone of 0.5 W at {offset / 1e6:+.1f} MHz is all in its own band and none in the mirror band")
    freq, density = spectrum.psd(tones((offset, 0.5)), RATE)
    own = sorted((offset - 0.5e6, offset + 0.5e6))
    mirror = sorted((-offset - 0.5e6, -offset + 0.5e6))
    assert spectrum.band_power(freq, density, *own) == pytest.approx(0.5, rel=1e-4)
    assert spectrum.band_power(freq, density, *mirror) < 0.5e-8


def test_band_power_counts_part_bins():
    print("a flat density over a band that cuts bins gives density times width")
    freq = np.arange(-50, 51) * 1e3
    density = np.full(freq.size, 2e-3)
    assert spectrum.band_power(freq, density, -12.3e3, 20.6e3) == pytest.approx(2e-3 * 32.9e3, rel=1e-9)


# ACPR

@pytest.mark.parametrize("sign, name", [(1, "upper"), (-1, "lower")])
def test_acpr_of_tone(sign, name):
    print(f"a tone at -30 dBc at {sign * 5.4:+.1f} MHz lands in the {name} band only")
    freq, density = spectrum.psd(tones((0.2e6, 2.0), (sign * 5.4e6, 2e-3)), RATE)
    lower, upper = spectrum.acpr(freq, density)
    print(f"  lower {lower:.3f} dBc, upper {upper:.3f} dBc")
    hit, miss = (upper, lower) if sign > 0 else (lower, upper)
    assert hit == pytest.approx(-30.0, abs=0.01)
    assert miss < -80


def test_acpr_band_edges():
    print("tones at 3.8 and -6.27 MHz, three bins wide, lie outside the 4 to 6 MHz bands")
    freq, density = spectrum.psd(tones((0.0, 1.0), (57 * BIN, 1.0), (-94 * BIN, 1.0)), RATE)
    lower, upper = spectrum.acpr(freq, density)
    print(f"  lower {lower:.1f} dBc, upper {upper:.1f} dBc")
    assert lower < -100 and upper < -100


def test_acpr_carrier_band():
    print("a tone at 0.87 MHz is carrier power; at 1.13 MHz it is not")
    inside = spectrum.acpr(*spectrum.psd(tones((0.0, 1.0), (13 * BIN, 1.0), (5e6, 0.02)), RATE))
    outside = spectrum.acpr(*spectrum.psd(tones((0.0, 1.0), (17 * BIN, 1.0), (5e6, 0.02)), RATE))
    print(f"  upper {inside[1]:.2f} and {outside[1]:.2f} dBc")
    assert inside[1] == pytest.approx(db(0.01), abs=0.01)
    assert outside[1] == pytest.approx(db(0.02), abs=0.01)


@pytest.mark.parametrize("lower, upper, expected", [(-30.0, -42.0, -30.0), (-42.0, -30.0, -30.0)])
def test_worst(lower, upper, expected):
    print(f"worst of {lower} and {upper} is {expected}")
    assert spectrum.worst(lower, upper) == expected


# Mask

@pytest.mark.parametrize("offset", [4e6, -4e6])
@pytest.mark.parametrize("level, margin", [(-25.0, 5.0), (-15.0, -5.0)])
def test_mask_margin(offset, level, margin):
    print(f"a spur at {level} dB and {offset / 1e6:+.0f} MHz leaves a margin of {margin} dB")
    assert abs(offset) / BIN == pytest.approx(round(abs(offset) / BIN))
    freq, density = spectrum.psd(tones((0.0, 1.0), (offset, 10 ** (level / 10))), RATE)
    assert spectrum.mask_margin(freq, density) == pytest.approx(margin, abs=1e-3)


def test_mask_ignores_inner_spur():
    print("a spur at -3 dB and 3.0 MHz is inside 3.5 MHz; one at -30 dB and -3.6 MHz sets the margin")
    freq, density = spectrum.psd(tones((0.0, 1.0), (45 * BIN, 0.5), (-54 * BIN, 1e-3)), RATE)
    margin = spectrum.mask_margin(freq, density)
    print(f"  margin {margin:.3f} dB")
    assert (45 * BIN, 54 * BIN) == pytest.approx((3.0e6, 3.6e6))
    assert margin == pytest.approx(10.0, abs=1e-3)


# Bad inputs

@pytest.mark.parametrize("envelope, reason", [
    (np.array([]), "an empty record"),
    (np.concatenate([np.ones(2000), [np.nan]]), "a record with a NaN"),
    (np.concatenate([np.ones(2000), [np.inf]]), "a record with an infinite sample"),
    (np.ones((2, 2000)), "a 2-D record"),
    (np.ones(479), "a record shorter than one segment"),
])
def test_psd_rejects(envelope, reason):
    print(f"{reason} must fail")
    with pytest.raises(ValueError):
        spectrum.psd(envelope, RATE)


@pytest.mark.parametrize("rate, rbw", [(0.0, 100e3), (RATE, -1.0), (np.nan, 100e3), (RATE, RATE)])
def test_psd_rejects_settings(rate, rbw):
    print(f"sample rate {rate} with RBW {rbw} must fail")
    with pytest.raises(ValueError):
        spectrum.psd(np.ones(4096), rate, rbw)


GOOD_FREQ = np.arange(-80, 81) * 0.1e6
GOOD_DENSITY = np.ones(GOOD_FREQ.size)


@pytest.mark.parametrize("freq, density, reason", [
    (np.array([]), np.array([]), "an empty spectrum"),
    (GOOD_FREQ, np.where(GOOD_FREQ == 0, np.nan, 1.0), "a NaN in the density"),
    (np.where(GOOD_FREQ == 0, np.nan, GOOD_FREQ), GOOD_DENSITY, "a NaN in the frequencies"),
    (GOOD_FREQ, GOOD_DENSITY[:-1], "one bin too few in the density"),
    (GOOD_FREQ[None, :], GOOD_DENSITY[None, :], "a 2-D spectrum"),
    (GOOD_FREQ[::-1], GOOD_DENSITY, "falling frequencies"),
    (GOOD_FREQ ** 3, GOOD_DENSITY, "uneven frequencies"),
    (GOOD_FREQ, -GOOD_DENSITY, "a negative density"),
])
def test_spectrum_functions_reject(freq, density, reason):
    print(f"band power, ACPR and mask margin of {reason} must fail")
    for function in (lambda: spectrum.band_power(freq, density, -1e6, 1e6),
                     lambda: spectrum.acpr(freq, density),
                     lambda: spectrum.mask_margin(freq, density)):
        with pytest.raises(ValueError):
            function()


def test_acpr_rejects_narrow_spectrum():
    print("at 8 MHz sampling the 4 to 6 MHz band is beyond Nyquist and must fail")
    freq, density = spectrum.psd(tones((0.0, 1.0), rate=8e6), 8e6)
    with pytest.raises(ValueError):
        spectrum.acpr(freq, density)


def test_mask_rejects_narrow_or_empty_spectrum():
    print("a spectrum that ends inside 3.5 MHz, or holds no power, must fail")
    freq = np.arange(-30, 31) * 0.1e6
    with pytest.raises(ValueError):
        spectrum.mask_margin(freq, np.ones(freq.size))
    with pytest.raises(ValueError):
        spectrum.mask_margin(GOOD_FREQ, np.zeros(GOOD_FREQ.size))


@pytest.mark.parametrize("name, low, high, reason", [
    ("acpr", 0.0, 1.2e6, "the carrier channel"),
    ("acpr", 3.9e6, 9e6, "the adjacent channels"),
    ("mask_margin", 3.4e6, 9e6, "any bin beyond 3.5 MHz"),
])
def test_silent_bands_reject(name, low, high, reason):
    print(f"{name} of a spectrum with no power at all in {reason} has no ratio and must fail")
    silent = (np.abs(GOOD_FREQ) >= low) & (np.abs(GOOD_FREQ) <= high)
    density = np.where(silent, 0.0, 1.0)
    with pytest.raises(ValueError):
        getattr(spectrum, name)(GOOD_FREQ, density)


@pytest.mark.parametrize("lower, upper", [(np.nan, -30.0), (-30.0, np.nan), (np.inf, -30.0), (-30.0, -np.inf),
                                          ([1, 2], -30.0)])
def test_worst_rejects(lower, upper):
    print(f"worst of {lower} and {upper} must fail")
    with pytest.raises(ValueError):
        spectrum.worst(lower, upper)


# Out-of-channel power and the MICS limit

MICS_RATE = 1.6e6
MICS_LENGTH = 2 ** 17
MICS_BIN = MICS_RATE / spectrum.segment_length(MICS_RATE, 3e3)


def mics_psd(*pairs):
    return spectrum.psd(tones(*pairs, rate=MICS_RATE, length=MICS_LENGTH), MICS_RATE, 3e3)


def test_mics_grid():
    print("a 3 kHz RBW at 1.6 MHz takes a Hann segment of 800 samples, on a 2 kHz grid")
    assert spectrum.segment_length(MICS_RATE, 3e3) == 800
    assert MICS_BIN == 2e3


@pytest.mark.parametrize("offset", [0.0, 100e3, -100e3, 101.3e3, 146e3, -146e3])
def test_tone_inside_the_channel_leaves_nothing_outside(offset):
    print(f"a tone at {offset / 1e3:+.1f} kHz puts only window leakage beyond 150 kHz")
    found = spectrum.out_of_channel(*mics_psd((offset, 0.3)), 150e3)
    print(f"  {found:.1f} dBc")
    assert found < -80


@pytest.mark.parametrize("inside, outside", [(120e3, -170e3), (-120e3, 170e3), (20e3, 154e3)])
@pytest.mark.parametrize("ratio_db", [-20.0, 0.0])
def test_tone_pair_across_the_edge(inside, outside, ratio_db):
    ratio = 10 ** (ratio_db / 10)
    expected = db(ratio / (1 + ratio))
    found = spectrum.out_of_channel(*mics_psd((inside, 1.0), (outside, ratio)), 150e3)
    print(f"tones at {inside / 1e3:+.0f} and {outside / 1e3:+.0f} kHz, {ratio_db} dB apart: "
          f"{found:.4f} dBc, expect {expected:.4f}")
    assert found == pytest.approx(expected, abs=0.005)


def test_out_of_channel_of_a_flat_density_counts_part_bins():
    print("a flat density from -400 to 400 kHz has 5/8 of its power beyond +-150 kHz")
    freq = np.arange(-200, 200) * 2e3 + 1e3
    found = spectrum.out_of_channel(freq, np.full(freq.size, 3e-6), 150e3)
    assert found == pytest.approx(db(5 / 8), abs=1e-9)
    print(f"  {found:.4f} dBc; a 149 kHz edge leaves a little more outside")
    assert spectrum.out_of_channel(freq, np.full(freq.size, 3e-6), 149e3) == pytest.approx(db(502 / 800), abs=1e-9)


def known_density(**spurs):
    """Density 1 at the carrier falling to 1e-6, with spurs as offset_khz=level_db."""
    freq = np.arange(-200, 201) * 2e3
    density = np.maximum(1 - np.abs(freq) / 60e3, 1e-6)
    for key, level in spurs.items():
        offset = float(key.replace("m", "-").lstrip("f")) * 1e3
        density[np.argmin(np.abs(freq - offset))] = 10 ** (level / 10)
    return freq, density


@pytest.mark.parametrize("spurs, margin", [
    ({"f200": -30.0}, 10.0),
    ({"f200": -30.0, "fm300": -40.0}, 10.0),
    ({"f200": -40.0, "fm300": -30.0}, 10.0),
    ({"fm152": -12.0, "f300": -26.0}, -8.0),
    ({"f152": -26.0, "fm300": -12.0}, -8.0),
    ({"f148": -3.0, "f160": -25.0}, 5.0),
])
def test_margin_of_a_known_density(spurs, margin):
    print(f"spurs {spurs} beyond a peak of 0 dB leave {margin} dB to the limit of -20 dB")
    found = spectrum.mask_margin(*known_density(**spurs), 150e3, -20.0)
    assert found == pytest.approx(margin, abs=1e-9)


def test_margin_of_a_spur_in_a_record():
    print("a spur 30 dB under a tone, at -210 kHz, leaves 10 dB in a 3 kHz RBW")
    found = spectrum.mask_margin(*mics_psd((0.0, 1.0), (-105 * MICS_BIN, 1e-3)), 150e3, -20.0)
    assert found == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("freq, density, reason", [
    (np.array([]), np.array([]), "an empty spectrum"),
    (GOOD_FREQ, np.where(GOOD_FREQ == 0, np.nan, 1.0), "a NaN in the density"),
    (GOOD_FREQ, GOOD_DENSITY[:-1], "one bin too few in the density"),
    (GOOD_FREQ[::-1], GOOD_DENSITY, "falling frequencies"),
    (GOOD_FREQ, -GOOD_DENSITY, "a negative density"),
    (np.arange(-70, 71) * 2e3, np.ones(141), "a spectrum that ends at 140 kHz"),
    (np.arange(-75, 76) * 2e3, np.ones(151), "a spectrum whose last bins straddle the edge"),
    (GOOD_FREQ, np.zeros(GOOD_FREQ.size), "a spectrum with no power"),
    (GOOD_FREQ, np.where(np.abs(GOOD_FREQ) > 0.1e6, 0.0, 1.0), "no power beyond the edge"),
])
def test_out_of_channel_rejects(freq, density, reason):
    print(f"out-of-channel power of {reason} must fail")
    with pytest.raises(ValueError):
        spectrum.out_of_channel(freq, density, 150e3)


@pytest.mark.parametrize("half_width", [0.0, -150e3, np.nan, np.inf])
def test_out_of_channel_rejects_a_bad_channel(half_width):
    print(f"a channel half width of {half_width} must fail")
    with pytest.raises(ValueError):
        spectrum.out_of_channel(GOOD_FREQ, GOOD_DENSITY, half_width)
