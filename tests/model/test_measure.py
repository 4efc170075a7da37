import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "model"))
import measure  # noqa: E402

RATE = 1.25e9


def ring_log(ratio, ui=200e3, lock_at_ui=50e3, word_ui=16):
    """Log of a ring at ratio x rate/2, locked from lock_at_ui on."""
    t = np.arange(0, ui, word_ui) / RATE
    f = ratio * RATE / 2
    n = len(t)
    return {"t": t, "period": t * f, "freq_lock": (t * RATE >= lock_at_ui).astype(float),
            "state": np.full(n, 2.0), "tracking": np.zeros(n)}


@pytest.mark.parametrize("ppm", [1000.0, -1000.0, 250.0])
def test_freq_error_known_offset(ppm):
    log = ring_log(1 + ppm * 1e-6)
    assert measure.freq_error_ppm(log, RATE, 8192) == pytest.approx(abs(ppm), rel=1e-3)


def test_freq_error_failures():
    never = ring_log(1.0, lock_at_ui=1e9)
    assert measure.freq_error_ppm(never, RATE, 8192) == measure.FAILED
    restart = ring_log(1.0)
    restart["state"][(restart["t"] * RATE > 55e3) & (restart["t"] * RATE < 56e3)] = 1
    assert measure.freq_error_ppm(restart, RATE, 8192) == measure.FAILED
    late = ring_log(1.0, lock_at_ui=195e3)
    assert measure.freq_error_ppm(late, RATE, 8192) == measure.FAILED


def test_worst_in_both_orders():
    assert measure.worst([120.0, 640.0]) == 640.0
    assert measure.worst([640.0, 120.0]) == 640.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])


@pytest.mark.parametrize("values", [[120.0, math.nan], [math.nan, 120.0], [120.0, math.nan, 640.0],
                                    [math.nan], [math.nan, math.nan], [120.0, math.inf],
                                    [np.float64(120.0), np.float64("nan")]])
def test_worst_fails_on_any_nan(values):
    assert measure.worst(values) == measure.FAILED
    assert measure.worst(values[::-1]) == measure.FAILED


def test_worst_keeps_a_failed_figure():
    assert measure.worst([measure.FAILED, 120.0]) == measure.FAILED
    assert measure.worst([120.0, measure.FAILED]) == measure.FAILED


@pytest.mark.parametrize("ratio, expected", [(1.0, False), (0.95, False), (0.89, True), (1.11, True), (2.0, True)])
def test_harmonic(ratio, expected):
    assert measure.harmonic(ring_log(ratio), RATE) is expected


def jtf_log(gain, freq, delay_ui=0.0, slip_at=None, ui=300e3):
    t = np.arange(0, ui, 16) / RATE
    track = (t * RATE >= 10e3).astype(float)
    sj = 0.02 * np.sin(2 * np.pi * freq * t) * track
    rec = gain * 0.02 * np.sin(2 * np.pi * freq * (t - delay_ui / RATE)) * track + 0.3
    if slip_at is not None:
        rec = rec + (t * RATE > slip_at)
    return {"t": t, "tracking": track, "phase": rec, "sj": sj}


@pytest.mark.parametrize("gain", [0.5, 1.0, 1.3])
def test_jtf_gain_known(gain):
    f = RATE / 1000
    assert measure.jtf_gain(jtf_log(gain, f, delay_ui=137), RATE, f, 5000) == pytest.approx(gain, rel=0.01)


def test_jtf_gain_slip_and_no_tracking():
    f = RATE / 1000
    assert measure.jtf_gain(jtf_log(1.0, f, slip_at=100e3), RATE, f, 5000) is None
    log = jtf_log(1.0, f)
    log["tracking"][:] = 0
    assert measure.jtf_gain(log, RATE, f, 5000) is None


def first_order(tones, f3):
    return [1 / math.sqrt(1 + (f / f3) ** 2) for f in tones]


@pytest.mark.parametrize("target", [0.8, 1.0, 1.2])
def test_bandwidth_ratio_first_order(target):
    tones = RATE / 4000 * 16.0 ** (np.arange(8) / 7)
    gains = first_order(tones, target * RATE / 1000)
    assert measure.bandwidth_ratio(tones, gains, RATE) == pytest.approx(target, rel=0.03)
    assert measure.bandwidth_ratio(tones[::-1], gains[::-1], RATE) == pytest.approx(target, rel=0.03)


def test_bandwidth_ratio_none():
    tones = RATE / 4000 * 16.0 ** (np.arange(8) / 7)
    assert measure.bandwidth_ratio(tones, [1.0] * 8, RATE) == 0.0
    gains = first_order(tones, RATE / 1000)
    gains[3] = None
    assert measure.bandwidth_ratio(tones, gains, RATE) == 0.0


def test_eye_height_known():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    delay = 0.7e-9
    times = delay + (np.arange(8) + 0.5) / RATE
    volts = np.array([-0.18, 0.15, 0.2, -0.1, 0.19, -0.16, -0.2, 0.17])
    assert measure.eye_height(times, volts, RATE, delay, bits, 0, 8) == pytest.approx(250.0)
    assert measure.eye_height(times, volts, RATE, delay, bits, 2, 4) == pytest.approx(290.0)
    with pytest.raises(measure.MeasureError):
        measure.eye_height(times, volts, RATE, delay, bits, 1, 2)


