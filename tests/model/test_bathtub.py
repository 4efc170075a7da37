import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import bathtub  # noqa: E402

UI = 800e-12
DT = 5e-12


def step_params(tail=None, v0=-0.2, v1=0.2, points=400, rise_at=100):
    """A sharp step at rise_at points, with an optional late part of the step (fraction, delay in UI)."""
    g = np.zeros(points)
    g[rise_at:] = 1.0
    if tail is not None:
        fraction, delay_ui = tail
        g[rise_at:] = 1.0 - fraction
        g[rise_at + int(round(delay_ui * UI / DT)):] = 1.0
    return {"step_v": v0 + (v1 - v0) * g, "step_v0": v0, "step_dt": DT}


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def test_no_isi_no_jitter_is_the_noise_tail():
    phases = np.array([0.3, 0.5, 0.7])
    ber = bathtub.voltage_ber(step_params(), UI, phases, noise_v=0.05)
    assert ber == pytest.approx([q(0.2 / 0.05)] * 3, rel=1e-6)


def test_one_post_cursor_opens_and_closes_by_its_size():
    # a late part of 20 % one UI after the edge: the main cursor 0.8, one post-cursor 0.2
    phases = np.array([0.5])
    noise = 0.02
    ber = bathtub.voltage_ber(step_params(tail=(0.2, 1.0)), UI, phases, noise)
    expected = 0.5 * (q(0.2 * (0.8 - 0.2) / noise) + q(0.2 * (0.8 + 0.2) / noise))
    assert ber[0] == pytest.approx(expected, rel=1e-3)


def test_jitter_alone_gives_the_gaussian_edges():
    phases = np.arange(-1.0, 2.0 + 1e-9, bathtub.PHASE_STEP)
    sharp = bathtub.voltage_ber(step_params(), UI, phases, noise_v=1e-6)
    sigma = 0.05
    ber = bathtub.with_jitter(phases, sharp, sigma)
    for phase in (0.1, 0.2, 0.35):
        k = int(np.argmin(np.abs(phases - phase)))
        # sampled before the edge: the previous bit, wrong half the time
        expected = 0.5 * q(phase / sigma) + 0.5 * q((1 - phase) / sigma)
        assert ber[k] == pytest.approx(expected, rel=0.05)


def test_opening_is_the_width_below_the_target_both_sides():
    from scipy.stats import norm
    phases = np.arange(-1.0, 2.0 + 1e-9, bathtub.PHASE_STEP)
    reach = norm.isf(2e-12)
    sigma = 0.04
    ber = np.array([0.5 * q(p / sigma) + 0.5 * q((1 - p) / sigma) for p in phases])
    width, centre = bathtub.opening(phases, ber, 1e-12)
    assert width == pytest.approx(1 - 2 * reach * sigma, abs=0.002)
    assert centre == pytest.approx(0.5, abs=0.002)
    skewed = np.array([0.5 * q(p / sigma) + 0.5 * q((1 - p) / (2 * sigma)) for p in phases])
    width, centre = bathtub.opening(phases, skewed, 1e-12)
    assert width == pytest.approx(1 - 3 * reach * sigma, abs=0.002)
    assert centre == pytest.approx(0.5 + 0.5 * (reach * sigma - 2 * reach * sigma), abs=0.002)


def test_a_closed_eye_has_no_opening():
    phases = np.arange(-1.0, 2.0 + 1e-9, bathtub.PHASE_STEP)
    assert bathtub.opening(phases, np.full(len(phases), 1e-3), 1e-12)[0] == 0.0


def test_a_step_without_a_crossing_fails():
    p = step_params()
    p["step_v"] = np.full(400, 0.2)
    with pytest.raises(bathtub.BathtubError):
        bathtub.normalised_step(p)
