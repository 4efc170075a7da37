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


def test_measure_f_settle_and_min_cycles():
    # three periods of settling and three counted, as the oscillator deck runs
    f = 400e6
    settle, tstop = ring.window(f)
    t = np.arange(0, tstop, 2e-12)
    ck = np.where(t < settle - 0.5 / f, clock(t, 150e6), clock(t, f, 0.21e-9))
    fm, _ = ring.measure_f(t, ck, np.zeros(len(t)), VDD, "test", settle=settle, min_cycles=ring.COUNT_PERIODS)
    assert fm == pytest.approx(f, rel=2e-5)
    with pytest.raises(wk.BenchError):
        ring.measure_f(t, ck, np.zeros(len(t)), VDD, "test")
    with pytest.raises(wk.BenchError):
        ring.measure_f(t, ck, np.zeros(len(t)), VDD, "test", settle=settle, min_cycles=ring.COUNT_PERIODS + 4)


def test_window_of_a_known_frequency():
    settle, tstop = ring.window(500e6)
    assert settle == pytest.approx(ring.SETTLE_PERIODS * 2e-9, rel=1e-12)
    assert tstop == pytest.approx((ring.SETTLE_PERIODS + ring.COUNT_PERIODS + 1) * 2e-9, rel=1e-12)
    assert (ring.SETTLE_PERIODS, ring.COUNT_PERIODS) == (2, 3)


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

T0 = 27.0


def fake_ctx(tmp_path):
    import types
    return types.SimpleNamespace(dir=str(tmp_path), vdd=VDD, corner="tt", temp=T0, includes=lambda: "")


class Synthetic:
    """A clock generator with f = k I^a e^(b (I - 1 mA)), so alpha = a + b I, a DAC whose
    codes step by a constant ratio except one wider step, and a proportional path whose
    gain is off nominal by kp at one pstep. The ring's f moves by kv per volt and kt per
    kelvin, the DAC's current by iv per volt and it per kelvin."""

    def __init__(self, b=40.0, wide_code=70, kp=(1.0, 1.0, 0.9, 1.0, 1.0), f00_drift=None,
                 direct_err=(2e-4, -5e-4), icode_gain=0.0012, kv=0.0, kt=0.0, iv=0.0, it=0.0):
        self.a, self.b = 0.97, b
        self.i = 0.35e-3 * (1.8 / 0.35) ** (np.arange(128) / 127)
        self.i[wide_code:] *= 1.004
        self.kp = kp
        self.f00_drift = f00_drift or {}
        self.direct_err = dict(zip((0, 127), direct_err))
        self.icode_gain = icode_gain
        self.kv, self.kt, self.iv, self.it = kv, kt, iv, it

    def f(self, i):
        return 560e6 * (i / 1e-3) ** self.a * np.exp(self.b * (i - 1e-3))

    def curve(self):
        currents = np.exp(np.linspace(np.log(0.3e-3), np.log(2.0e-3), 12))
        return ring.Curve(currents, self.f(currents), 0.6 + 0.1 * currents / 1e-3)

    def table(self, ctx, log=print, npts=8):
        curve = self.curve()
        return self.i.copy(), curve.freq(self.i), curve

    def check_deck(self, ctx, codes, f_guess, vring):
        curve = self.curve()
        return np.array([curve.freq(self.i[c]) * (1 + self.direct_err.get(c, 0.0)) for c in codes])

    def dac_deck(self, ctx, points):
        out = []
        for p in points:
            fc, ic, ps, ea, la, vr = p[:6]
            v, temp = p[6:] if len(p) > 6 else (ctx.vdd, ctx.temp)
            i00 = self.i[fc] * (1 + (ic - 64) * self.icode_gain) * (1 + self.f00_drift.get((fc, ps), 0.0))
            i00 *= 1 + self.iv * (v - VDD) + self.it * (temp - T0)
            # kp times the nominal step, split between early and late
            half = 0.5 * self.kp[ps] * (2.0 ** -ps / 80) / (1 + 1 / 32 + 1 / 80)
            out.append(i00 * (1 + (la - ea) * half))
        return np.array(out)

    def osc_deck(self, ctx, currents, envs=None, name="ring_osc"):
        envs = envs or [(ctx.vdd, ctx.temp)] * len(currents)
        f = [self.f(i) * (1 + self.kv * (v - VDD) + self.kt * (temp - T0)) for i, (v, temp) in zip(currents, envs)]
        return np.array(f), 0.6 + 0.1 * np.array(currents) / 1e-3


