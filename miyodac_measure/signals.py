"""Waveform arithmetic shared by the bench measurements."""

import numpy as np


def _record(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape:
        raise ValueError("time and signal must be 1-D arrays of the same length")
    if t.size < 2:
        raise ValueError("a record needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("the record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    return t, y


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def check_window(t, t0, t1, name="window"):
    """Raise unless t0 < t1 and both lie inside the sampled time range."""
    if not (np.isfinite(t0) and np.isfinite(t1)) or t0 >= t1:
        raise ValueError(f"{name} [{t0:g}, {t1:g}] is empty or reversed")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"{name} [{t0:g}, {t1:g}] s is not inside the record [{t[0]:g}, {t[-1]:g}] s")


def clip_record(t, y, t0, t1):
    """Samples of y strictly inside (t0, t1), with interpolated values at both ends."""
    t, y = _record(t, y)
    check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return times, values


def window_mean(t, y, t0, t1):
    """Time-weighted (trapezoid) mean of y over [t0, t1]."""
    times, values = clip_record(t, y, t0, t1)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t1 - t0))


def peak_deviation(t, y, t0, t1, centre):
    """Largest |y - centre| over [t0, t1], window ends interpolated."""
    _, values = clip_record(t, y, t0, t1)
    return float(np.max(np.abs(values - centre)))


def settling_time(t, y, t_start, final, band, t_stop):
    """Time from t_start to the last exit of y from final +- band before t_stop.

    The exit is found by linear interpolation of the band edge between the last
    sample outside and the next one. A signal that never leaves the band gives 0.
    A signal still outside at t_stop raises ValueError.
    """
    band = _positive("band", band)
    times, values = clip_record(t, y, t_start, t_stop)
    error = values - final
    outside = np.abs(error) > band
    if outside[-1]:
        raise ValueError(f"signal is outside the band of {band:g} at the end of the record")
    if not outside.any():
        return 0.0

    last = np.flatnonzero(outside)[-1]
    edge = band if error[last] > 0 else -band
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - t_start)


def endpoint_dnl_inl(levels):
    """Endpoint-fit DNL and INL of an output level per code, in LSB.

    Returns (dnl, inl, lsb). dnl[k] is the step from code k-1 to k, and dnl[0]
    is 0 because code 0 has no step below it.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise ValueError("need at least three levels")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a level is not finite")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb <= 0:
        raise ValueError("the endpoint span is zero or negative")

    inl = (levels - levels[0]) / lsb - np.arange(levels.size)
    dnl = np.zeros(levels.size)
    dnl[1:] = np.diff(levels) / lsb - 1.0
    return dnl, inl, float(lsb)


def endpoint_code_errors(codes, values, full_code=255):
    """Error of each value from the line through codes 0 and full_code, in LSB.

    Where an endpoint code appears more than once, the line runs through the
    mean of its values. Returns (errors, lsb).
    """
    codes = np.asarray(codes)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or values.shape != codes.shape:
        raise ValueError("codes and values must be 1-D arrays of the same length")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    if not (np.any(codes == 0) and np.any(codes == full_code)):
        raise ValueError(f"codes 0 and {full_code} are both needed for the endpoint line")

    zero = float(np.mean(values[codes == 0]))
    full = float(np.mean(values[codes == full_code]))
    lsb = (full - zero) / full_code
    if lsb <= 0:
        raise ValueError("the endpoint span is zero or negative")
    errors = (values - zero) / lsb - codes
    return errors, lsb


def sfdr_dbc(samples):
    """SFDR of a coherent record in dB, from its one-sided magnitude spectrum.

    The mean is removed and no window function is applied. The fundamental is
    the largest bin above DC, and the spur the largest other bin up to N/2.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise ValueError("SFDR needs a record of at least 16 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a sample is not finite")

    count = samples.size
    magnitude = np.abs(np.fft.rfft(samples - samples.mean())) / count
    # One-sided: every bin but DC and the Nyquist bin of an even record holds
    # both the positive and the negative frequency.
    magnitude[1:] *= 2
    if count % 2 == 0:
        magnitude[-1] /= 2

    bins = magnitude[1:]
    fundamental = int(np.argmax(bins))
    spurs = np.delete(bins, fundamental)
    if bins[fundamental] <= 0:
        raise ValueError("the record has no signal above DC")
    if spurs.max() <= 0:
        raise ValueError("the record has no spur, so SFDR is unbounded")
    return float(20 * np.log10(bins[fundamental] / spurs.max()))


def rail_margin(v, rail):
    """Distance of each sample from the nearer of 0 and rail."""
    v = np.asarray(v, dtype=float)
    return np.minimum(np.abs(v), np.abs(v - rail))


def falling_edges(t, y, level, t_start):
    """Times after t_start at which y falls through level, interpolated between samples."""
    t, y = _record(t, y)
    above = y > level
    edges = np.flatnonzero(above[:-1] & ~above[1:])
    times = t[edges] + (y[edges] - level) / (y[edges] - y[edges + 1]) * (t[edges + 1] - t[edges])
    return times[times > t_start]


def crossings(t, y, level, t_start, t_stop):
    """Times within (t_start, t_stop] at which y crosses level, either way, interpolated."""
    t, y = _record(t, y)
    above = y > level
    edges = np.flatnonzero(above[:-1] != above[1:])
    times = t[edges] + (level - y[edges]) / (y[edges + 1] - y[edges]) * (t[edges + 1] - t[edges])
    return times[(times > t_start) & (times <= t_stop)]


def decay_time_constant(t, y, t_start, t_stop, final, upper, lower):
    """Time constant of the exponential tail in which |y - final| falls from upper to lower.

    The tail starts where the error last exceeds upper and ends where it
    first drops below lower after that. It must hold at least five samples,
    keep one sign, and fit a straight line in log(error) with r^2 of 0.98 or
    more. Anything else raises ValueError.
    """
    upper = _positive("upper", upper)
    lower = _positive("lower", lower)
    if lower >= upper:
        raise ValueError("the lower error bound must be below the upper one")
    times, values = clip_record(t, y, t_start, t_stop)
    error = values - final
    size = np.abs(error)

    above = np.flatnonzero(size > upper)
    if not above.size:
        raise ValueError(f"the error never exceeds {upper:g}, so there is no tail to fit")
    first = above[-1]
    below = np.flatnonzero(size[first:] < lower)
    if not below.size:
        raise ValueError(f"the error never falls below {lower:g} after its tail starts")
    last = first + below[0]

    start = np.interp(upper, size[first:first + 2][::-1], times[first:first + 2][::-1])
    stop = np.interp(lower, size[last - 1:last + 1][::-1], times[last - 1:last + 1][::-1])
    inside = np.count_nonzero((times >= start) & (times <= stop))
    if inside < 5:
        raise ValueError(f"the tail holds {inside} samples, and a fit needs at least five")

    grid = np.linspace(start, stop, 64)
    tail = np.interp(grid, times, error)
    if not (np.all(tail > 0) or np.all(tail < 0)):
        raise ValueError("the error changes sign within its tail")
    logs = np.log(np.abs(tail))
    slope, intercept = np.polyfit(grid, logs, 1)
    residual = logs - (slope * grid + intercept)
    fit = 1 - np.sum(residual ** 2) / np.sum((logs - logs.mean()) ** 2)
    if slope >= 0:
        raise ValueError("the error does not decay within its tail")
    if fit < 0.98:
        raise ValueError(f"the tail is not exponential (r^2 of {fit:.3f})")
    return float(-1 / slope)
