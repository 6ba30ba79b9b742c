"""Amplifier model: AM-AM, AM-PM and supply power"""

import json
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy.optimize import least_squares

# Amplitudes are power waves in sqrt(W): |a|^2 is the available input power and
# |b|^2 the power into the 50 ohm load, each averaged over a carrier period.


def dbm_to_amplitude(dbm):
    return np.sqrt(1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def amplitude_to_dbm(amplitude):
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / 1e-3)


# Bounds of the fit. A sweep that ends before the gain expansion is complete
# fixes only its onset, so the expansion is capped at 20 dB and its centre
# then lies above the sweep. The AM-PM terms stay within half a turn, with
# their centres within 20 dB of the fit range.
EXPANSION_LIMIT = 10.0
PHASE_LIMIT_DEG = 180.0
PHASE_CENTRE_SPAN = 10.0


class NoCompression(ValueError):
    """The gain does not fall 1 dB below its peak inside the fit range."""


def compression_point(level_dbm, gain_db, small_signal_db=-np.inf, drop_db=1.0):
    """Level where a gain curve first falls drop_db below its peak, or None if it never does.

    The peak is the highest of the curve's points and small_signal_db, the
    gain below the curve's first level, and the curve is linear between points."""
    level, gain = (np.asarray(v, dtype=float) for v in (level_dbm, gain_db))
    if level.ndim != 1 or level.size < 2 or gain.shape != level.shape:
        raise ValueError("a gain curve needs two or more levels, each with a gain")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(gain)) and np.all(np.diff(level) > 0)):
        raise ValueError("a gain curve needs finite gains at finite, rising levels")

    # search from the peak on
    start = int(np.argmax(gain))
    threshold = gain[start] - drop_db
    if small_signal_db > gain[start]:
        start, threshold = 0, small_signal_db - drop_db
    below = np.nonzero(gain[start:] <= threshold)[0]
    if below.size == 0:
        return None
    index = start + int(below[0])
    if index == 0:
        raise ValueError(f"the gain is already {drop_db:g} dB below its peak at {level[0]:g} dBm")

    # interpolate between the points either side
    upper, lower = gain[index - 1], gain[index]
    share = (upper - threshold) / (upper - lower)
    return float(level[index - 1] + share * (level[index] - level[index - 1]))


@dataclass
class AmAm:
    """b(a) = G a E(a) / (1 + (G a E(a) / b_sat)^(2p))^(1/(2p)),
    E(a) = (1 + k (a/a_x)^2) / (1 + (a/a_x)^2)

    G is the small-signal gain, E the class-AB gain expansion from 1 to k
    around a_x, and the Rapp term the soft limit at b_sat with knee p."""
    gain: float
    expansion: float
    a_expand: float
    b_sat: float
    knee: float

    def __call__(self, a):
        a = np.abs(a)
        x = (a / self.a_expand) ** 2
        linear = self.gain * a * (1 + self.expansion * x) / (1 + x)
        return linear / (1 + (linear / self.b_sat) ** (2 * self.knee)) ** (1 / (2 * self.knee))


@dataclass
class AmPm:
    """phi(a) = phi_bump 4u / (1 + u)^2 + phi_step v / (1 + v), u = (a/a_bump)^2, v = (a/a_step)^2

    Degrees from small signal. The bump turns the phase and gives it back, as
    the class-AB bias shift does between the gain expansion and saturation,
    and reaches phi_bump at a = a_bump. The step is a lasting turn. Either
    may take either sign. Two steps of opposite sign and nearly equal size
    would also make a bump, but only with huge, cancelling terms, which is
    why the bump has a term of its own. Where the compression turns the phase
    only gently, the fit puts a_step far above the sweep and the second term
    acts as (phi_step/a_step^2) a^2, so the model holds only inside fit_range."""
    phi_bump: float
    a_bump: float
    phi_step: float
    a_step: float

    def __call__(self, a):
        u = (np.abs(a) / self.a_bump) ** 2
        v = (np.abs(a) / self.a_step) ** 2
        return self.phi_bump * 4 * u / (1 + u) ** 2 + self.phi_step * v / (1 + v)


