"""Tests of the O-QPSK records"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import oqpsk  # noqa: E402
import spectrum  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "oqpsk"
CHIP_PERIOD = 1 / oqpsk.CHIP_RATE


def standard_table():
    rows = {}
    for line in (CASES / "chips.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            symbol, chips = line.split()
            rows[int(symbol)] = chips
    return [rows[symbol] for symbol in range(16)]


# Chip table

def test_chip_table_matches_standard():
    print("the 16 derived chip sequences equal the standard's table")
    table = ["".join(map(str, row)) for row in oqpsk.chip_table()]
    assert table == standard_table()


def test_chip_table_rule():
    print("symbols 1 to 7 are symbol 0 rotated right by 4 chips each; 8 to 15 invert the odd chips of 0 to 7")
    table = standard_table()
    zero = table[0]
    for symbol in range(1, 8):
        shift = 4 * symbol
        assert table[symbol] == zero[-shift:] + zero[:-shift]
    for symbol in range(8):
        first, second = table[symbol], table[symbol + 8]
        differ = [index for index in range(32) if first[index] != second[index]]
        assert differ == list(range(1, 32, 2))


# Modulation

def test_chip_timing():
    print("I peaks at odd chip instants on even chips, Q one chip later on odd chips, chip 1 maps to +1")
    samples = 16
    envelope = oqpsk.modulate([1, 0, 0, 1], samples)
    expected = {0: 1j, samples: 1, 2 * samples: -1j, 3 * samples: -1}
    for index, value in expected.items():
        print(f"  sample {index}: {envelope[index]:.3f}")
        assert envelope[index] == pytest.approx(value, abs=1e-12)


def test_constant_envelope():
    print("the half-sine record has a constant envelope of unit power")
    envelope, sample_rate = oqpsk.record(20, seed=5, samples_per_chip=16)
    assert sample_rate == 32e6
    assert envelope.size == 20 * 32 * 16
    assert np.abs(envelope) == pytest.approx(np.ones(envelope.size), abs=1e-12)


def test_msk_density():
    print("random chips give the half-sine O-QPSK (MSK) density 16T/pi^2 [cos(2 pi f T)/(1 - 16 f^2 T^2)]^2")
    chips = np.random.default_rng(3).integers(0, 2, 64000)
    freq, density = spectrum.psd(oqpsk.modulate(chips, 16), 32e6)
    for offset in (0.0, 0.2e6, -0.2e6, 1e6, -1e6, 2e6, -2e6):
        index = np.argmin(np.abs(freq - offset))
        f = freq[index]
        theory = 16 * CHIP_PERIOD / np.pi ** 2 * (np.cos(2 * np.pi * f * CHIP_PERIOD)
                                                   / (1 - 16 * f ** 2 * CHIP_PERIOD ** 2)) ** 2
        error = 10 * np.log10(density[index] / theory)
        print(f"  {f / 1e6:+.3f} MHz: {10 * np.log10(theory):.2f} dB/Hz expected, error {error:+.2f} dB")
        assert abs(error) < 0.3


# Records

@pytest.mark.parametrize("band_limited", [False, True])
@pytest.mark.parametrize("samples_per_chip", [8, 16])
def test_unit_mean_power(band_limited, samples_per_chip):
    print(f"unit mean power, band_limited={band_limited}, {samples_per_chip} samples per chip")
    envelope, sample_rate = oqpsk.record(30, 11, samples_per_chip, band_limited)
    assert sample_rate == 2e6 * samples_per_chip
    assert np.mean(np.abs(envelope) ** 2) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("band_limited", [False, True])
def test_same_seed(band_limited):
    print(f"the same seed gives the same record and another seed another, band_limited={band_limited}")
    first, _ = oqpsk.record(40, 7, 16, band_limited)
    second, _ = oqpsk.record(40, 7, 16, band_limited)
    other, _ = oqpsk.record(40, 8, 16, band_limited)
    assert np.array_equal(first, second)
    assert not np.allclose(first, other)


def test_band_limited_record():
    print("the band-limited record varies by about 2 dB and keeps clear of the mask on its own")
    plain, sample_rate = oqpsk.record(1000, 1, 16, False)
    limited, _ = oqpsk.record(1000, 1, 16, True)
    papr = oqpsk.peak_to_average_db(limited)
    freq, density = spectrum.psd(limited, sample_rate)
    margin = spectrum.mask_margin(freq, density)
    lower, upper = spectrum.acpr(freq, density)
    print(f"  papr {papr:.2f} dB, mask margin {margin:.1f} dB, acpr {lower:.1f} / {upper:.1f} dBc")
    assert 1.5 < papr < 3.0
    assert margin > 40
    assert spectrum.worst(lower, upper) < -60

    # Same symbols, so the filter barely moves the chips
    assert abs(np.vdot(plain, limited)) / plain.size > 0.95

    freq, density = spectrum.psd(plain, sample_rate)
    print(f"  constant envelope: mask margin {spectrum.mask_margin(freq, density):.1f} dB")
    assert spectrum.mask_margin(freq, density) > 10


def test_filter_is_low_pass():
    print("the band-limit filter has unit gain at DC, -6 dB at its edge, and stops 2 MHz")
    taps = oqpsk.band_limit_taps(32e6)
    time = (np.arange(taps.size) - taps.size // 2) / 32e6
    for freq, expected in ((0.0, 0.0), (oqpsk.BAND_EDGE, -6.02)):
        gain = 20 * np.log10(abs(np.sum(taps * np.exp(-2j * np.pi * freq * time))))
        print(f"  {freq / 1e6:.1f} MHz: {gain:.2f} dB")
        assert gain == pytest.approx(expected, abs=0.1)
    gain = 20 * np.log10(abs(np.sum(taps * np.exp(-2j * np.pi * 2e6 * time))))
    print(f"  2.0 MHz: {gain:.1f} dB")
    assert gain < -60


# Bad inputs

@pytest.mark.parametrize("chips, samples", [
    ([], 16), ([1, 0, 1], 16), ([1, 2], 16), ([[1, 0], [0, 1]], 16), ([1, 0], 1), ([1, 0], 2.5)])
def test_modulate_rejects(chips, samples):
    print(f"modulate({chips}, {samples}) must fail")
    with pytest.raises(ValueError):
        oqpsk.modulate(chips, samples)


@pytest.mark.parametrize("count", [0, -3, 2.5])
def test_record_rejects(count):
    print(f"record of {count} symbols must fail")
    with pytest.raises(ValueError):
        oqpsk.record(count, 1, 16, False)


@pytest.mark.parametrize("envelope", [[], [1.0, np.nan], [[1.0, 1.0]], [0.0, 0.0]])
def test_peak_to_average_rejects(envelope):
    print(f"peak-to-average of {envelope} must fail")
    with pytest.raises(ValueError):
        oqpsk.peak_to_average_db(np.array(envelope))
