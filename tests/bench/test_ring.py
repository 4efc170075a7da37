import numpy as np
import pytest

import ring
import wk

VDD = 1.8


def clock(t, f, t0=0.0, edge=40e-12):
    """0..VDD square wave at f whose rising 50 % points fall at t0 + k / f."""
    period = 1 / f
    phase = np.mod(t - t0 + edge / 2, period)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


# measure_f

@pytest.mark.parametrize("f", [195.8e6, 625e6, 737.5e6])
def test_measure_f_known_frequency(f):
    t = np.arange(0, ring.SETTLE + 20 / f, 2e-12)
    vring = 0.7 + 0.05 * np.sin(2 * np.pi * f * t)
    fm, vm = ring.measure_f(t, clock(t, f, 0.13e-9), vring, VDD, "test")
    assert fm == pytest.approx(f, rel=2e-5)
    assert vm == pytest.approx(0.7, abs=2e-4)


def test_measure_f_ignores_the_settling_part():
    f = 500e6
    t = np.arange(0, ring.SETTLE + 20 / f, 2e-12)
    ck = np.where(t < ring.SETTLE - 1e-9, clock(t, 220e6), clock(t, f, 0.05e-9))
    vring = np.where(t < ring.SETTLE - 1e-9, 1.2, 0.65)
    fm, vm = ring.measure_f(t, ck, vring, VDD, "test")
    assert fm == pytest.approx(f, rel=2e-5)
    assert vm == pytest.approx(0.65, abs=1e-6)


def test_measure_f_counts_rising_edges_at_half_supply():
    # a duty cycle away from 50 % moves no rising edge
    f = 400e6
    t = np.arange(0, ring.SETTLE + 20 / f, 2e-12)
    ck = np.where(np.mod(t, 1 / f) < 0.3 / f, VDD, 0.0)
    assert ring.measure_f(t, ck, np.zeros(len(t)), VDD, "test")[0] == pytest.approx(f, rel=1e-4)


def test_measure_f_stopped_ring_fails():
    t = np.arange(0, 40e-9, 2e-12)
    with pytest.raises(wk.BenchError):
        ring.measure_f(t, np.full(len(t), VDD / 2 + 0.1), np.zeros(len(t)), VDD, "test")


def test_measure_f_too_few_cycles_fails():
    f = 500e6
    t = np.arange(0, ring.SETTLE + (ring.MIN_CYCLES - 1) / f, 2e-12)
    with pytest.raises(wk.BenchError):
        ring.measure_f(t, clock(t, f, 0.1e-9), np.zeros(len(t)), VDD, "test")


def test_measure_f_ring_that_stops_after_settling_fails():
    f = 500e6
    t = np.arange(0, ring.SETTLE + 20 / f, 2e-12)
    ck = np.where(t < ring.SETTLE + 4 / f, clock(t, f, 0.1e-9), 0.0)
    with pytest.raises(wk.BenchError):
        ring.measure_f(t, ck, np.zeros(len(t)), VDD, "test")


# alpha and the table's curve

@pytest.mark.parametrize("alpha", [0.92, 1.05])
def test_curve_alpha_of_a_power_law(alpha):
    currents = np.exp(np.linspace(np.log(0.4e-3), np.log(1.9e-3), 12))
    f = 625e6 * (currents / 1e-3) ** alpha
    v = 0.6 + 0.1 * currents / 1e-3
    curve = ring.Curve(currents, f, v)
    probe = np.exp(np.linspace(np.log(0.5e-3), np.log(1.8e-3), 30))
    assert np.allclose(curve.alpha(probe), alpha, atol=1e-6)
    assert np.allclose(curve.freq(probe), 625e6 * (probe / 1e-3) ** alpha, rtol=1e-6)
    assert np.allclose(curve.vring(currents), v, atol=1e-9)


def test_curve_alpha_sign_of_a_falling_curve():
    currents = np.linspace(0.5e-3, 1.5e-3, 12)
    curve = ring.Curve(currents, 1e9 * (currents / 1e-3) ** -0.5, np.ones(12))
    assert np.allclose(curve.alpha(currents), -0.5, atol=1e-6)


def test_curve_alpha_varies_with_current():
    # f = k I^a e^(b I): alpha = a + b I, which the spline must follow, low end and high end
    currents = np.exp(np.linspace(np.log(0.4e-3), np.log(1.9e-3), 12))
    a, b = 0.9, 60.0
    f = 600e6 * (currents / 1e-3) ** a * np.exp(b * (currents - 1e-3))
    curve = ring.Curve(currents, f, np.zeros(12))
    for i in (0.5e-3, 1.7e-3):
        assert curve.alpha(i) == pytest.approx(a + b * i, abs=2e-3)


def test_curve_order_of_points_does_not_matter():
    currents = np.exp(np.linspace(np.log(0.4e-3), np.log(1.9e-3), 12))
    f = 625e6 * (currents / 1e-3) ** 0.97
    rev = ring.Curve(currents[::-1], f[::-1], np.zeros(12))
    assert rev.alpha(1e-3) == pytest.approx(0.97, abs=1e-6)


