"""MICS records and their channel"""

import numpy as np

import oqpsk
import spectrum

BAND = (402e6, 405e6)
CHANNEL_WIDTH = 300e3
RBW = 3e3
LIMIT_DB = -20.0

# Half-sine O-QPSK, which is MSK. At 100 kchip/s its main lobe ends at
# 75 kHz and its density at the 150 kHz channel edge lies 31 dB under the
# peak, 11 dB inside the limit (msk_relative_db).
CHIP_RATE = 100e3

# Band-limit filter edge (-6 dB), at the same share of the chip rate as the O-QPSK record's
BAND_EDGE = 40e3


def msk_relative_db(offset, chip_rate=CHIP_RATE):
    """Density of half-sine O-QPSK at offset from the carrier, in dB against its peak at the carrier."""
    x = np.abs(np.asarray(offset, dtype=float)) / chip_rate
    if not np.all(np.isfinite(x)):
        raise ValueError("offset must be finite")

    # take the limit pi/4 where numerator and denominator both vanish, at 0.25 of the chip rate
    near = np.isclose(x, 0.25, rtol=0, atol=1e-9)
    safe = np.where(near, 0.0, x)
    ratio = np.where(near, np.pi / 4, np.cos(2 * np.pi * safe) / (1 - 16 * safe ** 2))
    with np.errstate(divide="ignore"):
        return 10 * np.log10(ratio ** 2)


def record(chip_count, seed, samples_per_chip=16, band_limited=False):
    """Random-chip record of unit mean power; returns (envelope, sample_rate)."""
    if int(chip_count) != chip_count or chip_count < 2 or chip_count % 2:
        raise ValueError("chip_count must be an even integer of at least 2")
    chips = np.random.default_rng(seed).integers(0, 2, int(chip_count))
    envelope = oqpsk.modulate(chips, samples_per_chip)
    sample_rate = CHIP_RATE * samples_per_chip
    if band_limited:
        envelope = oqpsk.band_limit(envelope, sample_rate, CHIP_RATE, BAND_EDGE)
    envelope = envelope / np.sqrt(np.mean(np.abs(envelope) ** 2))
    return envelope, sample_rate


def channel_figures(freq, density):
    """Out-of-channel power in dBc and the margin to the limit beyond the channel, in dB."""
    half = CHANNEL_WIDTH / 2
    return {
        "out_of_channel_dbc": spectrum.out_of_channel(freq, density, half),
        "margin_db": spectrum.mask_margin(freq, density, half, LIMIT_DB),
    }
