import json
import os
import re
import sys
import types

import numpy as np
import pytest

import blocks
import ring
import wk
from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "model"))
import params  # noqa: E402

VDD = 1.8
T0 = 27.0


def fake_ctx(tmp_path, corner="tt"):
    return types.SimpleNamespace(dir=str(tmp_path), vdd=VDD, corner=corner, temp=T0, includes=lambda: "")


def pwl_of(deck, source):
    """The (time, value) pairs of a source's pwl in a deck."""
    m = re.search(r"^" + source + r" \S+ 0 pwl\(([^)]*)\)", deck, flags=re.M)
    x = [float(v) for v in m.group(1).split()]
    return list(zip(x[0::2], x[1::2]))


# step response read-out

def fake_step_spice(monkeypatch, v0, amp, delay, tau, garble=False):
    def run(ctx, name, text):
        knots = pwl_of(text, "vdata")
        ts = (knots[-2][0] + knots[-1][0]) / 2
        run.ts, run.knots = ts, knots
        t = np.arange(0, ts + blocks.STEP_SPAN, 1e-12)
        x = np.clip(t - ts - delay, 0, None)
        v = v0 + amp * (1 - np.exp(-x / tau))
        with open(os.path.join(ctx.dir, "step.txt"), "w") as fh:
            np.savetxt(fh, np.column_stack([t, v]))
            if garble:
                fh.write("1.5e-8 0.2.1\n")
        return "bench-done"

    monkeypatch.setattr(blocks.wk, "run", run)
    return run


@pytest.mark.parametrize("v0, amp, tau", [(-0.21, 0.42, 0.9e-9), (-0.18, 0.33, 0.4e-9)])
def test_step_response_known_step(monkeypatch, tmp_path, v0, amp, tau):
    delay = 0.63e-9
    run = fake_step_spice(monkeypatch, v0, amp, delay, tau)
    got_v0, vs = blocks.step_response(fake_ctx(tmp_path))
    # the driver goes from its idle 0.5 to a long 0, then steps to a long 1
    assert [v for _, v in run.knots][0] == 0.5 and run.knots[-2][1] == 0 and run.knots[-1][1] == 1
    assert got_v0 == pytest.approx(v0, abs=1e-9)
    assert len(vs) == int(round(blocks.STEP_SPAN / blocks.STEP_DT)) - 10
    k = np.arange(len(vs))
    expect = v0 + amp * (1 - np.exp(-np.clip(k * blocks.STEP_DT - delay, 0, None) / tau))
    assert np.allclose(vs, expect, atol=1e-3 * amp)
    # the 63 % point is delay + tau after the step, on the 5 ps grid
    j = np.flatnonzero(vs - v0 >= amp * (1 - np.exp(-1)))[0]
    assert j * blocks.STEP_DT == pytest.approx(delay + tau, abs=1.5 * blocks.STEP_DT)


@pytest.mark.parametrize("v0, amp, tau", [
    (0.21, -0.42, 0.9e-9),    # a falling step
    (-0.02, 0.05, 0.9e-9),    # too small a step
    (-0.21, 0.42, 8e-9),      # not settled at the end of the span
])
def test_step_response_bad_step_fails(monkeypatch, tmp_path, v0, amp, tau):
    fake_step_spice(monkeypatch, v0, amp, 0.63e-9, tau)
    with pytest.raises(wk.BenchError):
        blocks.step_response(fake_ctx(tmp_path))


def test_step_response_garbled_or_missing_table_fails(monkeypatch, tmp_path):
    fake_step_spice(monkeypatch, -0.21, 0.42, 0.63e-9, 0.9e-9, garble=True)
    with pytest.raises(ValueError):
        blocks.step_response(fake_ctx(tmp_path))
    monkeypatch.setattr(blocks.wk, "run", lambda ctx, name, text: "bench-done")
    with pytest.raises(OSError):
        blocks.step_response(fake_ctx(tmp_path / "empty"))


# DAC filter time constant