# code nearest a target

@pytest.mark.parametrize("fc, target, code", [
    ([600e6, 620e6, 627e6, 640e6], 625e6, 2),
    ([600e6, 624e6, 631e6, 640e6], 625e6, 1),
    ([640e6, 627e6, 620e6, 600e6], 625e6, 1),
])
def test_nearest_code(fc, target, code):
    assert ring.nearest_code(np.array(fc), target) == code


# the figures of a whole ring bench run, on a synthetic clock generator

class Synthetic:
    """A clock generator with f = k I^a e^(b (I - 1 mA)), so alpha = a + b I, a DAC whose
    codes step by a constant ratio except one wider step, and a proportional path whose
    gain is off nominal by kp at one pstep."""

    def __init__(self, b=40.0, wide_code=70, kp=(1.0, 1.0, 0.9, 1.0, 1.0), f00_drift=None,
                 direct_err=(2e-4, -5e-4), icode_gain=0.0012):
        self.a, self.b = 0.97, b
        self.i = 0.35e-3 * (1.8 / 0.35) ** (np.arange(128) / 127)
        self.i[wide_code:] *= 1.004
        self.kp = kp
        self.f00_drift = f00_drift or {}
        self.direct_err = dict(zip((0, 127), direct_err))
        self.icode_gain = icode_gain

    def f(self, i):
        return 560e6 * (i / 1e-3) ** self.a * np.exp(self.b * (i - 1e-3))

    def curve(self):
        currents = np.exp(np.linspace(np.log(0.3e-3), np.log(2.0e-3), 12))
        return ring.Curve(currents, self.f(currents), 0.6 + 0.1 * currents / 1e-3)

    def table(self, ctx, log=print, npts=12, refine=True):
        curve = self.curve()
        return self.i.copy(), curve.freq(self.i), curve

    def check_deck(self, ctx, codes, f_guess):
        curve = self.curve()
        return np.array([curve.freq(self.i[c]) * (1 + self.direct_err.get(c, 0.0)) for c in codes])

    def dac_deck(self, ctx, points):
        out = []
        for fc, ic, ps, ea, la, vr in points:
            i00 = self.i[fc] * (1 + (ic - 64) * self.icode_gain) * (1 + self.f00_drift.get((fc, ps), 0.0))
            # kp times the nominal step, split between early and late
            half = 0.5 * self.kp[ps] * (2.0 ** -ps / 80) / (1 + 1 / 32 + 1 / 80)
            out.append(i00 * (1 + (la - ea) * half))
        return np.array(out)


def run_ring(monkeypatch, capsys, tmp_path, synthetic):
    import sys
    import types
    monkeypatch.setattr(ring.wk, "Context", lambda *a, **k: types.SimpleNamespace(
        dir=str(tmp_path), vdd=VDD, corner="tt"))
    monkeypatch.setattr(ring, "table", synthetic.table)
    monkeypatch.setattr(ring, "check_deck", synthetic.check_deck)
    monkeypatch.setattr(ring, "dac_deck", synthetic.dac_deck)
    monkeypatch.setattr(sys, "argv", ["ring.py", "--corner", "tt"])
    ring.main()
    return wk.figures(capsys.readouterr().out)


def current_at(synthetic, f):
    from scipy.optimize import brentq
    return brentq(lambda i: synthetic.f(i) - f, 0.2e-3, 3e-3)


@pytest.mark.parametrize("b", [40.0, -40.0])
def test_ring_main_alpha_over_the_half_rate_range(monkeypatch, capsys, tmp_path, b):
    s = Synthetic(b=b)
    fig = run_ring(monkeypatch, capsys, tmp_path, s)
    ends = [s.a + b * current_at(s, f) for f in (250e6, 625e6)]
    assert fig["alpha_min"] == pytest.approx(min(ends), abs=2e-3)
    assert fig["alpha_max"] == pytest.approx(max(ends), abs=2e-3)


@pytest.mark.parametrize("wide_code", [20, 110])
def test_ring_main_steps_and_span(monkeypatch, capsys, tmp_path, wide_code):
    s = Synthetic(wide_code=wide_code)
    fig = run_ring(monkeypatch, capsys, tmp_path, s)
    f = s.curve().freq(s.i)
    steps = 100 * (f[1:] / f[:-1] - 1)
    assert fig["max_step_pct"] == pytest.approx(steps[wide_code - 1], abs=1e-3)
    assert fig["min_step_pct"] == pytest.approx(np.delete(steps, wide_code - 1).min(), abs=1e-3)
    # the span comes from the direct transients, not from the table
    assert fig["f_min_mhz"] == pytest.approx(f[0] * (1 + 2e-4) / 1e6, abs=1e-3)
    assert fig["f_max_mhz"] == pytest.approx(f[127] * (1 - 5e-4) / 1e6, abs=1e-3)


