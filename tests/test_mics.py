"""MICS record against the MSK spectrum"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import mics  # noqa: E402
import oqpsk  # noqa: E402
import spectrum  # noqa: E402

CHIPS = 64000


@pytest.fixture(scope="module")
def constant():
    envelope, rate = mics.record(CHIPS, 5)
    return envelope, rate, spectrum.psd(envelope, rate, mics.RBW)


def test_msk_density_known_values():
    print("MSK at 100 kchip/s: 0 dB at the carrier, (pi/4)^2 at 25 kHz, 1/35^2 at 150 kHz")
    found = mics.msk_relative_db([0.0, 25e3, -25e3, 150e3, -150e3, 100e3])
    expected = [0.0, 20 * np.log10(np.pi / 4), 20 * np.log10(np.pi / 4), -20 * np.log10(35), -20 * np.log10(35),
                -20 * np.log10(15)]
    print(f"  {np.round(found, 3)}")
    assert found == pytest.approx(expected, abs=1e-9)
    assert mics.msk_relative_db(75e3) < -100


def test_msk_density_refuses_a_non_finite_offset():
    with pytest.raises(ValueError):
        mics.msk_relative_db([0.0, np.nan])


def test_record_has_unit_power_and_a_constant_envelope(constant):
    envelope, rate, _ = constant
    print(f"{CHIPS} chips at {rate / 1e6:g} MHz: {envelope.size} samples")
    assert rate == 16 * mics.CHIP_RATE
    assert envelope.size == 16 * CHIPS
    assert np.mean(np.abs(envelope) ** 2) == pytest.approx(1.0, rel=1e-12)
    assert oqpsk.peak_to_average_db(envelope) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offset", [0.0, 40e3, -40e3, 100e3, -100e3, 150e3, -150e3, 200e3, -200e3])
def test_record_density_follows_msk(constant, offset):
    _, _, (freq, density) = constant
    index = np.argmin(np.abs(freq - offset))
    found = 10 * np.log10(density[index] / density[np.argmin(np.abs(freq))])
    expected = float(mics.msk_relative_db(offset))
    print(f"density at {offset / 1e3:+.0f} kHz: {found:.2f} dB, MSK {expected:.2f} dB")
    assert found == pytest.approx(expected, abs=0.5)


def test_record_channel_figures_follow_msk(constant):
    _, rate, (freq, density) = constant
    figures = mics.channel_figures(freq, density)

    # Take the density of the sampled half-sine pulse, which random chips on
    # I and Q share. Its images at the sample rate lift the tails by about
    # 0.4 dB at 200 kHz over the continuous MSK formula.
    samples = 2 * 16
    pulse = np.sin(np.pi * np.arange(samples) / samples)
    size = samples * 4096
    grid = np.fft.fftfreq(size, 1 / rate)
    sampled = np.abs(np.fft.fft(pulse, size)) ** 2
    outside = 10 * np.log10(sampled[np.abs(grid) > 150e3].sum() / sampled.sum())
    edge = np.argmin(np.abs(grid - 152e3))
    margin = mics.LIMIT_DB - 10 * np.log10(sampled[edge] / sampled[0])
    print(f"out of channel {figures['out_of_channel_dbc']:.3f} dBc (sampled pulse {outside:.3f}), "
          f"margin {figures['margin_db']:.2f} dB (sampled pulse at 152 kHz {margin:.2f})")
    assert figures["out_of_channel_dbc"] == pytest.approx(outside, abs=0.1)
    assert figures["margin_db"] == pytest.approx(margin, abs=0.5)


def test_band_limited_record():
    envelope, rate = mics.record(CHIPS, 5, band_limited=True)
    papr = oqpsk.peak_to_average_db(envelope)
    figures = mics.channel_figures(*spectrum.psd(envelope, rate, mics.RBW))
    print(f"band-limited: papr {papr:.2f} dB, {figures}")
    assert np.mean(np.abs(envelope) ** 2) == pytest.approx(1.0, rel=1e-12)
    assert 1.5 < papr < 3.0
    assert figures["out_of_channel_dbc"] < -70
    assert figures["margin_db"] > 40


def test_band_limit_filter_is_the_oqpsk_filter_scaled():
    print("at 16 samples per chip the MICS filter has the O-QPSK filter's taps")
    scaled = oqpsk.band_limit_taps(16 * mics.CHIP_RATE, mics.CHIP_RATE, mics.BAND_EDGE)
    assert scaled == pytest.approx(oqpsk.band_limit_taps(16 * oqpsk.CHIP_RATE), abs=1e-15)


def test_record_repeats_with_its_seed():
    first, _ = mics.record(400, 2)
    second, _ = mics.record(400, 2)
    other, _ = mics.record(400, 3)
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


@pytest.mark.parametrize("chips", [0, 1, 401, 400.5, -2])
def test_record_refuses_a_bad_length(chips):
    print(f"{chips} chips must fail")
    with pytest.raises(ValueError):
        mics.record(chips, 1)


@pytest.mark.parametrize("density, reason", [
    (lambda freq: np.ones(freq.size - 1), "one bin too few"),
    (lambda freq: np.where(freq == 0, np.nan, 1.0), "a NaN"),
    (lambda freq: np.where(np.abs(freq) > 150e3, 0.0, 1.0), "no power outside the channel"),
])
def test_channel_figures_refuse_a_garbled_spectrum(density, reason):
    freq = np.arange(-200, 201) * 2e3
    print(f"channel figures of a spectrum with {reason} must fail")
    with pytest.raises(ValueError):
        mics.channel_figures(freq, density(freq))
