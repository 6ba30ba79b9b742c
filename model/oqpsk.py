"""IEEE 802.15.4 O-QPSK records"""

import numpy as np

CHIP_RATE = 2e6
SYMBOL_ZERO = "11011001110000110101001000101110"

# Band-limit filter edge (-6 dB) and span in chips
BAND_EDGE = 0.8e6
FILTER_CHIPS = 16


def chip_table():
    """Chips of the 16 symbols, one row each, as 0 and 1."""
    zero = np.array([int(chip) for chip in SYMBOL_ZERO], dtype=np.int8)
    rows = [np.roll(zero, 4 * symbol) for symbol in range(8)]

    # Invert the odd-indexed chips for symbols 8 to 15
    for symbol in range(8):
        row = rows[symbol].copy()
        row[1::2] ^= 1
        rows.append(row)
    return np.array(rows)


def modulate(chips, samples_per_chip):
    """Half-sine O-QPSK envelope of a chip stream, taken as one period of a circular record."""
    chips = np.asarray(chips)
    if chips.ndim != 1 or chips.size == 0 or chips.size % 2:
        raise ValueError("chips must be a 1-D stream of even, non-zero length")
    if not np.all((chips == 0) | (chips == 1)):
        raise ValueError("chips must be 0 or 1")
    if int(samples_per_chip) != samples_per_chip or samples_per_chip < 2:
        raise ValueError("samples_per_chip must be an integer of at least 2")
    samples_per_chip = int(samples_per_chip)

    # Map chip 1 to +1 and chip 0 to -1
    levels = 2.0 * chips - 1.0
    pulse = np.sin(np.pi * np.arange(2 * samples_per_chip) / (2 * samples_per_chip))
    in_phase = (levels[0::2, None] * pulse).ravel()
    quadrature = (levels[1::2, None] * pulse).ravel()

    # Delay Q by one chip. The last Q pulse wraps round to the start, which keeps the
    # envelope constant at the ends of the record.
    quadrature = np.roll(quadrature, samples_per_chip)
    return in_phase + 1j * quadrature


def band_limit_taps(sample_rate, chip_rate=CHIP_RATE, edge=BAND_EDGE):
    """Linear-phase low-pass FIR: Blackman-windowed sinc, FILTER_CHIPS chips long, with its -6 dB edge at edge."""
    half = int(round(FILTER_CHIPS * sample_rate / chip_rate / 2))
    if edge >= sample_rate / 2 or half < 2:
        raise ValueError("sample rate too low for the band-limit filter")
    time = np.arange(-half, half + 1) / sample_rate
    taps = np.sinc(2 * edge * time) * np.blackman(2 * half + 1)
    return taps / taps.sum()


def band_limit(envelope, sample_rate, chip_rate=CHIP_RATE, edge=BAND_EDGE):
    """Filter a circular record with zero delay."""
    taps = band_limit_taps(sample_rate, chip_rate, edge)
    if envelope.size < taps.size:
        raise ValueError("record shorter than the band-limit filter")
    kernel = np.zeros(envelope.size)
    kernel[:taps.size] = taps
    kernel = np.roll(kernel, -(taps.size // 2))
    return np.fft.ifft(np.fft.fft(envelope) * np.fft.fft(kernel))


def record(symbol_count, seed, samples_per_chip=16, band_limited=False):
    """Random-symbol record of unit mean power; returns (envelope, sample_rate)."""
    if int(symbol_count) != symbol_count or symbol_count < 1:
        raise ValueError("symbol_count must be a positive integer")
    symbols = np.random.default_rng(seed).integers(0, 16, int(symbol_count))
    chips = chip_table()[symbols].ravel()
    envelope = modulate(chips, samples_per_chip)
    sample_rate = CHIP_RATE * samples_per_chip
    if band_limited:
        envelope = band_limit(envelope, sample_rate)
    envelope = envelope / np.sqrt(np.mean(np.abs(envelope) ** 2))
    return envelope, sample_rate


def peak_to_average_db(envelope):
    power = np.abs(np.asarray(envelope)) ** 2
    if power.ndim != 1 or power.size == 0 or not np.all(np.isfinite(power)) or not power.mean() > 0:
        raise ValueError("envelope must be a finite, non-zero 1-D array")
    return 10 * np.log10(power.max() / power.mean())