@dataclass
class Supply:
    """P(b) = p0 + p1 b + p2 b^2: power-stage DC power against output amplitude"""
    p0: float
    p1: float
    p2: float

    def __call__(self, b):
        b = np.abs(b)
        return self.p0 + self.p1 * b + self.p2 * b ** 2


@dataclass
class PaModel:
    am_am: AmAm
    am_pm: AmPm
    supply: Supply
    fit_range: tuple
    fit: dict = field(default_factory=dict)

    def amplify(self, a):
        """Complex output envelope b for the complex input envelope a."""
        a = np.asarray(a, dtype=complex)
        magnitude = np.abs(a)
        return self.am_am(magnitude) * np.exp(1j * (np.angle(a) + np.radians(self.am_pm(magnitude))))

    def pout_dbm(self, available_dbm):
        return amplitude_to_dbm(self.am_am(dbm_to_amplitude(available_dbm)))

    def drain_efficiency(self, available_dbm):
        b = self.am_am(dbm_to_amplitude(available_dbm))
        return b ** 2 / self.supply(b)

    def gain_curve(self, step_db=0.01):
        """Available input power over the fit range and the model's gain there, in dB."""
        low, high = amplitude_to_dbm(np.array(self.fit_range))
        level = np.linspace(low, high, int(np.ceil((high - low) / step_db)) + 1)
        return level, self.pout_dbm(level) - level

    def gain_peak_db(self, step_db=0.01):
        """Highest gain of the curve from small signal to the top of the fit range."""
        _, gain = self.gain_curve(step_db)
        return float(max(gain.max(), 20 * np.log10(self.am_am.gain)))

    def p1db_dbm(self, step_db=0.01):
        """Available input power where the gain first falls 1 dB below its peak."""
        level, gain = self.gain_curve(step_db)
        p1db = compression_point(level, gain, 20 * np.log10(self.am_am.gain))
        if p1db is None:
            raise NoCompression(f"gain stays within 1 dB of its peak up to {level[-1]:.2f} dBm")
        return p1db

    def save(self, path, **extra):
        data = {"am_am": asdict(self.am_am), "am_pm": asdict(self.am_pm),
                "supply": asdict(self.supply), "fit_range": list(self.fit_range),
                "fit": self.fit, **extra}
        with open(path, "w") as file:
            json.dump(data, file, indent=2)

    @classmethod
    def load(cls, path):
        with open(path) as file:
            data = json.load(file)
        try:
            model = cls(AmAm(**data["am_am"]), AmPm(**data["am_pm"]), Supply(**data["supply"]),
                        tuple(data["fit_range"]), data.get("fit", {}))
        except (KeyError, TypeError) as error:
            raise ValueError(f"{path}: not a model file ({error})") from error
        values = [*asdict(model.am_am).values(), *asdict(model.am_pm).values(),
                  *asdict(model.supply).values(), *model.fit_range]
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: a parameter is not finite")
        return model


def best_fit(residual, starts, bounds):
    """Least-squares result of the lowest cost over the starts, the first of equals."""
    best = None
    for start in starts:
        # trial steps far out overflow, and the solver steps back from them
        with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
            result = least_squares(residual, start, bounds=bounds, method="trf", x_scale="jac",
                                   max_nfev=20000)
        if best is None or result.cost < best.cost:
            best = result
    return best


