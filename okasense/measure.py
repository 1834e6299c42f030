import math

import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape ({t.shape} and {v.shape})")
    if len(t) < 2:
        raise MeasureError("fewer than two samples")
    return t, v


def settling_time(t, v, t_start, tol, final=None, hold=None):
    """Seconds after t_start until v enters the band final +/- tol and stays in it.

    final defaults to the last sample. The record must end with the signal in
    the band for at least hold seconds (a tenth of the window by default),
    because a signal that only reaches the band at the end of the record has
    not been seen to settle.
    """
    t, v = _arrays(t, v)
    if not tol > 0:
        raise MeasureError(f"tolerance must be positive, got {tol}")

    window = t >= t_start
    if window.sum() < 2:
        raise MeasureError(f"record ends at {t[-1]:g} s, before the start {t_start:g} s")
    time = t[window]
    error = v[window] - (v[window][-1] if final is None else final)
    if hold is None:
        hold = 0.1 * (time[-1] - t_start)

    outside = np.abs(error) > tol
    if outside[-1]:
        raise MeasureError(f"not settled: last sample is {error[-1]:.4g} from final, tolerance {tol:.4g}")

    if not outside.any():
        settled = time[0]
    else:
        last = int(np.nonzero(outside)[0][-1])
        bound = math.copysign(tol, error[last])
        fraction = (error[last] - bound) / (error[last] - error[last + 1])
        settled = time[last] + fraction * (time[last + 1] - time[last])

    if time[-1] - settled < hold:
        raise MeasureError(f"not settled: signal enters the band at {settled:g} s, "
                           f"{time[-1] - settled:.3g} s before the end of the record")
    return settled - t_start


def high_from(t, v, threshold, t_start):
    """Time after t_start from which v stays above threshold to the end of the record."""
    t, v = _arrays(t, v)
    window = t >= t_start
    time = t[window]
    level = v[window]
    if len(time) == 0 or level[-1] <= threshold:
        raise MeasureError(f"signal is not above {threshold:g} at the end of the record")

    low = np.nonzero(level <= threshold)[0]
    if len(low) == 0:
        return 0.0
    last = int(low[-1])
    fraction = (threshold - level[last]) / (level[last + 1] - level[last])
    return time[last] + fraction * (time[last + 1] - time[last]) - t_start


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upwards (rising) or downwards, interpolated."""
    t, v = _arrays(t, v)
    above = v > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    edges = edges[above[edges + 1] == rising]
    fraction = (level - v[edges]) / (v[edges + 1] - v[edges])
    return t[edges] + fraction * (t[edges + 1] - t[edges])


def rail_margin(t, v, vdd, t_from, t_to):
    """Least distance of v from VSS (0 V) and from vdd in the window t_from..t_to."""
    t, v = _arrays(t, v)
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    window = (t >= t_from) & (t <= t_to)
    if not window.any():
        raise MeasureError(f"no samples between {t_from:g} s and {t_to:g} s")

    from_ground = v[window].min()
    from_supply = (vdd[window] - v[window]).min()
    return float(min(from_ground, from_supply))


def phase_margin(f, loop_gain):
    """Phase margin (degrees) and unity-gain frequency of a loop gain T.

    T must be positive real and above 1 at the lowest frequency, the
    convention in which the closed loop is A/(1+T).
    """
    f, gain = _arrays(f, loop_gain)
    gain = gain.astype(complex)
    if (np.diff(f) <= 0).any() or f[0] <= 0:
        raise MeasureError("frequency must be positive and increasing")
    if gain[0].real <= 0:
        raise MeasureError(f"loop gain at {f[0]:g} Hz is {gain[0]:.3g}, not positive real; check its sign")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {f[0]:g} Hz, no unity crossing")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError(f"loop gain stays above 1 up to {f[-1]:g} Hz, no unity crossing")

    # UNITY CROSSING
    upper = int(below[0])
    lower = upper - 1
    log_f = np.log10(f)
    fraction = math.log10(magnitude[lower]) / (math.log10(magnitude[lower]) - math.log10(magnitude[upper]))
    f_unity = 10 ** (log_f[lower] + fraction * (log_f[upper] - log_f[lower]))

    # PHASE AT CROSSING
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_unity = phase[lower] + fraction * (phase[upper] - phase[lower])
    return 180.0 + phase_unity, f_unity


# WORST CASE PICKERS

SENSES = ("min", "max")


def worst_item(values, sense):
    """(key, value) of the worst entry of a mapping; sense "min" when the least is worst."""
    if sense not in SENSES:
        raise MeasureError(f"sense must be one of {SENSES}, got {sense!r}")
    items = list(values.items())
    if not items:
        raise MeasureError("no values to pick from")
    for key, value in items:
        if not math.isfinite(value):
            raise MeasureError(f"{key} is {value}")

    pick = min if sense == "min" else max
    return pick(items, key=lambda item: item[1])


def worst(values, sense):
    """Worst of a sequence; sense "min" when the least is worst (phase margin), "max" when the largest is (settling)."""
    return worst_item(dict(enumerate(values)), sense)[1]


def least(values):
    return worst(values, "min")


def longest(values):
    return worst(values, "max")


def nonlinearity(current, out, low, high, edge=0.05):
    """Largest deviation of out from its least-squares line over low <= out <= high.

    Returned as a fraction of high - low. The sweep must reach within edge of
    both ends of the window, or a clipped output would go unnoticed.
    """
    current, out = _arrays(current, out)
    full_scale = high - low
    if full_scale <= 0:
        raise MeasureError(f"window {low:g} to {high:g} V is empty")
    window = (out >= low) & (out <= high)
    if window.sum() < 10:
        raise MeasureError(f"only {window.sum()} points lie between {low:g} and {high:g} V")
    inside = out[window]
    if inside.min() > low + edge * full_scale or inside.max() < high - edge * full_scale:
        raise MeasureError(f"the sweep covers {inside.min():.4g} to {inside.max():.4g} V, "
                           f"not the whole window {low:g} to {high:g} V")

    slope, intercept = np.polyfit(current[window], inside, 1)
    deviation = inside - (slope * current[window] + intercept)
    return float(np.max(np.abs(deviation)) / full_scale)
