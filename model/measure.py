"""Figures of the model runs, as the architecture defines them (section 5)."""
import math

import numpy as np

FAILED = 1.0e6
HALF_POWER_DB = 20 * math.log10(1 / math.sqrt(2))
SLIP_UI = 0.5


class MeasureError(Exception):
    pass


def worst(values):
    """Largest of the figures (errors, lock times), or FAILED when one is nan or infinite.
    A run with none fails."""
    if len(values) == 0:
        raise MeasureError("no runs to take the worst of")
    if not all(math.isfinite(v) for v in values):
        return FAILED
    return max(values)


def columns(log, names):
    """The named columns of a run log, refused when one is missing, empty, of unequal length or
    not finite."""
    out = []
    for name in names:
        if name not in log:
            raise MeasureError(f"run log without its {name} column")
        values = np.asarray(log[name], dtype=float)
        if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
            raise MeasureError(f"run log with an empty or unreadable {name} column")
        if out and len(values) != len(out[0]):
            raise MeasureError(f"run log whose {name} column has {len(values)} rows, not {len(out[0])}")
        out.append(values)
    return out


def _mean_frequency(log, i0, i1):
    return (log["period"][i1] - log["period"][i0]) / (log["t"][i1] - log["t"][i0])


def freq_error_ppm(log, rate, window_ui):
    """|2 f / rate - 1| over the window after frequency lock; FAILED without lock, on a restart
    or when the run ends inside the window."""
    locked = np.flatnonzero(log["freq_lock"] > 0)
    if len(locked) == 0:
        return FAILED
    i0 = locked[0]
    after = np.flatnonzero(log["t"] >= log["t"][i0] + window_ui / rate)
    if len(after) == 0:
        return FAILED
    i1 = after[0]
    span = slice(i0, i1 + 1)
    if np.any(log["freq_lock"][span] == 0) or np.any(log["state"][span] <= 1):
        return FAILED
    return abs(2 * _mean_frequency(log, i0, i1) / rate - 1) * 1e6


def final_frequency(log, rate, span_ui=1024):
    """Mean frequency of the period count over the last span_ui of the run."""
    t, _ = columns(log, ("t", "period"))
    last = len(t) - 1
    first = np.flatnonzero(t <= t[last] - span_ui / rate)
    if len(first) == 0:
        raise MeasureError("run shorter than the span of its final frequency")
    return _mean_frequency(log, first[-1], last)


def harmonic(log, rate):
    """Final ring frequency more than 10 % from rate/2."""
    return bool(abs(2 * final_frequency(log, rate) / rate - 1) > 0.10)


def lock_ui(log, rate):
    """UI from cold start to tracking; FAILED if it never tracks."""
    t, tracking = columns(log, ("t", "tracking"))
    tracked = np.flatnonzero(tracking > 0)
    if len(tracked) == 0:
        return FAILED
    return t[tracked[0]] * rate


def tracking_window(log, rate, window_ui):
    """Indices of the last window_ui of the run if it tracked throughout, else None."""
    t, tracking = columns(log, ("t", "tracking"))
    inside = np.flatnonzero(t >= t[-1] - window_ui / rate)
    if len(inside) == 0 or t[-1] - t[0] < window_ui / rate or np.any(tracking[inside] == 0):
        return None
    return inside


def dft(values, times, freq):
    """Fourier coefficient at freq of samples on a non-uniform time grid (trapezoid weights)."""
    weights = np.gradient(times)
    return np.sum(values * np.exp(-2j * np.pi * freq * times) * weights)


def jtf_gain(log, rate, freq, settle_ui):
    """|recovered / input| phase at freq over whole periods after settle_ui of tracking;
    None when the run does not track throughout, slips, or holds less than four periods."""
    tracked = np.flatnonzero(log["tracking"] > 0)
    if len(tracked) == 0:
        return None
    first = tracked[0]
    if np.any(log["tracking"][first:] == 0):
        return None
    t = log["t"]
    start = t[first] + settle_ui / rate
    periods = math.floor((t[-1] - start) * freq)
    if periods < 4:
        return None
    inside = (t >= start) & (t < start + periods / freq)
    recovered, applied = log["phase"][inside], log["sj"][inside]
    residual = recovered - applied
    if np.ptp(residual) > SLIP_UI:
        return None
    x_in = dft(applied, t[inside], freq)
    if abs(x_in) == 0:
        return None
    return abs(dft(recovered - np.mean(recovered), t[inside], freq)) / abs(x_in)


def bandwidth_ratio(tones, gains, rate):
    """-3 dB frequency interpolated (log f, dB) between the first bracketing pair, over rate/1000;
    0 when a tone has no gain or no pair brackets -3 dB."""
    if len(tones) != len(gains) or any(g is None or g <= 0 for g in gains):
        return 0.0
    order = np.argsort(tones)
    f = np.asarray(tones, dtype=float)[order]
    db = 20 * np.log10(np.asarray(gains, dtype=float)[order])
    for i in range(len(f) - 1):
        if db[i] >= HALF_POWER_DB > db[i + 1]:
            x = (HALF_POWER_DB - db[i]) / (db[i + 1] - db[i])
            f3 = math.exp(math.log(f[i]) + x * (math.log(f[i + 1]) - math.log(f[i])))
            return f3 / (rate / 1000)
    return 0.0


def peak_db(gains):
    """Largest |H| of the tones, dB; nan when a tone has no gain."""
    if len(gains) == 0 or any(g is None or g <= 0 for g in gains):
        return float("nan")
    return 20 * math.log10(max(gains))


def t50(p):
    """Time at which the step response first reaches its mid level (the model's own rule)."""
    v = np.asarray(p["step_v"], dtype=float)
    v0, dt = float(p["step_v0"]), float(p["step_dt"])
    if v.ndim != 1 or len(v) < 2 or not np.all(np.isfinite(v)) or not math.isfinite(v0) \
            or not math.isfinite(dt) or dt <= 0:
        raise MeasureError("step response: too short, unreadable, or without a positive time step")
    if v[-1] <= v0:
        raise MeasureError("step response: does not rise")
    mid = 0.5 * (v0 + v[-1])
    return dt * int(np.flatnonzero(v >= mid)[0])


def eye_height(times, volts, rate, delay, bits, settle, check):
    """min over ones - max over zeros, mV, of the data samples of bits settle .. settle+check-1."""
    index = np.round((np.asarray(times) - delay) * rate - 0.5).astype(int)
    keep = (index >= settle) & (index < settle + check)
    if index.max(initial=-1) >= len(bits):
        raise MeasureError("eye: more samples than bits")
    values = np.asarray(volts)[keep]
    ones = np.asarray(bits)[index[keep]] == 1
    if not ones.any() or ones.all():
        raise MeasureError("eye: no ones or no zeros in the checked bits")
    return 1000 * (values[ones].min() - values[~ones].max())
