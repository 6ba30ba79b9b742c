"""PA waveform measurements"""

from pathlib import Path

import numpy as np

# Settled value is the time average over this share of the record end
FINAL_SHARE = 0.02

# Segment phase below which the series weights are used
SMALL_PHASE = 0.1


def read_wrdata(path, names=()):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into the scale and a dict of vectors.

    A name written twice in a row is one complex vector, real part first.
    Every name in names must be present.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]

    # split lines into fields
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    header = lines[0][1]
    rows = lines[1:]

    # reject a file written without wr_vecnames
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: first line holds numbers, not vector names")

    # check every row against the header
    for number, row in rows:
        if len(row) != len(header):
            raise ValueError(f"{path}: line {number} has {len(row)} fields, the header names {len(header)}")

    # convert to numbers
    try:
        table = np.array([row for _, row in rows], dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    broken = ~np.isfinite(table).all(axis=1)
    if broken.any():
        number = rows[int(np.argmax(broken))][0]
        raise ValueError(f"{path}: line {number} holds a value that is not finite")

    # check the scale
    scale = table[:, 0]
    if not np.all(np.diff(scale) > 0):
        raise ValueError(f"{path}: {header[0]} does not increase")

    # pair real and imaginary columns
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if name in vectors or name == header[0]:
            raise ValueError(f"{path}: {name} is written more than once")
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1

    # check requested names
    missing = [name for name in names if name not in vectors]
    if missing:
        raise KeyError(f"{path}: no vector {', '.join(missing)}")
    return scale, vectors


def _window(time, values, start, stop):
    """Samples inside start..stop, with end points interpolated linearly."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be 1-D and of equal length, at least 2 points")
    if not stop > start:
        raise ValueError(f"window stop {stop:.6g} s is not after start {start:.6g} s")

    # Accept an edge a few ulps outside the record, because a window
    # exactly as long as the record can round past its first point.
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s lies outside the record "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")
    start = max(start, time[0])
    stop = min(stop, time[-1])

    # add interpolated edges
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    trace = np.concatenate(([np.interp(start, time, values)], values[inside],
                            [np.interp(stop, time, values)]))
    return grid, trace


def average(time, values, start, stop):
    """Time average of a piecewise-linear trace over start..stop."""
    grid, trace = _window(time, values, start, stop)
    area = np.sum(np.diff(grid) * (trace[:-1] + trace[1:])) / 2
    return float(area / (grid[-1] - grid[0]))


def _segment_weights(phase):
    """Weights of the first and last sample of a linear segment in the integral
    of the segment times exp(-j phase u) over u from 0 to 1."""
    phase = np.asarray(phase, dtype=float)
    small = np.abs(phase) < SMALL_PHASE

    # closed form
    safe = np.where(small, 1.0, phase)
    turn = np.exp(-1j * safe)
    whole = (1 - turn) / (1j * safe)
    last = (whole - turn) / (1j * safe)
    first = whole - last

    # Use the Taylor series for short segments and DC, where the closed
    # form cancels to noise or divides by zero.
    term = np.ones(phase.shape, dtype=complex)
    series_first = np.zeros(phase.shape, dtype=complex)
    series_last = np.zeros(phase.shape, dtype=complex)
    for n in range(10):
        series_first += term / ((n + 1) * (n + 2))
        series_last += term / (n + 2)
        term = term * (-1j * phase) / (n + 1)

    return np.where(small, series_first, first), np.where(small, series_last, last)


def harmonics(time, values, f0, periods, count):
    """Peak phasors of DC and harmonics 1..count over the last whole periods of 1/f0.

    The trace is read as piecewise linear and integrated exactly on its own
    grid. Phases refer to time zero, so a cosine reads 0 degrees and a sine
    -90 degrees. Element k of the result is harmonic k, element 0 is DC.
    """
    if periods < 1 or int(periods) != periods:
        raise ValueError(f"periods must be a whole number of at least 1, not {periods}")
    time = np.asarray(time, dtype=float)
    span = periods / f0
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise ValueError(f"record of {time[-1] - time[0]:.6g} s is shorter than "
                         f"{periods} periods of {f0:.6g} Hz")
    grid, trace = _window(time, values, time[-1] - span, time[-1])
    step = np.diff(grid)
    length = grid[-1] - grid[0]

    # integrate each harmonic segment by segment
    coefficients = np.empty(count + 1, dtype=complex)
    for k in range(count + 1):
        omega = 2 * np.pi * k * f0
        first, last = _segment_weights(omega * step)
        integral = np.sum(step * np.exp(-1j * omega * grid[:-1])
                          * (first * trace[:-1] + last * trace[1:]))
        coefficients[k] = integral / length if k == 0 else 2 * integral / length
    return coefficients


def load_power(phasor, resistance):
    """Power of a peak voltage phasor in a resistor, in W."""
    return np.abs(phasor) ** 2 / (2 * resistance)


def dbm(power):
    """Power in W to dBm."""
    return 10 * np.log10(power / 1e-3)


def dbc(power, carrier):
    """Power relative to the carrier, in dB."""
    return 10 * np.log10(power / carrier)


def dc_power(time, voltage, current, start, stop):
    """Average voltage times average current over start..stop, in W.

    voltage is a trace, or a number for a supply at constant voltage.
    ngspice gives a source current flowing into its positive terminal, so
    pass -i(vdd) for a supply that delivers power.
    """
    if np.ndim(voltage) == 0:
        mean_voltage = float(voltage)
    else:
        mean_voltage = average(time, voltage, start, stop)
    return mean_voltage * average(time, current, start, stop)


def peak_abs(time, values, start=None, stop=None):
    """Largest magnitude of a trace over start..stop (the whole record by default)."""
    time = np.asarray(time, dtype=float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    _, trace = _window(time, values, start, stop)
    return float(np.max(np.abs(trace)))


def peak_to_peak(time, values, start, stop):
    """Largest minus least value of a trace over start..stop."""
    _, trace = _window(time, values, start, stop)
    return float(np.max(trace) - np.min(trace))


def worst_peak(time, traces, start=None, stop=None):
    """Name and peak magnitude of the trace in a dict with the largest peak."""
    if not traces:
        raise ValueError("no traces given")
    peaks = {name: peak_abs(time, values, start, stop) for name, values in traces.items()}
    name = max(peaks, key=peaks.get)
    return name, peaks[name]


def settle_time(time, current, enable_time, band, floor, run_length):
    """Time in ns from enable_time until the current stays within band of its final value.

    The final value is the time average over the last FINAL_SHARE of the record.
    run_length (ns) is returned when the final value is below floor in
    magnitude or when the trace is still outside the band at the end.
    """
    time = np.asarray(time, dtype=float)
    if not time[0] <= enable_time < time[-1]:
        raise ValueError(f"enable time {enable_time:.6g} s lies outside the record "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")

    # find the settled value
    record = time[-1] - time[0]
    final = average(time, current, time[-1] - FINAL_SHARE * record, time[-1])

    # A cell stuck near zero never leaves its own band, so report it as
    # the whole run to make it fail instead of reading 0 ns.
    if abs(final) < abs(floor):
        return run_length

    # find the last sample outside the band
    grid, trace = _window(time, current, enable_time, time[-1])
    limit = band * abs(final)
    outside = np.flatnonzero(np.abs(trace - final) > limit)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == trace.size - 1:
        return run_length

    # interpolate the band crossing
    edge = final + np.sign(trace[last] - final) * limit
    share = (edge - trace[last]) / (trace[last + 1] - trace[last])
    crossing = grid[last] + share * (grid[last + 1] - grid[last])
    return float((crossing - enable_time) * 1e9)


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky load stability factor; above 1 means unconditionally stable."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(freq, s11, s12, s21, s22, fmin, fmax):
    """Least mu over fmin..fmax (inclusive) and the frequency where it occurs."""
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= fmin) & (freq <= fmax)
    if not inside.any():
        raise ValueError(f"no frequency point between {fmin:.6g} and {fmax:.6g} Hz")
    values = np.broadcast_to(mu(s11, s12, s21, s22), freq.shape)[inside]
    least = int(np.argmin(values))
    return float(values[least]), float(freq[inside][least])


def resonance(freq, magnitude):
    """Centre frequency and loaded Q of a band-pass response.

    The centre is the largest sample, and the bandwidth lies between the
    3 dB crossings on either side, interpolated on the frequency grid.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(magnitude))
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 3:
        raise ValueError("freq and magnitude must be 1-D and of equal length, at least 3 points")
    if not np.all(np.diff(freq) > 0):
        raise ValueError("frequency does not increase")

    # find the peak, which must lie inside the sweep
    top = int(np.argmax(magnitude))
    edge = magnitude[top] / np.sqrt(2)
    below = np.flatnonzero(magnitude[:top] < edge)
    above = np.flatnonzero(magnitude[top:] < edge)
    if below.size == 0 or above.size == 0:
        raise ValueError(f"the response at {freq[top]:.6g} Hz does not fall 3 dB on both sides "
                         "within the sweep")

    # interpolate both crossings
    low, high = below[-1], top + above[0]
    f_low = np.interp(edge, magnitude[low:low + 2], freq[low:low + 2])
    f_high = np.interp(edge, magnitude[high - 1:high + 1][::-1], freq[high - 1:high + 1][::-1])
    return float(freq[top]), float(freq[top] / (f_high - f_low))


def peak(freq, magnitude):
    """Largest magnitude of a sweep and the frequency where it occurs."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(magnitude))
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 1:
        raise ValueError("freq and magnitude must be 1-D and of equal length")
    top = int(np.argmax(magnitude))
    return float(magnitude[top]), float(freq[top])