def fake_tau_spice(monkeypatch, before, after, tau):
    def run(ctx, name, text):
        steps = [pwl_of(text, f"vf{i}") for i in range(7)]
        run.codes = [sum(int(round(s[k][1] / VDD)) << i for i, s in enumerate(steps)) for k in (0, -1)]
        t0 = steps[0][1][0]
        t = np.arange(0, blocks.TAU_SPAN + 1e-12, 0.5e-9)
        i = before + (after - before) * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))
        np.savetxt(os.path.join(ctx.dir, "dac_tau.txt"), np.column_stack([t, i]))
        return "bench-done"

    monkeypatch.setattr(blocks.wk, "run", run)
    return run


@pytest.mark.parametrize("before, after, tau", [(1.50e-3, 1.52e-3, 12e-9), (-1.52e-3, -1.50e-3, 35e-9),
                                                (1.52e-3, 1.50e-3, 35e-9)])
def test_dac_tau_known_time_constant(monkeypatch, tmp_path, before, after, tau):
    fake_tau_spice(monkeypatch, before, after, tau)
    assert blocks.dac_tau(fake_ctx(tmp_path), 100, 0.75) == pytest.approx(tau, rel=3e-3)


@pytest.mark.parametrize("code, lo, hi", [(100, 100, 101), (111, 110, 111), (127, 126, 127), (0, 0, 1)])
def test_dac_tau_step_avoids_a_band_edge(monkeypatch, tmp_path, code, lo, hi):
    run = fake_tau_spice(monkeypatch, 1.50e-3, 1.52e-3, 12e-9)
    blocks.dac_tau(fake_ctx(tmp_path), code, 0.75)
    assert run.codes == [lo, hi]


@pytest.mark.parametrize("after, tau", [(1.50e-3 * (1 + 5e-5), 12e-9), (1.52e-3, 200e-9)])
def test_dac_tau_no_step_or_unsettled_fails(monkeypatch, tmp_path, after, tau):
    fake_tau_spice(monkeypatch, 1.50e-3, after, tau)
    with pytest.raises(wk.BenchError):
        blocks.dac_tau(fake_ctx(tmp_path), 100, 0.75)


# sampler offset