def run_ring(monkeypatch, capsys, tmp_path, synthetic):
    import sys
    monkeypatch.setattr(ring.wk, "Context", lambda *a, **k: fake_ctx(tmp_path))
    monkeypatch.setattr(ring, "table", synthetic.table)
    monkeypatch.setattr(ring, "check_deck", synthetic.check_deck)
    monkeypatch.setattr(ring, "dac_deck", synthetic.dac_deck)
    monkeypatch.setattr(ring, "osc_deck", synthetic.osc_deck)
    monkeypatch.setattr(sys, "argv", ["ring.py", "--corner", "tt"])
    ring.main()
    return wk.figures(capsys.readouterr().out)


def current_at(synthetic, f):
    from scipy.optimize import brentq
    return brentq(lambda i: synthetic.f(i) - f, 0.2e-3, 3e-3)


def test_ring_main_prints_every_figure(monkeypatch, capsys, tmp_path):
    fig = run_ring(monkeypatch, capsys, tmp_path, Synthetic())
    assert set(fig) == {"f_min_mhz", "f_max_mhz", "max_step_pct", "min_step_pct", "alpha_min",
                        "alpha_max", "kp_ratio_min", "kp_ratio_max", "f00_spread_pct", "k_fi",
                        "composite_err_pct", "df_dvdd_pct_per_v", "df_dtemp_ppm_per_k"}


@pytest.mark.parametrize("b", [40.0, -40.0])
def test_ring_main_alpha_over_the_half_rate_range(monkeypatch, capsys, tmp_path, b):
    s = Synthetic(b=b)
    fig = run_ring(monkeypatch, capsys, tmp_path, s)
    ends = [s.a + b * current_at(s, f) for f in (250e6, 625e6)]
    assert fig["alpha_min"] == pytest.approx(min(ends), abs=2e-3)
    assert fig["alpha_max"] == pytest.approx(max(ends), abs=2e-3)


def test_alpha_range_outside_the_band_fails():
    currents = np.exp(np.linspace(np.log(0.4e-3), np.log(1.9e-3), 8))
    curve = ring.Curve(currents, 100e6 * currents / 1e-3, np.zeros(8))
    with pytest.raises(wk.BenchError):
        ring.alpha_range(curve)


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


@pytest.mark.parametrize("kv, kt", [(0.28, 1.287e-3), (-0.12, -0.6e-3), (0.0, 2e-3)])
def test_ring_main_drift_of_the_ring(monkeypatch, capsys, tmp_path, kv, kt):
    fig = run_ring(monkeypatch, capsys, tmp_path, Synthetic(kv=kv, kt=kt))
    assert fig["df_dvdd_pct_per_v"] == pytest.approx(100 * kv, abs=2e-4)
    assert fig["df_dtemp_ppm_per_k"] == pytest.approx(1e6 * kt, abs=2e-3)