def fit(available_dbm, pout_dbm, phase_deg, pdc_pa_w):
    """Fit the model to a drive sweep of transistor runs."""
    available_dbm, pout_dbm, phase_deg, pdc_pa_w = (
        np.asarray(v, dtype=float) for v in (available_dbm, pout_dbm, phase_deg, pdc_pa_w))
    if available_dbm.size < 6 or not all(v.shape == available_dbm.shape
                                          for v in (pout_dbm, phase_deg, pdc_pa_w)):
        raise ValueError("the sweep needs six or more levels, each with every figure")
    if not all(np.all(np.isfinite(v)) for v in (available_dbm, pout_dbm, phase_deg, pdc_pa_w)):
        raise ValueError("the sweep holds a non-finite figure")
    order = np.argsort(available_dbm)
    available_dbm, pout_dbm, phase_deg, pdc_pa_w = (
        v[order] for v in (available_dbm, pout_dbm, phase_deg, pdc_pa_w))
    a = dbm_to_amplitude(available_dbm)
    b = dbm_to_amplitude(pout_dbm)
    gain_db = pout_dbm - available_dbm

    # AM-AM in dB of gain, from several starts about the lowest level and the peak
    def am_am_of(x):
        return AmAm(*np.exp(x))

    def gain_error(x):
        return 20 * np.log10(am_am_of(x)(a) / a) - gain_db

    peak = np.argmax(gain_db)
    expansion = 10 ** ((gain_db[peak] - gain_db[0]) / 20) + 0.2
    starts = [[10 ** (gain_db[0] / 20), min(k, EXPANSION_LIMIT / 1.01), centre, 1.5 * b[-1], 2.0]
              for k in (expansion, 3.0, 8.0) for centre in (a[peak] / 2, a[peak], a[-1])]
    upper = [np.inf, np.log(EXPANSION_LIMIT), np.inf, np.inf, np.inf]
    am_am_fit = best_fit(gain_error, np.log(starts), ([-np.inf] * 5, upper))
    am_am = am_am_of(am_am_fit.x)

    # AM-PM from the lowest level's phase
    relative = phase_deg - phase_deg[0]

    def am_pm_of(x):
        return AmPm(x[0], np.exp(x[1]), x[2], np.exp(x[3]))

    def phase_error(x):
        return am_pm_of(x)(a) - am_pm_of(x)(a[0]) - relative

    low, high = np.log(a[0] / PHASE_CENTRE_SPAN), np.log(a[-1] * PHASE_CENTRE_SPAN)
    extremes = [relative[np.argmax(np.abs(relative))], -relative[-1]]
    starts = [[np.clip(bump, -PHASE_LIMIT_DEG / 2, PHASE_LIMIT_DEG / 2), np.log(bump_centre),
               np.clip(relative[-1], -PHASE_LIMIT_DEG / 2, PHASE_LIMIT_DEG / 2), np.log(step_centre)]
              for bump in extremes for bump_centre in (2 * a[0], a[peak], a[-1])
              for step_centre in (2 * a[0], a[peak], a[-1])]
    bounds = ([-PHASE_LIMIT_DEG, low, -PHASE_LIMIT_DEG, low], [PHASE_LIMIT_DEG, high, PHASE_LIMIT_DEG, high])
    am_pm_fit = best_fit(phase_error, starts, bounds)
    am_pm = am_pm_of(am_pm_fit.x)

    # supply power, linear in its coefficients
    basis = np.column_stack([np.ones_like(b), b, b ** 2])
    coefficients, *_ = np.linalg.lstsq(basis, pdc_pa_w, rcond=None)
    supply = Supply(*coefficients)

    residual_pdc = supply(b) - pdc_pa_w
    fit_stats = {
        "levels": int(a.size),
        "gain_rms_db": float(np.sqrt(np.mean(gain_error(am_am_fit.x) ** 2))),
        "phase_rms_deg": float(np.sqrt(np.mean(phase_error(am_pm_fit.x) ** 2))),
        "supply_rms_pct": float(100 * np.sqrt(np.mean((residual_pdc / pdc_pa_w) ** 2))),
    }
    return PaModel(am_am, am_pm, supply, (float(a[0]), float(a[-1])), fit_stats)
