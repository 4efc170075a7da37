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