@pytest.mark.parametrize("iv, it", [(0.05, -2e-4), (-0.03, 3e-4)])
def test_ring_main_drift_through_the_dac(monkeypatch, capsys, tmp_path, iv, it):
    # the ring itself does not move: f moves by the DAC's current, through the ring's alpha
    s = Synthetic(iv=iv, it=it)
    fig = run_ring(monkeypatch, capsys, tmp_path, s)
    i = s.i[ring.nearest_code(s.curve().freq(s.i), 0.625e9)]
    dv, dt = ring.DRIFT_VDD, ring.DRIFT_TEMP
    expect_v = (s.f(i * (1 + iv * dv)) - s.f(i * (1 - iv * dv))) / (2 * dv) / s.f(i)
    expect_t = (s.f(i * (1 + it * dt)) - s.f(i * (1 - it * dt))) / (2 * dt) / s.f(i)
    assert fig["df_dvdd_pct_per_v"] == pytest.approx(100 * expect_v, abs=2e-4)
    assert fig["df_dtemp_ppm_per_k"] == pytest.approx(1e6 * expect_t, abs=2e-3)
    assert abs(expect_v) > 0.01 and abs(expect_t) > 1e-4


def test_ring_main_failing_deck_exits_non_zero(monkeypatch, capsys, tmp_path):
    s = Synthetic()

    def stopped(ctx, currents, envs=None, name="ring_osc"):
        raise wk.BenchError("the ring does not oscillate at ideal current 1 mA")

    s.osc_deck = stopped
    with pytest.raises(SystemExit) as e:
        run_ring(monkeypatch, capsys, tmp_path, s)
    assert e.value.code == 1
    assert "f_min_mhz" not in capsys.readouterr().out


# gains and drift on their own (bench/blocks.py reads these)

def gains_of(monkeypatch, tmp_path, s):
    ctx = fake_ctx(tmp_path)
    i1, fc, curve = s.table(ctx)
    code = ring.nearest_code(fc, 0.625e9)
    monkeypatch.setattr(ring, "dac_deck", s.dac_deck)
    return ring.gains(ctx, fc, i1, curve, drift_code=code), code, curve


@pytest.mark.parametrize("gain", [0.0012, 0.0021])
def test_gains_ki_lsb(monkeypatch, tmp_path, gain):
    s = Synthetic(icode_gain=gain)
    g, code, curve = gains_of(monkeypatch, tmp_path, s)
    i = s.i[code]
    expect = (curve.freq(i * (1 + gain)) - curve.freq(i * (1 - gain))) / 2 / curve.freq(i)
    assert g["ki_lsb"] == pytest.approx(expect, rel=1e-6)
    # alpha times the current step, to first order
    assert g["ki_lsb"] == pytest.approx(float(curve.alpha(i)) * gain, rel=1e-3)


def test_gains_kp_at_each_rate_code(monkeypatch, tmp_path):
    kp = (1.1, 1.0, 0.9, 1.05, 0.95)
    s = Synthetic(kp=kp)
    g, _, curve = gains_of(monkeypatch, tmp_path, s)
    for r in ring.RATES:
        c = g["codes"][r]
        alpha = float(curve.alpha(s.i[c]))
        nominal = [alpha * (2.0 ** -k / 80) / (1 + 1 / 32 + 1 / 80) for k in range(5)]
        assert np.allclose(g["kp"][r], [x * n for x, n in zip(kp, nominal)], rtol=2e-3)
    assert len(g["drift_points"]) == 4


def test_drift_points_order(monkeypatch, tmp_path):
    s = Synthetic(iv=0.05, it=-2e-4)
    g, code, _ = gains_of(monkeypatch, tmp_path, s)
    i = s.i[code]
    (i1, v1, t1), (i2, v2, t2), (i3, v3, t3), (i4, v4, t4) = g["drift_points"]
    assert (v1, v2, v3, v4) == (VDD + 0.05, VDD - 0.05, VDD, VDD)
    assert (t1, t2, t3, t4) == (T0, T0, T0 + 10, T0 - 10)
    assert [i1, i2, i3, i4] == pytest.approx([i * 1.0025, i * 0.9975, i * 0.998, i * 1.002], rel=1e-9)


# the decks' own read-outs, with ngspice replaced by a fake that writes the tables

def write_sweep(tmp_path, codes, currents):
    import os
    rows = np.column_stack([codes, currents])
    for k, part in enumerate(np.array_split(rows, ring.SWEEP_PARTS)):
        np.savetxt(os.path.join(tmp_path, f"dac_sweep_{k}.txt"), part)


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