def test_sampler_offset_reads_the_deck_figure(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(blocks.wk, "run", lambda ctx, name, text: decks.append(text) or "offset_mv = -2.25\nbench-done\n")
    assert blocks.sampler_offset(fake_ctx(tmp_path)) == pytest.approx(-2.25e-3, rel=1e-12)
    assert "echo bench-done\nquit 0" in decks[0]
    assert "$ROOT" not in decks[0]
    assert f".include {blocks.wk.ROOT}/build/netlists/wk_latch.spice" in decks[0]


@pytest.mark.parametrize("log", ["bench-done\n", "offset_mv = \n-2.25\nbench-done\n"])
def test_sampler_offset_missing_figure_fails(monkeypatch, tmp_path, log):
    monkeypatch.setattr(blocks.wk, "run", lambda ctx, name, text: log)
    with pytest.raises(wk.BenchError):
        blocks.sampler_offset(fake_ctx(tmp_path))


# the parameters from synthetic sweep tables

class Blocks:
    """A ring with f = 560 MHz (I / mA)^A e^(B (I - 1 mA)), so alpha = A + B I, moving by KV per
    volt and KT per kelvin; a DAC whose
    codes step by a constant ratio, an icode LSB of G, and a proportional path whose gain is
    KPF times nominal at each pstep."""
    A, B, KV, KT, G = 0.97, 40.0, 0.28, 1.3e-3, 0.0012
    KPF = (1.1, 1.0, 0.9, 1.05, 0.95)

    def __init__(self):
        self.i = 0.45e-3 * (1.95 / 0.45) ** (np.arange(128) / 127)

    def f(self, i, v=VDD, temp=T0):
        i = np.asarray(i)
        return 560e6 * (i / 1e-3) ** self.A * np.exp(self.B * (i - 1e-3)) * (1 + self.KV * (v - VDD)) * (1 + self.KT * (temp - T0))

    def osc_deck(self, ctx, currents, envs=None, name="ring_osc"):
        envs = envs or [(ctx.vdd, ctx.temp)] * len(currents)
        f = np.array([self.f(i, v, temp) for i, (v, temp) in zip(currents, envs)])
        return f, 0.6 + 0.1 * np.asarray(currents) / 1e-3

    def dac_sweep(self, ctx, vring):
        assert isinstance(vring, ring.Curve)
        return self.i.copy()

    def dac_deck(self, ctx, points):
        out = []
        for p in points:
            fc, ic, ps, ea, la = p[:5]
            half = 0.5 * self.KPF[ps] * (2.0 ** -ps / 80) / (1 + 1 / 32 + 1 / 80)
            out.append(self.i[fc] * (1 + (ic - 64) * self.G) * (1 + (la - ea) * half))
        return np.array(out)


STEP_V = [-0.2 + 0.4 * (1 - np.exp(-k / 100)) for k in range(2990)]


def measured(monkeypatch, tmp_path, corner="tt"):
    b = Blocks()
    monkeypatch.setattr(ring, "osc_deck", b.osc_deck)
    monkeypatch.setattr(ring, "dac_sweep", b.dac_sweep)
    monkeypatch.setattr(ring, "dac_deck", b.dac_deck)
    monkeypatch.setattr(blocks, "dac_tau", lambda ctx, code, vring: 14.5e-9)
    monkeypatch.setattr(blocks, "step_response", lambda ctx: (-0.2, np.array(STEP_V)))
    monkeypatch.setattr(blocks, "sampler_offset", lambda ctx: -2.25e-3)
    p, (i1, fc, curve) = blocks.measure(fake_ctx(tmp_path, corner), lambda s: None)
    return b, p, fc


def test_measure_alpha_and_kp(monkeypatch, tmp_path):
    b, p, fc = measured(monkeypatch, tmp_path)
    r = p["ring"]
    assert np.allclose(r["f_code_hz"], b.f(b.i), rtol=1e-4)
    assert np.allclose(r["alpha"], b.A + b.B * b.i, atol=2e-3)

    def expect(rate):
        alpha = b.A + b.B * b.i[ring.nearest_code(fc, rate / 2)]
        return [x * alpha * (2.0 ** -k / 80) / (1 + 1 / 32 + 1 / 80) for k, x in enumerate(b.KPF)]

    assert np.allclose(r["kp"], expect(1.25e9), rtol=1e-3)
    assert set(r["kp_codes"]) == set(params.RATE_CODES)
    for key in params.RATE_CODES:
        assert np.allclose(r["kp_codes"][key], expect(float(key)), rtol=1e-3)
    # alpha moves enough between the rate codes for a mix-up to show
    assert expect(0.5e9)[0] < 0.98 * expect(1.25e9)[0]
    assert p["codes"]["rate_1.25e9"] == ring.nearest_code(fc, 625e6)


def test_measure_ki_lsb_and_k_fi(monkeypatch, tmp_path):
    b, p, fc = measured(monkeypatch, tmp_path)
    c = p["codes"]["rate_1.25e9"]
    i = b.i[c]
    lsb = (b.f(i * (1 + b.G)) - b.f(i * (1 - b.G))) / 2
    assert p["ring"]["ki_lsb"] == pytest.approx(lsb / b.f(i), rel=1e-4)
    assert p["ring"]["ki_lsb"] == pytest.approx((b.A + b.B * i) * b.G, rel=1e-3)
    assert p["ring"]["k_fi"] == pytest.approx((b.f(b.i[c + 1]) - b.f(i)) / lsb, rel=1e-3)


def test_measure_leaves_the_drift_to_the_ring_bench(monkeypatch, tmp_path):
    _, p, _ = measured(monkeypatch, tmp_path)
    assert p["ring"]["df_dvdd"] == 0.0 and p["ring"]["df_dtemp"] == 0.0
    assert {"ring.df_dvdd", "ring.df_dtemp"} <= set(p["assumed"])


def local(monkeypatch, tmp_path, rate, target=None):
    b = Blocks()
    monkeypatch.setattr(ring, "osc_deck", b.osc_deck)
    monkeypatch.setattr(ring, "dac_deck", b.dac_deck)
    monkeypatch.setattr(ring, "dac_sweep", lambda ctx, vring: pytest.fail("the local table swept every code"))
    monkeypatch.setattr(blocks, "dac_tau", lambda ctx, code, vring: 14.5e-9)
    monkeypatch.setattr(blocks, "step_response", lambda ctx: (-0.2, np.array(STEP_V)))
    monkeypatch.setattr(blocks, "sampler_offset", lambda ctx: -2.25e-3)
    p, (i1, fc, curve) = blocks.measure(fake_ctx(tmp_path), lambda s: None, rate=rate, target=target)
    return b, p, fc


@pytest.mark.parametrize("rate, target", [(1.25e9, None), (0.8e9, None), (0.6e9, None), (0.5e9, 0.5e9)])
def test_local_table_near_its_target(monkeypatch, tmp_path, rate, target):
    b, p, fc = local(monkeypatch, tmp_path, rate, target)
    target = target or rate / 2
    key = f"{rate / 1e9:g}e9"
    code = p["codes"][f"rate_{key}"]
    assert code == ring.nearest_code(b.f(b.i), target)
    truth = b.f(b.i)
    near = np.arange(max(0, code - ring.LOCAL_CODES), min(127, code + ring.LOCAL_CODES) + 1)
    # within the three currents the spline of the fake's exponential-power law is close
    assert np.allclose(fc[near], truth[near], rtol=3e-4)
    assert np.all(np.diff(fc) > 0)
    assert set(near) <= set(p["ring"]["measured_codes"])
    assert list(p["ring"]["kp_codes"]) == [key] and p["ring"]["kp_at"] == {key: code}
    assert p["ring"]["ki_code"] == code
    assert "ring.f_code_hz" in p["assumed"]
    path = os.path.join(tmp_path, "params.json")
    blocks.write(p, path)
    m = params.load(path)
    alpha = b.A + b.B * b.i[code]
    kp = params.kp_table(m)[code]
    assert np.allclose(kp, [x * alpha * (2.0 ** -k / 80) / (1 + 1 / 32 + 1 / 80) for k, x in enumerate(b.KPF)],
                       rtol=2e-3)
    assert params.ki_table(m)[code] == pytest.approx(alpha * b.G, rel=2e-3)


def test_local_table_outside_the_ring_fails(monkeypatch, tmp_path):
    with pytest.raises(wk.BenchError):
        local(monkeypatch, tmp_path, 3.0e9)


def test_measure_json_carries_every_key_the_model_reads(monkeypatch, tmp_path):
    _, p, _ = measured(monkeypatch, tmp_path)
    path = os.path.join(tmp_path, "params.json")
    blocks.write(p, path)
    m = params.load(path)
    assert m["corner"] == "tt" and m["vdd"] == VDD and m["temp"] == T0
    assert np.allclose(m["f_code"], p["ring"]["f_code_hz"])
    assert m["tau_dac"] == 14.5e-9 and m["step_dt"] == blocks.STEP_DT
    assert m["step_v0"] == -0.2 and len(m["step_v"]) == len(STEP_V)
    assert np.allclose(m["offset_v"], -2.25e-3)
    assert m["noise_v"] == blocks.SAMPLER_NOISE_V
    assert m["fire_ratio"] == blocks.CFD_FIRE["tt"]
    params.write_model_text(m, os.path.join(tmp_path, "params.txt"))


@pytest.mark.parametrize("path", [("ring", "alpha"), ("ring", "kp_codes"), ("ring", "ki_lsb"), ("ring", "df_dtemp"),
                                  ("step", "v"), ("sampler", "offset_v"), ("clocks", "x45_ui"), ("cfd",)])
def test_measure_json_without_a_key_fails_to_load(monkeypatch, tmp_path, path):
    _, p, _ = measured(monkeypatch, tmp_path)
    d = p
    for k in path[:-1]:
        d = d[k]
    del d[path[-1]]
    out = os.path.join(tmp_path, "params.json")
    blocks.write(p, out)
    with pytest.raises(params.ParamsError):
        params.load(out)


def lookup(p, dotted):
    d = p
    for k in dotted.split("."):
        d = d[k]
    return d


def test_measure_assumed_figures_are_marked(monkeypatch, tmp_path):
    _, p, _ = measured(monkeypatch, tmp_path)
    assumed = p["assumed"]
    # no simulation here gives the noise, the acquisition clocks' position or the fire ratio
    assert set(assumed) == {"sampler.noise_v_rms", "clocks", "cfd.fire_ratio", "ring.df_dvdd", "ring.df_dtemp"}
    for key, reason in assumed.items():
        lookup(p, key)
        assert isinstance(reason, str) and len(reason) > 20
    for measured_key in ("ring", "step", "sampler.offset_v", "ring.k_fi", "ring.tau_dac_s"):
        assert not any(measured_key == k or measured_key.startswith(k + ".") for k in assumed)


@pytest.mark.parametrize("corner, fire", [("ss", 0.97), ("ff", 0.995), ("ss_cold", 0.97)])
def test_measure_fire_ratio_of_the_corner(monkeypatch, tmp_path, corner, fire):
    _, p, _ = measured(monkeypatch, tmp_path, corner)
    assert p["cfd"]["fire_ratio"] == fire


def test_measure_stopped_ring_fails(monkeypatch, tmp_path):
    def stopped(self, ctx, currents, envs=None, name="ring_osc"):
        raise wk.BenchError("the ring does not oscillate at ideal current 1.6 mA")

    monkeypatch.setattr(Blocks, "osc_deck", stopped)
    with pytest.raises(wk.BenchError):
        measured(monkeypatch, tmp_path)


# the command

def run_main(monkeypatch, capsys, tmp_path, measure):
    monkeypatch.setattr(blocks.wk, "Context", lambda *a, **k: fake_ctx(tmp_path))
    monkeypatch.setattr(blocks, "measure", measure)
    out = os.path.join(tmp_path, "out.json")
    monkeypatch.setattr(sys, "argv", ["blocks.py", "--out", out])
    blocks.main()
    return wk.figures(capsys.readouterr().out), out


def test_main_writes_the_json_and_prints_figures(monkeypatch, capsys, tmp_path):
    b = Blocks()
    p = {"ring": {"f_code_hz": list(b.f(b.i)), "k_fi": 23.994, "tau_dac_s": 14.5e-9},
         "codes": {"rate_1.25e9": 100}, "sampler": {"offset_v": [-2.25e-3] * 6},
         "step": {"v0": -0.2, "v": [0.0, 0.19]}}
    fig, out = run_main(monkeypatch, capsys, tmp_path, lambda ctx, log, rate=None: (p, None))
    assert json.load(open(out)) == p
    assert fig["f_code_mhz"] == pytest.approx(b.f(b.i[100]) / 1e6, abs=1e-4)
    assert fig["k_fi"] == 23.994 and fig["tau_dac_ns"] == 14.5
    assert fig["offset_mv"] == -2.25 and fig["step_mv"] == 390.0


def test_main_failing_measure_exits_non_zero(monkeypatch, capsys, tmp_path):
    def measure(ctx, log, rate=None):
        raise wk.BenchError("the DAC step never reached 63 % of its final current")

    with pytest.raises(SystemExit) as e:
        run_main(monkeypatch, capsys, tmp_path, measure)
    assert e.value.code == 1
    assert not os.path.exists(os.path.join(tmp_path, "out.json"))
