import math

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made on the given data."""


def _as_arrays(*arrays):
    converted = [np.asarray(array) for array in arrays]
    length = len(converted[0])
    for array in converted:
        if array.ndim != 1 or len(array) != length:
            raise MeasureError("vectors must be one-dimensional and of equal length")
    if length < 2:
        raise MeasureError("need at least two points")
    for array in converted:
        if not np.all(np.isfinite(array)):
            raise MeasureError("vector holds NaN or infinite values")
    return converted


def _window_mean(t, y, t_start, t_stop):
    if t_stop <= t_start:
        raise MeasureError(f"empty window {t_start:g} to {t_stop:g} s")
    if t_start < t[0] - 1e-18 or t_stop > t[-1] + 1e-18:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return np.trapezoid(values, times) / (t_stop - t_start)


def crossings(t, v, level, direction=0):
    """Times where v crosses level (direction +1 rising, -1 falling, 0 both)."""
    t, v = _as_arrays(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def step_edge(t, v):
    """Time of the 50 % crossing of a step in either direction."""
    t, v = _as_arrays(t, v)
    start, end = v[0], v[-1]
    if end == start:
        raise MeasureError("no step, the record starts and ends at the same value")
    times = crossings(t, v, 0.5 * (start + end), 1 if end > start else -1)
    if len(times) == 0:
        raise MeasureError("the step never crosses its 50 % level")
    return times[0]


def settling_time(t, y, t_edge, band_frac=1e-3, final_window=100e-9, before_window=20e-9):
    """Time from t_edge to the last exit of y from a band of band_frac times its final value."""
    t, y = _as_arrays(t, y)
    final = _window_mean(t, y, t[-1] - final_window, t[-1])
    before = _window_mean(t, y, t_edge - before_window, t_edge)
    if final == before:
        raise MeasureError("no step at the edge")
    if final == 0:
        raise MeasureError("final value is zero, so a band relative to it is empty")
    band = band_frac * abs(final)

    outside = np.abs(y - final) > band
    if np.any(outside & (t >= t[-1] - final_window)):
        raise MeasureError("output is still outside the settling band in the final window")
    after = t >= t_edge
    last = np.nonzero(outside & after)[0]
    if len(last) == 0:
        return 0.0
    index = last[-1]
    if index + 1 >= len(t):
        raise MeasureError("output never enters the settling band")

    # interpolate the exit between the last sample outside and the next one inside
    sign = 1.0 if y[index] > final else -1.0
    edge = final + sign * band
    t_exit = t[index] + (edge - y[index]) * (t[index + 1] - t[index]) / (y[index + 1] - y[index])
    return max(t_exit - t_edge, 0.0)


def edge_start(t, v, t_edge, before_window=20e-9, fraction=0.01):
    """Last time before t_edge at which v leaves its earlier level by fraction of the half step."""
    t, v = _as_arrays(t, v)
    window = (t >= t_edge - before_window) & (t <= t_edge)
    if not np.any(window):
        raise MeasureError("no samples before the edge")
    base = np.median(v[window])
    half_step = np.interp(t_edge, t, v) - base
    if half_step == 0:
        raise MeasureError("no step at the edge")
    level = base + fraction * half_step
    times = crossings(t, v, level)
    times = times[times <= t_edge]
    if len(times) == 0:
        raise MeasureError("cannot find where the edge starts")
    return times[-1]


def step_gain(t, y, x, t_edge, after=250e-9, before_window=20e-9, before_end=None):
    """Output step over input step, at a time after the edge, sign kept."""
    t, y, x = _as_arrays(t, y, x)
    t_read = t_edge + after
    if t_read > t[-1]:
        raise MeasureError(f"read time {t_read:g} s is past the record end {t[-1]:g} s")

    # a window ending at the 50 % point holds half the edge, so callers can end it earlier
    end = t_edge if before_end is None else before_end
    y_step = np.interp(t_read, t, y) - _window_mean(t, y, end - before_window, end)
    x_step = np.interp(t_read, t, x) - _window_mean(t, x, end - before_window, end)
    if x_step == 0:
        raise MeasureError("the input does not step")
    return y_step / x_step


def common_mode_error(t, outp, outn, t_start, t_stop, target=0.4):
    """Absolute mean distance of (outp + outn) / 2 from target over a window."""
    t, outp, outn = _as_arrays(t, outp, outn)
    return abs(_window_mean(t, 0.5 * (outp + outn), t_start, t_stop) - target)


def mean_current(t, i, t_start, t_stop):
    """Time-weighted mean of a current over a window."""
    t, i = _as_arrays(t, i)
    return _window_mean(t, i, t_start, t_stop)


def window_mean(t, y, t_start, t_stop):
    """Time-weighted mean of a waveform over a window."""
    t, y = _as_arrays(t, y)
    return _window_mean(t, y, t_start, t_stop)


def start_time(t, vcm, t0, target=0.4, band=0.02):
    """Time from t0 until vcm last enters target +/- band."""
    t, vcm = _as_arrays(t, vcm)
    if abs(vcm[-1] - target) > band:
        raise MeasureError(f"common mode ends at {vcm[-1]:.4f} V, outside {target} +/- {band} V")
    if t0 < t[0] or t0 > t[-1]:
        raise MeasureError(f"start {t0:g} s lies outside the record")
    outside = np.abs(vcm - target) > band
    last = np.nonzero(outside & (t >= t0))[0]
    if len(last) == 0:
        return 0.0
    index = last[-1]
    edge = target + (band if vcm[index] > target else -band)
    t_entry = t[index] + (edge - vcm[index]) * (t[index + 1] - t[index]) / (vcm[index + 1] - vcm[index])
    return max(t_entry - t0, 0.0)


def density_at(f, spectrum, f0):
    """Spectral density at f0 by log-log interpolation."""
    f, spectrum = _as_arrays(f, spectrum)
    if np.any(f <= 0) or np.any(spectrum <= 0):
        raise MeasureError("frequencies and densities must be positive for log-log interpolation")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must rise")
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0:g} Hz lies outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(f0), np.log(f), np.log(spectrum))))


def loop_margins(f, T):
    """Phase margin, first unity crossing and gain margin of a loop gain T."""
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if T.shape != f.shape or f.ndim != 1 or len(f) < 2:
        raise MeasureError("frequency and loop gain must be vectors of equal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(T))):
        raise MeasureError("loop gain holds NaN or infinite values")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must rise")
    if np.any(T == 0):
        raise MeasureError("loop gain is zero at some frequency")

    magnitude_db = 20 * np.log10(np.abs(T))
    phase = np.degrees(np.unwrap(np.angle(T)))
    log_f = np.log10(f)

    # UNITY CROSSINGS
    above = magnitude_db > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) == 0:
        raise MeasureError("|T| never crosses 1")
    margins = []
    unity = []
    for i in index:
        fraction = -magnitude_db[i] / (magnitude_db[i + 1] - magnitude_db[i])
        unity.append(10 ** (log_f[i] + fraction * (log_f[i + 1] - log_f[i])))
        margins.append(180 + phase[i] + fraction * (phase[i + 1] - phase[i]))
    phase_margin = min(margins)

    # PHASE CROSSINGS OF -180 DEG MOD 360
    gains = []
    wrapped = np.floor((phase + 180) / 360)
    for i in np.nonzero(wrapped[1:] != wrapped[:-1])[0]:
        level = 360 * max(wrapped[i], wrapped[i + 1]) - 180
        fraction = (level - phase[i]) / (phase[i + 1] - phase[i])
        gains.append(-(magnitude_db[i] + fraction * (magnitude_db[i + 1] - magnitude_db[i])))
    if gains:
        gain_margin, bound = min(gains), False
    else:
        gain_margin, bound = -magnitude_db[-1], True
    return {
        "phase_margin": float(phase_margin),
        "unity_frequency": float(unity[0]),
        "gain_margin": float(gain_margin),
        "gain_margin_is_bound": bound,
    }


def worst_corner(values, sense):
    """Corner and value of the worst figure, 'max' for an upper limit, 'min' for a lower one."""
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', not '{sense}'")
    if not values:
        raise MeasureError("no values to choose from")
    for corner, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"value at {corner} is not finite")
    pick = max if sense == "max" else min
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def furthest_from(values, centre):
    """Name and value of the figure furthest from centre, given as a dict name -> value."""
    if not values:
        raise MeasureError("no values to choose from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"value at {name} is not finite")
    name = max(values, key=lambda key: abs(values[key] - centre))
    return name, values[name]


def fit_rational(f, H, zeros, poles):
    """Least-squares fit of N(s)/D(s), D(0) = 1, to a complex response; returns (zeros, poles, rms) in rad/s.

    The linear fit of Levy starts a least-squares refinement of the relative error.
    """
    from scipy.optimize import least_squares

    s = 2j * np.pi * np.asarray(f, dtype=float)
    H = np.asarray(H, dtype=complex)
    scale = 2 * np.pi * math.sqrt(f[0] * f[-1])
    x = s / scale
    weight = 1 / np.abs(H)

    columns = [x ** k for k in range(zeros + 1)] + [-(x ** k) * H for k in range(1, poles + 1)]
    matrix = np.column_stack(columns) * weight[:, None]
    target = H * weight
    start, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                np.concatenate([target.real, target.imag]), rcond=None)

    def model(p):
        numerator = np.polyval(p[zeros::-1], x)
        denominator = np.polyval(np.concatenate((p[:zeros:-1], [1.0])), x)
        return numerator / denominator

    def residual(p):
        error = (model(p) - H) * weight
        return np.concatenate([error.real, error.imag])

    p = least_squares(residual, start, x_scale="jac", max_nfev=2000).x
    rms = float(np.sqrt(np.mean(np.abs(model(p) - H) ** 2 * weight ** 2)))
    zero_roots = np.roots(p[zeros::-1]) * scale
    pole_roots = np.roots(np.concatenate((p[:zeros:-1], [1.0]))) * scale
    return zero_roots, pole_roots, rms


def pole_pair(f, H, orders=((1, 2), (2, 3)), band_db=20, max_rms=0.01):
    """Q and natural frequency (Hz) of the dominant pole pair of a low-pass response.

    The fit runs from the first point up to where |H| first falls band_db below it. Each
    (zeros, poles) order is tried in turn and the first that leaves at most max_rms relative
    error is kept. The pair is the lowest complex pair, or the two lowest real poles when
    none is complex. Returns (q, natural frequency, rms error, order).
    """
    f, H = np.asarray(f, dtype=float), np.asarray(H, dtype=complex)
    if f.ndim != 1 or H.shape != f.shape:
        raise MeasureError("frequency and response must be vectors of equal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(H))):
        raise MeasureError("response holds NaN or infinite values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and rise")
    if np.any(H == 0):
        raise MeasureError("response is zero at some frequency")

    below = np.nonzero(np.abs(H) < abs(H[0]) * 10 ** (-band_db / 20))[0]
    end = below[0] if len(below) else len(f)
    errors = []
    for zeros, poles in orders:
        if end < 3 * (zeros + poles + 1):
            raise MeasureError(f"only {end} points before the response falls {band_db} dB")
        _, roots, rms = fit_rational(f[:end], H[:end], zeros, poles)
        errors.append(f"{100 * rms:.2g} % with {zeros} zeros and {poles} poles")
        if rms <= max_rms:
            break
    else:
        raise MeasureError(f"no fit within {100 * max_rms:.2g} % rms error: {', '.join(errors)}")
    if np.any(roots.real >= 0):
        raise MeasureError("fit has a pole in the right half plane")

    upper = roots[roots.imag > 1e-9 * np.abs(roots)]
    if len(upper):
        pole = upper[np.argmin(np.abs(upper))]
        natural = abs(pole)
        q = natural / (-2 * pole.real)
    else:
        first, second = sorted(-roots.real)[:2]
        natural = math.sqrt(first * second)
        q = natural / (first + second)
    return float(q), float(natural / (2 * np.pi)), rms, (zeros, poles)


def plateau_gain(f, T, tolerance_db=0.5):
    """|T| in dB on the plateau between the low-frequency corners of a loop and its dominant pole.

    Leakage across the feedback capacitors gives T a phase lead at the lowest frequencies, and
    the dominant pole a lag above the plateau, so the plateau is read where the phase of T
    falls through zero, or at the first point when the sweep starts with no phase lead. |T| must
    stay within tolerance_db over a decade around that point.
    """
    f = np.asarray(f, dtype=float)
    T = np.asarray(T, dtype=complex)
    if f.ndim != 1 or T.shape != f.shape or len(f) < 2:
        raise MeasureError("frequency and loop gain must be vectors of equal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(T))) or np.any(T == 0):
        raise MeasureError("loop gain holds zero, NaN or infinite values")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and rise")
    phase = np.degrees(np.unwrap(np.angle(T)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} degrees, not near 0")
    log_f = np.log10(f)
    magnitude_db = 20 * np.log10(np.abs(T))

    if phase[0] <= 0:
        centre = log_f[0]
        low, high = log_f[0], log_f[0] + 1
    else:
        falls = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
        if len(falls) == 0:
            raise MeasureError("the phase of T never falls through zero, so the sweep shows no plateau")
        i = falls[0]
        centre = log_f[i] + phase[i] / (phase[i] - phase[i + 1]) * (log_f[i + 1] - log_f[i])
        low, high = centre - 0.5, centre + 0.5
    if low < log_f[0] - 1e-9 or high > log_f[-1] + 1e-9:
        raise MeasureError(f"the decade around {10 ** centre:.3g} Hz is not inside the sweep")
    inside = (log_f >= low - 1e-9) & (log_f <= high + 1e-9)
    spread = magnitude_db[inside].max() - magnitude_db[inside].min()
    if spread > tolerance_db:
        raise MeasureError(f"|T| moves {spread:.2f} dB over the decade around {10 ** centre:.3g} Hz, "
                           "so the loop shows no plateau")
    return float(np.interp(centre, log_f, magnitude_db))
