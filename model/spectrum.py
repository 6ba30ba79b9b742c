"""Spectrum, adjacent-channel power and transmit masks"""

import numpy as np

MASK_RBW = 100e3
MASK_OFFSET = 3.5e6
MASK_LIMIT_DB = -20.0
CHANNEL_OFFSET = 5e6
CHANNEL_WIDTH = 2e6

# Noise bandwidth of the periodic Hann window, in bins
HANN_BINS = 1.5

# Segments per Welch batch, to bound memory on long records
BATCH = 2048


def _envelope(envelope):
    envelope = np.asarray(envelope)
    if envelope.ndim != 1:
        raise ValueError(f"envelope must be 1-D, not of shape {envelope.shape}")
    if envelope.size == 0:
        raise ValueError("envelope is empty")
    if not np.all(np.isfinite(envelope)):
        raise ValueError("envelope holds non-finite samples")
    return envelope.astype(complex)


def _positive(value, name):
    if not (np.ndim(value) == 0 and np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive finite number")
    return float(value)


def _grid(freq, density):
    """Check a density on an even, rising frequency grid and return its bin width."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or density.shape != freq.shape:
        raise ValueError(f"freq {freq.shape} and density {density.shape} must be 1-D and alike")
    if freq.size < 3:
        raise ValueError("spectrum has fewer than 3 bins")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("spectrum holds non-finite values")
    if np.any(density < 0):
        raise ValueError("density is negative")
    steps = np.diff(freq)
    width = steps.mean()
    if not (width > 0 and np.allclose(steps, width, rtol=1e-6, atol=0)):
        raise ValueError("frequency grid is not evenly spaced and rising")
    return freq, density, width


def segment_length(sample_rate, rbw=MASK_RBW):
    """Hann segment whose noise bandwidth is rbw."""
    return int(round(HANN_BINS * _positive(sample_rate, "sample_rate") / _positive(rbw, "rbw")))


def psd(envelope, sample_rate, rbw=MASK_RBW):
    """Two-sided Welch density (power per Hz) of a complex envelope, 50% overlap, centred axis."""
    envelope = _envelope(envelope)
    length = segment_length(sample_rate, rbw)
    if length < 8:
        raise ValueError("rbw too wide for the sample rate")
    if envelope.size < length:
        raise ValueError(f"record of {envelope.size} samples is shorter than one segment of {length}")

    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    hop = length // 2
    starts = np.arange(0, envelope.size - length + 1, hop)

    # Average the periodograms in batches
    total = np.zeros(length)
    for first in range(0, starts.size, BATCH):
        index = starts[first:first + BATCH, None] + np.arange(length)
        spectra = np.fft.fft(envelope[index] * window, axis=1)
        total += np.sum(np.abs(spectra) ** 2, axis=0)

    density = total / (starts.size * sample_rate * np.sum(window ** 2))
    freq = np.fft.fftfreq(length, 1 / sample_rate)
    return np.fft.fftshift(freq), np.fft.fftshift(density)


def band_power(freq, density, low, high):
    """Power between low and high, counting each bin's share of the band."""
    freq, density, width = _grid(freq, density)
    if not (np.isfinite(low) and np.isfinite(high) and high > low):
        raise ValueError("band edges must be finite and rising")
    if low < freq[0] - width / 2 or high > freq[-1] + width / 2:
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    overlap = np.minimum(freq + width / 2, high) - np.maximum(freq - width / 2, low)
    return float(np.sum(density * np.clip(overlap, 0, None)))


def acpr(freq, density, offset=CHANNEL_OFFSET, width=CHANNEL_WIDTH):
    """Lower and upper adjacent-channel power, each in dBc against the carrier's channel."""
    _positive(offset, "offset")
    _positive(width, "width")
    carrier = band_power(freq, density, -width / 2, width / 2)
    if not carrier > 0:
        raise ValueError("no power in the carrier channel")
    ratios = []
    for centre in (-offset, offset):
        power = band_power(freq, density, centre - width / 2, centre + width / 2)
        if not power > 0:
            raise ValueError(f"no power at all in the channel at {centre:g} Hz")
        ratios.append(float(10 * np.log10(power / carrier)))
    return tuple(ratios)


def out_of_channel(freq, density, half_width):
    """Power beyond half_width on either side of the carrier against the whole spectrum, in dBc."""
    freq, density, width = _grid(freq, density)
    _positive(half_width, "half_width")
    low, high = freq[0] - width / 2, freq[-1] + width / 2
    if not (low < -half_width - width and half_width + width < high):
        raise ValueError(f"spectrum of {low:g} to {high:g} Hz does not reach a bin beyond +-{half_width:g} Hz")
    total = band_power(freq, density, low, high)
    if not total > 0:
        raise ValueError("spectrum holds no power")

    # add the two sides, each from its own bins, so that a small share is not lost to rounding
    outside = band_power(freq, density, low, -half_width) + band_power(freq, density, half_width, high)
    if not outside > 0:
        raise ValueError(f"no power at all beyond +-{half_width:g} Hz")
    return float(10 * np.log10(outside / total))


def worst(lower, upper):
    """The larger of the lower and upper ratios."""
    values = np.array([lower, upper], dtype=float)
    if values.shape != (2,) or not np.all(np.isfinite(values)):
        raise ValueError("lower and upper must be finite numbers")
    return float(values.max())


def mask_margin(freq, density, offset=MASK_OFFSET, limit_db=MASK_LIMIT_DB):
    """Least distance in dB below the relative mask beyond offset; negative where the mask is broken."""
    freq, density, _ = _grid(freq, density)
    _positive(offset, "offset")
    if not np.isfinite(limit_db):
        raise ValueError("limit_db must be finite")
    peak = density.max()
    if not peak > 0:
        raise ValueError("spectrum holds no power")
    outside = np.abs(freq) > offset
    if not np.any(outside):
        raise ValueError(f"spectrum does not reach beyond {offset:g} Hz")
    highest = density[outside].max()
    if highest == 0:
        raise ValueError(f"no power at all beyond {offset:g} Hz")
    return float(limit_db - 10 * np.log10(highest / peak))


def relative_db(density):
    """Density in dB against its own peak, with a floor for empty bins."""
    density = np.asarray(density, dtype=float)
    if density.ndim != 1 or density.size == 0 or not np.all(np.isfinite(density)):
        raise ValueError("density must be a finite, non-empty 1-D array")
    peak = density.max()
    if not peak > 0:
        raise ValueError("spectrum holds no power")
    return 10 * np.log10(np.maximum(density / peak, 1e-30))