@pytest.mark.parametrize("errs", [(2e-4, -5e-4), (-5e-4, 2e-4), (5e-4, -2e-4), (-2e-4, 5e-4)])
def test_ring_main_composite_error_is_the_worst(monkeypatch, capsys, tmp_path, errs):
    fig = run_ring(monkeypatch, capsys, tmp_path, Synthetic(direct_err=errs))
    expect = 100 * max(abs(1 / (1 + e) - 1) for e in errs)
    assert fig["composite_err_pct"] == pytest.approx(expect, rel=1e-3)


@pytest.mark.parametrize("kp", [(1.0, 1.0, 0.9, 1.0, 1.0), (1.1, 1.0, 1.0, 1.0, 0.95)])
def test_ring_main_proportional_gain(monkeypatch, capsys, tmp_path, kp):
    fig = run_ring(monkeypatch, capsys, tmp_path, Synthetic(kp=kp))
    assert fig["kp_ratio_min"] == pytest.approx(min(kp), abs=2e-3)
    assert fig["kp_ratio_max"] == pytest.approx(max(kp), abs=2e-3)


@pytest.mark.parametrize("drift", [{1: -1e-3, 3: 1e-3}, {0: 1e-3, 4: -0.5e-3}])
def test_ring_main_f00_spread(monkeypatch, capsys, tmp_path, drift):
    s = Synthetic()
    code = ring.nearest_code(s.curve().freq(s.i), 0.4e9)
    s.f00_drift = {(code, k): d for k, d in drift.items()}
    fig = run_ring(monkeypatch, capsys, tmp_path, s)
    f00 = [s.f(s.i[code] * (1 + drift.get(k, 0.0))) for k in range(5)]
    expect = 100 * (max(f00) - min(f00)) / np.mean(f00)
    assert fig["f00_spread_pct"] == pytest.approx(expect, rel=0.02)


def test_ring_main_f00_spread_of_a_clean_path(monkeypatch, capsys, tmp_path):
    assert run_ring(monkeypatch, capsys, tmp_path, Synthetic())["f00_spread_pct"] < 1e-6


def test_ring_main_k_fi(monkeypatch, capsys, tmp_path):
    s = Synthetic(icode_gain=0.0012)
    fig = run_ring(monkeypatch, capsys, tmp_path, s)
    curve = s.curve()
    code = ring.nearest_code(curve.freq(s.i), 0.625e9)
    step = curve.freq(s.i[code + 1]) - curve.freq(s.i[code])
    lsb = (curve.freq(s.i[code] * (1 + 0.0012)) - curve.freq(s.i[code] * (1 - 0.0012))) / 2
    assert fig["k_fi"] == pytest.approx(step / lsb, rel=1e-3)


# the DAC decks' own checks

def fake_ctx(tmp_path):
    import types
    return types.SimpleNamespace(dir=str(tmp_path), vdd=VDD, corner="tt", includes=lambda: "")


def write_sweep(tmp_path, codes, currents):
    import os
    np.savetxt(os.path.join(tmp_path, "dac_sweep.txt"), np.column_stack([codes, currents]))


def test_dac_sweep_reads_128_codes(monkeypatch, tmp_path):
    monkeypatch.setattr(ring.wk, "run", lambda ctx, name, text: "bench-done")
    currents = 0.466e-3 * 1.0105 ** np.arange(128)
    write_sweep(tmp_path, np.arange(128), currents)
    assert np.allclose(ring.dac_sweep(fake_ctx(tmp_path), [0.7] * 128), currents)


@pytest.mark.parametrize("codes", [np.arange(127), np.arange(1, 129), np.r_[0:64, 65:129]])
def test_dac_sweep_wrong_codes_fail(monkeypatch, tmp_path, codes):
    monkeypatch.setattr(ring.wk, "run", lambda ctx, name, text: "bench-done")
    write_sweep(tmp_path, codes, np.full(len(codes), 1e-3))
    with pytest.raises(wk.BenchError):
        ring.dac_sweep(fake_ctx(tmp_path), [0.7] * 128)


def test_dac_deck_missing_point_fails(monkeypatch, tmp_path):
    points = [(111, 64, k, 0, 0, 0.75) for k in range(3)]
    monkeypatch.setattr(ring.wk, "run", lambda ctx, name, text:
                        "iring_0 = 1e-3\niring_2 = 1.1e-3\nbench-done\n")
    with pytest.raises(wk.BenchError):
        ring.dac_deck(fake_ctx(tmp_path), points)
    monkeypatch.setattr(ring.wk, "run", lambda ctx, name, text:
                        "iring_0 = 1e-3\niring_1 = 1.05e-3\niring_2 = 1.1e-3\nbench-done\n")
    assert np.allclose(ring.dac_deck(fake_ctx(tmp_path), points), [1e-3, 1.05e-3, 1.1e-3])


def test_table_code_without_current_fails(monkeypatch, tmp_path):
    currents = 0.466e-3 * 1.0105 ** np.arange(128)
    currents[40] = 0.0
    monkeypatch.setattr(ring, "dac_sweep", lambda ctx, vring: currents)
    with pytest.raises(wk.BenchError):
        ring.table(fake_ctx(tmp_path))