def test_peak_db():
    assert measure.peak_db([0.5, 1.25, 0.9]) == pytest.approx(20 * math.log10(1.25))
    assert math.isnan(measure.peak_db([0.5, None, 0.9]))
    assert math.isnan(measure.peak_db([]))


def track_log(track_from_ui, ui=100e3, word_ui=16, ratio=1.0):
    t = np.arange(0, ui, word_ui) / RATE
    return {"t": t, "period": t * ratio * RATE / 2, "tracking": (t * RATE >= track_from_ui).astype(float)}


@pytest.mark.parametrize("start", [0.0, 16.0, 40000.0, 99984.0])
def test_lock_ui_known(start):
    assert measure.lock_ui(track_log(start), RATE) == pytest.approx(start)


def test_lock_ui_takes_the_first_tracking_word():
    log = track_log(40000.0)
    log["tracking"][(log["t"] * RATE > 60000) & (log["t"] * RATE < 61000)] = 0
    assert measure.lock_ui(log, RATE) == pytest.approx(40000.0)


def test_lock_ui_never_tracking_fails():
    assert measure.lock_ui(track_log(1e9), RATE) == measure.FAILED


@pytest.mark.parametrize("spoil", ["no tracking", "no t", "nan t", "empty", "short tracking"])
def test_lock_ui_garbled_fails(spoil):
    log = track_log(40000.0)
    if spoil == "no tracking":
        del log["tracking"]
    elif spoil == "no t":
        del log["t"]
    elif spoil == "nan t":
        log["t"][10] = np.nan
    elif spoil == "empty":
        log = {"t": np.array([]), "tracking": np.array([])}
    else:
        log["tracking"] = log["tracking"][:-5]
    with pytest.raises(measure.MeasureError):
        measure.lock_ui(log, RATE)


def test_tracking_window_known():
    log = track_log(40000.0)
    window = measure.tracking_window(log, RATE, 8192)
    ui = log["t"][window] * RATE
    assert ui[0] == pytest.approx(100e3 - 16 - 8192, abs=16) and ui[-1] == pytest.approx(100e3 - 16)
    assert np.all(np.diff(window) == 1)


@pytest.mark.parametrize("gap_ui", [95000.0, 99984.0])
def test_tracking_window_with_a_gap_is_none(gap_ui):
    log = track_log(40000.0)
    log["tracking"][np.argmin(abs(log["t"] * RATE - gap_ui))] = 0
    assert measure.tracking_window(log, RATE, 8192) is None


def test_tracking_window_late_or_short_is_none():
    assert measure.tracking_window(track_log(95000.0), RATE, 8192) is None
    assert measure.tracking_window(track_log(0.0, ui=4096), RATE, 8192) is None


@pytest.mark.parametrize("spoil", ["no tracking", "nan tracking"])
def test_tracking_window_garbled_fails(spoil):
    log = track_log(0.0)
    if spoil == "no tracking":
        del log["tracking"]
    else:
        log["tracking"][-1] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.tracking_window(log, RATE, 8192)


@pytest.mark.parametrize("ratio", [1.0, 1.002, 0.5, 2.0])
def test_final_frequency_known(ratio):
    log = track_log(0.0, ratio=ratio)
    assert measure.final_frequency(log, RATE) == pytest.approx(ratio * RATE / 2, rel=1e-9)


def test_final_frequency_reads_the_end_only():
    t = np.arange(0, 100e3, 16) / RATE
    f = np.where(t * RATE < 90e3, 0.4, 0.5) * RATE
    log = {"t": t, "period": np.concatenate([[0], np.cumsum(np.diff(t) * f[1:])])}
    assert measure.final_frequency(log, RATE, 4096) == pytest.approx(0.5 * RATE, rel=1e-9)


@pytest.mark.parametrize("spoil", ["short", "no period", "nan period", "unequal"])
def test_final_frequency_garbled_fails(spoil):
    log = track_log(0.0)
    if spoil == "short":
        log = track_log(0.0, ui=512)
    elif spoil == "no period":
        del log["period"]
    elif spoil == "nan period":
        log["period"][-3] = np.nan
    else:
        log["period"] = log["period"][1:]
    with pytest.raises(measure.MeasureError):
        measure.final_frequency(log, RATE)


def step(v, v0=-0.2, dt=5e-12):
    return {"step_v": np.asarray(v, dtype=float), "step_v0": v0, "step_dt": dt}


def test_t50_known():
    v = np.concatenate([np.full(100, -0.2), np.linspace(-0.2, 0.2, 201), np.full(50, 0.2)])
    # mid level 0 is first reached 100 points into the ramp
    assert measure.t50(step(v)) == pytest.approx(200 * 5e-12)
    assert measure.t50(step(v, dt=1e-12)) == pytest.approx(200 * 1e-12)


def test_t50_first_crossing_of_a_ringing_step():
    v = [-0.2, -0.1, 0.05, -0.02, 0.1, 0.2]
    assert measure.t50(step(v)) == pytest.approx(2 * 5e-12)


@pytest.mark.parametrize("v, v0, dt", [([0.2, 0.1, -0.2], -0.2, 5e-12), ([-0.2], -0.2, 5e-12),
                                       ([-0.2, np.nan, 0.2], -0.2, 5e-12), ([-0.2, 0.0, 0.2], -0.2, 0.0),
                                       ([-0.2, 0.0, 0.2], np.nan, 5e-12)])
def test_t50_garbled_fails(v, v0, dt):
    with pytest.raises(measure.MeasureError):
        measure.t50(step(v, v0, dt))