def test_dac_sweep_holds_vring_on_the_curve(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(ring.wk, "run", lambda ctx, name, text: decks.append(text) or "bench-done")
    write_sweep(tmp_path, np.arange(128), np.full(128, 1e-3))
    ring.dac_sweep(fake_ctx(tmp_path), Synthetic().curve())
    line = [l for l in decks[0].splitlines() if l.startswith("bvr ")][0]
    assert "pwl(i(vrm)," in line
    values = [float(x) for x in line.split("pwl(i(vrm),")[1].rstrip(")").split(",")]
    # vring = 0.6 + 0.1 I / mA on the synthetic curve
    assert np.allclose(values[1::2], 0.6 + 0.1 * np.array(values[0::2]) / 1e-3, atol=2e-6)


def dac_current(fcode, icode, pstep, ea, la, vdd, temp):
    return 1e-3 * (1 + fcode / 100 + icode / 1e4 + pstep / 1e5 + 3e-3 * ea - 7e-3 * la) \
        * (vdd / VDD) * (1 + 1e-3 * (temp - T0))


def fake_dac_spice(monkeypatch, skip=()):
    """Decodes each index's point from the deck's tables and writes its sweeps; the sweeps
    that start at an index in `skip` are not written. Returns the decks run."""
    import os
    import re
    decks = []

    def run(ctx, name, text):
        decks.append((name, text))
        tables = {}
        for m in re.finditer(r"^b(\w+) \w+ 0 v = pwl\(v\(idx\), (.*)\)$", text, flags=re.M):
            x = [float(v) for v in m.group(2).split(",")]
            tables[m.group(1)] = {n: float(np.interp(n, x[0::2], x[1::2])) for n in range(int(x[-2]) + 1)}
        temp = re.search(r"^\.temp (\S+)$", text, flags=re.M)
        temp = float(temp.group(1)) if temp else ctx.temp
        for a, b in re.findall(r"^dc vidx (\d+) (\d+) 1$", text, flags=re.M):
            a, b = int(a), int(b)
            if a in skip:
                continue
            rows = []
            for n in range(a, b + 1):
                vdd = tables["vdd"][n]
                code = {k: sum(int(round(tables[f"{k}{i}"][n] / vdd)) << i for i in range(w))
                        for k, w in (("f", 7), ("i", 7), ("p", 3))}
                rows.append((n, dac_current(code["f"], code["i"], code["p"], round(tables["ea"][n] / vdd),
                                            round(tables["la"][n] / vdd), vdd, temp)))
            np.savetxt(os.path.join(ctx.dir, f"dac_{a}.txt"), rows)
        return "bench-done"

    monkeypatch.setattr(ring.wk, "run", run)
    return decks


POINTS = [(111, 64, 0, 0, 0, 0.75), (111, 63, 0, 0, 0, 0.75), (112, 65, 3, 1, 0, 0.76),
          (5, 64, 4, 0, 1, 0.62), (111, 64, 0, 0, 0, 0.75, VDD + 0.05, T0),
          (111, 64, 0, 0, 0, 0.75, VDD - 0.05, T0), (111, 64, 0, 0, 0, 0.75, VDD, T0 + 10),
          (111, 64, 0, 0, 0, 0.75, VDD, T0 - 10)]


def expected(points):
    return [dac_current(*p[:5], *(p[6:] if len(p) > 6 else (VDD, T0))) for p in points]


def test_dac_deck_reads_every_point(monkeypatch, tmp_path):
    decks = fake_dac_spice(monkeypatch)
    got = ring.dac_deck(fake_ctx(tmp_path), POINTS)
    assert np.allclose(got, expected(POINTS), rtol=1e-9)
    # the corner's temperature first and without a .temp line, each other in a deck of its own
    assert [n for n, _ in decks] == ["ring_dac", "ring_dac_t1", "ring_dac_t2"]
    assert ".temp" not in decks[0][1]
    assert ".temp 17\n" in decks[1][1] and ".temp 37\n" in decks[2][1]


def test_dac_deck_tables_are_flat_about_each_index(monkeypatch, tmp_path):
    import re
    decks = fake_dac_spice(monkeypatch)
    ring.dac_deck(fake_ctx(tmp_path), POINTS)
    for _, text in decks:
        for m in re.finditer(r"^b\w+ \w+ 0 v = pwl\(v\(idx\), (.*)\)$", text, flags=re.M):
            x = [float(v) for v in m.group(1).split(",")]
            knots, values = np.array(x[0::2]), np.array(x[1::2])
            for n in range(len(knots) // 2):
                assert knots[2 * n] < n < knots[2 * n + 1] and values[2 * n] == values[2 * n + 1]


def test_dac_deck_missing_point_fails(monkeypatch, tmp_path):
    # the points at 37 C are index 6, a sweep of its own
    fake_dac_spice(monkeypatch, skip=(6,))
    with pytest.raises(wk.BenchError):
        ring.dac_deck(fake_ctx(tmp_path), POINTS)


def test_dac_deck_never_reads_a_table_of_an_earlier_run(monkeypatch, tmp_path):
    import os
    fake_dac_spice(monkeypatch)
    ring.dac_deck(fake_ctx(tmp_path), POINTS)
    assert os.path.exists(os.path.join(tmp_path, "dac_6.txt"))
    fake_dac_spice(monkeypatch, skip=(6,))
    with pytest.raises(wk.BenchError):
        ring.dac_deck(fake_ctx(tmp_path), POINTS)


def test_dac_deck_garbled_table_fails(monkeypatch, tmp_path):
    import os
    fake_dac_spice(monkeypatch)
    real = ring.wk.run

    def run(ctx, name, text):
        real(ctx, name, text)
        with open(os.path.join(ctx.dir, "dac_0.txt"), "a") as fh:
            fh.write("3 1.0e-3.2\n")
        return "bench-done"

    monkeypatch.setattr(ring.wk, "run", run)
    with pytest.raises(ValueError):
        ring.dac_deck(fake_ctx(tmp_path), POINTS)


def test_temp_groups_corner_first():
    import types
    ctx = types.SimpleNamespace(temp=27.0)
    assert ring.temp_groups(ctx, [37.0, 27.0, 17.0, 27.0, 37.0]) == [
        (27.0, [1, 3]), (17.0, [2]), (37.0, [0, 4])]


def fake_osc_spice(monkeypatch, f_of, stop_at=None):
    """Writes ck0 at f_of(I, vdd, temp) for every transient of the deck."""
    import os
    import re
    decks = []

    def run(ctx, name, text):
        decks.append((name, text))
        temp = re.search(r"^\.temp (\S+)$", text, flags=re.M)
        temp = float(temp.group(1)) if temp else ctx.temp
        for i, v, tstop, out in re.findall(r"alter ir dc=(\S+)\nalter vdd dc=(\S+)\ntran 5p (\S+) 0 20p\n"
                                           r"wrdata (\S+) v\(ck0\) v\(vring\)", text):
            i, v, tstop = float(i), float(v), float(tstop)
            t = np.arange(0, tstop, 2e-12)
            ck = clock(t, f_of(i, v, temp), 0.07e-9) * v / VDD
            if stop_at is not None and abs(i - stop_at) < 1e-9:
                ck[t > 0.3 * tstop] = 0.0
            np.savetxt(os.path.join(ctx.dir, out), np.column_stack([t, ck, t, 0.6 + 0.1 * i / 1e-3 + 0 * t]))
        return "bench-done"

    monkeypatch.setattr(ring.wk, "run", run)
    return decks


def ring_f(i, v, temp):
    # above the deck's low guess of f, by 10 to 20 %
    return 1.1 * ring.HZ_PER_AMP * i * (1 + 0.28 * (v - VDD)) * (1 + 1.3e-3 * (temp - T0))


def test_osc_deck_reads_f_and_vring(monkeypatch, tmp_path):
    fake_osc_spice(monkeypatch, ring_f)
    currents = np.array([0.43e-3, 1.1e-3, 2.0e-3])
    f, vr = ring.osc_deck(fake_ctx(tmp_path), currents)
    assert np.allclose(f, [ring_f(i, VDD, T0) for i in currents], rtol=2e-5)
    assert np.allclose(vr, 0.6 + 0.1 * currents / 1e-3, atol=1e-9)


def test_transients_start_from_the_running_phases(monkeypatch, tmp_path):
    decks = fake_osc_spice(monkeypatch, ring_f)
    ring.osc_deck(fake_ctx(tmp_path), np.array([0.43e-3, 1.1e-3, 2.0e-3]))
    expected = {f"v(xo.{node})={part * VDD:.4f}" for node, part in ring.KICK}
    ics = [l for l in decks[0][1].splitlines() if l.startswith(".ic")]
    assert len(ics) == 1 and set(ics[0].split()[1:]) == expected
    assert {node for node, _ in ring.KICK} == {"ph0", "ph90", "ph180", "ph270"}
    text = ring.check_text(fake_ctx(tmp_path), 1, 127, 714e6, 0.8123)
    ics = [l for l in text.splitlines() if l.startswith(".ic")]
    assert len(ics) == 1
    assert set(ics[0].split()[1:]) == {x.replace("xo.", "xck.xo.") for x in expected} | {"v(vring)=0.81230"}
    assert text.count("\ntran ") == 1 and "wrdata chk_1.txt" in text


def test_drift_of_a_known_ring(monkeypatch, tmp_path):
    decks = fake_osc_spice(monkeypatch, ring_f)
    i = 1.6e-3
    points = [(i, VDD + 0.05, T0), (i, VDD - 0.05, T0), (i, VDD, T0 + 10), (i, VDD, T0 - 10)]
    df_dvdd, df_dtemp = ring.drift(fake_ctx(tmp_path), ring_f(i, VDD, T0), points)
    assert df_dvdd == pytest.approx(0.28, abs=2e-4)
    assert df_dtemp == pytest.approx(1.3e-3, abs=2e-6)
    assert sorted(n for n, _ in decks) == ["ring_drift_d0", "ring_drift_d1", "ring_drift_d2"]
    # the code's own f comes from the table: four transients, none at the corner's own supply,
    # the other temperatures in decks of their own
    texts = dict(decks)
    assert [texts[f"ring_drift_d{k}"].count("alter ir") for k in range(3)] == [2, 1, 1]
    assert "alter vdd dc=1.8000" not in texts["ring_drift_d0"]
    assert ".temp" not in texts["ring_drift_d0"]
    assert ".temp 17\n" in texts["ring_drift_d1"] and ".temp 37\n" in texts["ring_drift_d2"]


def test_osc_decks_one_deck_a_temperature():
    import types
    ctx = types.SimpleNamespace(temp=27.0)
    currents = np.exp(np.linspace(np.log(0.43e-3), np.log(2e-3), 6))
    assert ring.osc_decks(ctx, currents, [(VDD, 27.0)] * 6) == [(27.0, [0, 1, 2, 3, 4, 5])]
    envs = [(VDD, 27.0), (VDD, 37.0), (VDD, 27.0), (VDD, 17.0)]
    assert ring.osc_decks(ctx, currents[:4], envs) == [(27.0, [0, 2]), (17.0, [3]), (37.0, [1])]


def test_osc_deck_stopped_ring_fails(monkeypatch, tmp_path):
    fake_osc_spice(monkeypatch, ring_f, stop_at=1.1e-3)
    with pytest.raises(wk.BenchError):
        ring.osc_deck(fake_ctx(tmp_path), np.array([0.43e-3, 1.1e-3, 2.0e-3]))


def test_osc_deck_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ring.wk, "run", lambda ctx, name, text: "bench-done")
    with pytest.raises(OSError):
        ring.osc_deck(fake_ctx(tmp_path), np.array([1e-3]))


def test_table_code_without_current_fails(monkeypatch, tmp_path):
    currents = 0.466e-3 * 1.0105 ** np.arange(128)
    currents[40] = 0.0
    s = Synthetic()
    monkeypatch.setattr(ring, "osc_deck", s.osc_deck)
    monkeypatch.setattr(ring, "dac_sweep", lambda ctx, vring: currents)
    with pytest.raises(wk.BenchError):
        ring.table(fake_ctx(tmp_path))


@pytest.mark.parametrize("scale", [0.9, 1.2])
def test_table_current_outside_the_measured_span_fails(monkeypatch, tmp_path, scale):
    lo, hi = ring.OSC_CURRENTS[:2]
    currents = np.exp(np.linspace(np.log(lo * 1.01), np.log(hi * 0.99), 128)) * scale
    s = Synthetic()
    monkeypatch.setattr(ring, "osc_deck", s.osc_deck)
    monkeypatch.setattr(ring, "dac_sweep", lambda ctx, vring: currents)
    with pytest.raises(wk.BenchError):
        ring.table(fake_ctx(tmp_path), log=lambda s: None)
    monkeypatch.setattr(ring, "dac_sweep", lambda ctx, vring: currents / scale)
    i1, fc, curve = ring.table(fake_ctx(tmp_path), log=lambda s: None)
    assert np.allclose(fc, s.f(currents / scale), rtol=1e-4)


# warm starts of the DC decks

def test_dc_decks_start_each_point_from_the_one_before(monkeypatch, tmp_path):
    # an event-driven instance on a node of its own, and no direct attempt from scratch
    sweeps = []
    monkeypatch.setattr(ring.wk, "run", lambda ctx, name, text: sweeps.append(text) or "bench-done")
    write_sweep(tmp_path, np.arange(128), np.full(128, 1e-3))
    ring.dac_sweep(fake_ctx(tmp_path), [0.7] * 128)
    assert len(sweeps) == ring.SWEEP_PARTS
    decks = [text for _, text in fake_dac_spice(monkeypatch)]
    ring.dac_deck(fake_ctx(tmp_path), POINTS)
    for text in sweeps + decks:
        lines = text.splitlines()
        assert sum(l.startswith("a") for l in lines) == 1
        warm = [l for l in lines if l.startswith("a")][0].split()
        assert warm[1] not in " ".join(l for l in lines if not l.startswith(("a", ".model")))
        assert any(l.startswith(".model " + warm[2] + " d_pulldown") for l in lines)
        assert any(l.startswith(".option") and "noopiter" in l.split() for l in lines)


def test_ff_decks_start_every_point_from_scratch(monkeypatch, tmp_path):
    # at ff the sweep has no event-driven instance and every transient's start skips the direct
    # attempt, while the other corners keep both
    for corner, cold in (("ff", True), ("tt", False), ("ss", False)):
        ctx = fake_ctx(tmp_path)
        ctx.corner = corner
        sweeps = []
        monkeypatch.setattr(ring.wk, "run", lambda ctx, name, text: sweeps.append(text) or "bench-done")
        write_sweep(tmp_path, np.arange(128), np.full(128, 1e-3))
        ring.dac_sweep(ctx, [0.7] * 128)
        assert len(sweeps) == ring.SWEEP_PARTS
        for text in sweeps:
            lines = text.splitlines()
            assert any(l.startswith(".option") and "noopiter" in l.split() for l in lines)
            assert any(l.startswith("a") for l in lines) != cold
            assert any(l.startswith("dc vcode ") for l in lines)
        decks = fake_osc_spice(monkeypatch, ring_f)
        ring.osc_deck(ctx, np.array([0.43e-3, 1.1e-3, 2.0e-3]))
        texts = [text for _, text in decks] + [ring.check_text(ctx, 0, 0, 190e6, 0.69)]
        for text in texts:
            assert (".option noopiter" in text.splitlines()) == cold
