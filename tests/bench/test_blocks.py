import json
import os
import re
import subprocess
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


# steps of both DACs

def pole(t, t0, tau):
    return 1 - np.exp(-np.clip(t - t0, 0, None) / tau)


def fake_steps_spice(monkeypatch, before, after, tau, istep=None, short=False, garble=False):
    """The frequency step moves the current from before to after with tau; the integral step then
    moves it by istep(t) times 1 %."""
    def run(ctx, name, text):
        f = [pwl_of(text, f"vf{i}") for i in range(7)]
        g = [pwl_of(text, f"vi{i}") for i in range(7)]
        run.codes = [sum(int(round(s[k][1] / VDD)) << i for i, s in enumerate(f)) for k in (0, -1)]
        run.icodes = [sum(int(round(s[k][1] / VDD)) << i for i, s in enumerate(g)) for k in (0, -1)]
        run.text = text
        t0, t1 = f[0][1][0], g[0][1][0]
        tstop = float(re.search(r"^tran 100p (\S+)", text, flags=re.M).group(1))
        t = np.concatenate([np.arange(0, t1, 0.5e-9), t1 + np.arange(0, 4e-9, 0.01e-9),
                            np.arange(t1 + 4e-9, tstop, 0.05e-9), [tstop]])
        t = np.unique(t[t <= (tstop - 100e-9 if short else tstop)])
        i = before + (after - before) * pole(t, t0, tau)
        shape = istep if istep is not None else (lambda x: pole(x, 0, 1e-9))
        i = i - 0.01 * after * np.where(t >= t1, shape(t - t1), 0)
        with open(os.path.join(ctx.dir, "dac_tau.txt"), "w") as fh:
            np.savetxt(fh, np.column_stack([t, i]))
            if garble:
                fh.write("1.2e-6 0.1.6\n")
        return "bench-done"

    monkeypatch.setattr(blocks.wk, "run", run)
    return run


@pytest.mark.parametrize("before, after, tau", [(1.50e-3, 1.52e-3, 12e-9), (-1.52e-3, -1.50e-3, 35e-9),
                                                (1.52e-3, 1.50e-3, 35e-9), (1.50e-3, 1.52e-3, 110e-9)])
def test_dac_tau_known_time_constant(monkeypatch, tmp_path, before, after, tau):
    fake_steps_spice(monkeypatch, before, after, tau)
    got, _ = blocks.dac_steps(fake_ctx(tmp_path), 100, 0.75, 23)
    assert got == pytest.approx(tau, rel=3e-3)


@pytest.mark.parametrize("code, lo, hi", [(100, 100, 101), (111, 110, 111), (127, 126, 127), (0, 0, 1)])
def test_dac_tau_step_avoids_a_band_edge(monkeypatch, tmp_path, code, lo, hi):
    run = fake_steps_spice(monkeypatch, 1.50e-3, 1.52e-3, 12e-9)
    blocks.dac_steps(fake_ctx(tmp_path), code, 0.75, 23)
    assert run.codes == [lo, hi]


@pytest.mark.parametrize("after, tau", [(1.50e-3 * (1 + 5e-5), 12e-9), (1.52e-3, 200e-9)])
def test_dac_tau_no_step_or_unsettled_fails(monkeypatch, tmp_path, after, tau):
    fake_steps_spice(monkeypatch, 1.50e-3, after, tau)
    with pytest.raises(wk.BenchError):
        blocks.dac_steps(fake_ctx(tmp_path), 100, 0.75, 23)


@pytest.mark.parametrize("tau_i", [1e-9, 20e-9, 90e-9])
def test_icode_step_single_pole(monkeypatch, tmp_path, tau_i):
    run = fake_steps_spice(monkeypatch, 1.50e-3, 1.52e-3, 12e-9, istep=lambda x: pole(x, 0, tau_i))
    _, shape = blocks.dac_steps(fake_ctx(tmp_path), 100, 0.75, 23)
    # the re-centring's move from the upper threshold, after the frequency step has settled
    assert run.icodes == [96, 73] and shape["codes"] == [96, 73]
    t0 = pwl_of(run.text, "vf0")[1][0]
    assert pwl_of(run.text, "vi0")[1][0] == pytest.approx(t0 + blocks.TAU_SPAN)
    assert blocks.DAC_METHOD in run.text
    g = np.array(shape["g"])
    edge = np.arange(len(g) + 1) * blocks.ISTEP_DT
    # bin means of the pole, up to where it is within 1e-3 of its end
    mean = 1 - tau_i / blocks.ISTEP_DT * (np.exp(-edge[:-1] / tau_i) - np.exp(-edge[1:] / tau_i))
    assert np.allclose(g, mean, atol=1.5e-3)
    assert abs(1 - g[-1]) > blocks.ISTEP_TOL and len(g) * blocks.ISTEP_DT == pytest.approx(
        tau_i * np.log(1 / blocks.ISTEP_TOL), rel=0.05)
    assert shape["tau_area_s"] == pytest.approx(tau_i, rel=0.01, abs=0.01e-9)
    assert shape["pole_err"] < 0.01


def test_icode_step_fast_with_a_slow_tail(monkeypatch, tmp_path):
    # 95 % within a nanosecond and 5 % with 50 ns, as the binary DAC steps at tt
    def two(x):
        return 0.95 * pole(x, 0, 0.3e-9) + 0.05 * pole(x, 0, 50e-9)

    fake_steps_spice(monkeypatch, 1.50e-3, 1.52e-3, 12e-9, istep=two)
    _, shape = blocks.dac_steps(fake_ctx(tmp_path), 100, 0.75, 23)
    g = np.array(shape["g"])
    assert g[20] == pytest.approx(0.95 + 0.05 * (1 - np.exp(-5.1 / 50)), abs=0.005) and g[-1] > 0.99
    assert shape["tau_area_s"] == pytest.approx(0.95 * 0.3e-9 + 0.05 * 50e-9, rel=0.02)
    # one time constant does not fit it
    assert shape["pole_err"] > 0.3


@pytest.mark.parametrize("edit", [dict(short=True), dict(garble=True), dict(istep=lambda x: 0 * x),
                                  dict(istep=lambda x: pole(x, 0, 300e-9))])
def test_dac_steps_garbled_short_flat_or_unsettled_fails(monkeypatch, tmp_path, edit):
    fake_steps_spice(monkeypatch, 1.50e-3, 1.52e-3, 12e-9, **edit)
    with pytest.raises((wk.BenchError, ValueError)):
        blocks.dac_steps(fake_ctx(tmp_path), 100, 0.75, 23)


def test_dac_steps_missing_table_or_bad_move_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.wk, "run", lambda ctx, name, text: "bench-done")
    with pytest.raises(OSError):
        blocks.dac_steps(fake_ctx(tmp_path / "empty"), 100, 0.75, 23)
    with pytest.raises(wk.BenchError):
        blocks.dac_steps(fake_ctx(tmp_path), 100, 0.75, 0)


# integral DAC carries

LSB = 0.75e-6


def carry_codes(text):
    """(time, code after) at every change of the deck's icode, and the code at 0."""
    bits = [pwl_of(text, f"vi{k}") for k in range(7)]
    times = sorted({t for b in bits for t, _ in b})
    code = lambda t: sum(int(round(np.interp(t, *zip(*b)) / VDD)) << k for k, b in enumerate(bits))
    changes = [(a, code(b)) for a, b in zip(times, times[1:]) if code(b) != code(a)]
    return code(0), changes


def fake_carry_spice(monkeypatch, tau=2e-9, glitch=(0.0, 0.0), slow=None, short=False, garble=False):
    """Each change of icode moves the current by LSB a code with tau, plus glitch = (LSB, s) of
    extra current for s seconds after a step up and the same after a step down."""
    def run(ctx, name, text):
        run.text = text
        run.start, run.changes = carry_codes(text)
        tstop = float(re.search(r"^tran 100p (\S+)", text, flags=re.M).group(1))
        t = np.unique(np.concatenate([np.arange(0, tstop, 0.5e-9)] +
                                     [tk + np.arange(0, 40e-9, 0.01e-9) for tk, _ in run.changes] + [[tstop]]))
        t = t[t <= (tstop - 50e-9 if short else tstop)]
        i = 1.5e-3 + LSB * run.start * np.ones(len(t))
        prev = run.start
        for tk, c in run.changes:
            i += LSB * (c - prev) * (slow(t - tk) if slow else pole(t, tk, tau))
            if abs(c - prev) == 1:
                i += glitch[0] * LSB * ((t > tk) & (t <= tk + glitch[1]))
            prev = c
        with open(os.path.join(ctx.dir, "dac_carry.txt"), "w") as fh:
            np.savetxt(fh, np.column_stack([t, i]))
            if garble:
                fh.write("1.0e-6 0.1.6\n")
        return "bench-done"

    monkeypatch.setattr(blocks.wk, "run", run)
    return run


def test_carry_steps_order_and_codes(monkeypatch, tmp_path):
    run = fake_carry_spice(monkeypatch)
    out = blocks.carry_steps(fake_ctx(tmp_path), 114, 0.8)
    assert [(c["from"], c["to"]) for c in out] == [(31, 32), (32, 31), (63, 64), (64, 63), (95, 96), (96, 95)]
    assert run.start == 31 and [c for _, c in run.changes] == [32, 31, 63, 64, 63, 95, 96, 95]
    # each carry's first step comes after a settled stretch of its lower code
    t = [tk for tk, _ in run.changes]
    assert t[0] == pytest.approx(blocks.CARRY_SETTLE) and t[3] - t[2] == pytest.approx(blocks.CARRY_SETTLE)
    assert t[1] - t[0] == pytest.approx(blocks.CARRY_SPAN)
    # the frequency code is held, and the deck integrates by gear
    assert all(c["dt_s"] == blocks.ISTEP_DT for c in out) and blocks.DAC_METHOD in run.text
    assert re.search(r"^vf6 f6 0 dc 1.8$", run.text, flags=re.M) and re.search(r"^vf3 f3 0 dc 0$", run.text, flags=re.M)


@pytest.mark.parametrize("tau", [0.5e-9, 3e-9])
def test_carry_steps_single_pole(monkeypatch, tmp_path, tau):
    fake_carry_spice(monkeypatch, tau=tau)
    for c in blocks.carry_steps(fake_ctx(tmp_path), 114, 0.8):
        g = np.array(c["g"])
        edge = np.arange(len(g) + 1) * blocks.ISTEP_DT
        mean = 1 - tau / blocks.ISTEP_DT * (np.exp(-edge[:-1] / tau) - np.exp(-edge[1:] / tau))
        assert np.allclose(g, mean, atol=2e-3)
        # the shape ends at the last bin more than CARRY_TOL from 1
        assert abs(1 - g[-1]) > blocks.CARRY_TOL
        assert len(g) * blocks.ISTEP_DT == pytest.approx(tau * np.log(1 / blocks.CARRY_TOL), abs=blocks.ISTEP_DT)
        # the missing charge over one LSB
        assert np.sum(1 - g) * c["dt_s"] == pytest.approx(tau, rel=0.03)


def test_carry_steps_glitch_charge(monkeypatch, tmp_path):
    # 4 LSB missing for 2 ns after every one-code step: 8 LSB-ns more missing going up, and as
    # much extra current, so that much less missing, going down
    fake_carry_spice(monkeypatch, tau=1e-9, glitch=(-4.0, 2e-9))
    for c in blocks.carry_steps(fake_ctx(tmp_path), 114, 0.8):
        g = np.array(c["g"])
        area = np.sum(1 - g) * c["dt_s"]
        up = c["to"] > c["from"]
        assert area == pytest.approx(1e-9 + (8e-9 if up else -8e-9), abs=0.05e-9)
        assert g[2] == pytest.approx((-4.0 if up else 4.0) + 1 - np.exp(-0.625), abs=0.05)


@pytest.mark.parametrize("edit", [dict(short=True), dict(garble=True), dict(slow=lambda x: 0 * x),
                                  dict(slow=lambda x: pole(x, 0, 150e-9))])
def test_carry_steps_garbled_short_flat_or_unsettled_fails(monkeypatch, tmp_path, edit):
    fake_carry_spice(monkeypatch, **edit)
    with pytest.raises((wk.BenchError, ValueError)):
        blocks.carry_steps(fake_ctx(tmp_path), 114, 0.8)


def test_carry_steps_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.wk, "run", lambda ctx, name, text: "bench-done")
    with pytest.raises(OSError):
        blocks.carry_steps(fake_ctx(tmp_path / "empty"), 114, 0.8)


# sampler offsets

def header_ctx(tmp_path, text=None):
    ctx = fake_ctx(tmp_path)
    ctx.header = os.path.join(str(tmp_path), "header.spice")
    ctx.netlist = os.path.join(str(tmp_path), "cells.spice")
    with open(ctx.header, "w") as fh:
        fh.write(text if text is not None else
                 "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    return ctx


def test_offset_deck_draws_mismatch_beside_a_nominal_sampler(tmp_path):
    ctx = header_ctx(tmp_path)
    deck = blocks.offset_deck(ctx, 5, seed=3)
    header = open(os.path.join(str(tmp_path), "header_mismatch.spice")).read()
    assert ".param MC_MM_SWITCH=1\n" in header and ".option seed=3\n" in header
    assert ".param MC_PR_SWITCH=0" in header and "MC_MM_SWITCH=0" not in header
    assert f".include {os.path.join(str(tmp_path), 'header_mismatch.spice')}" in deck
    assert ".subckt wk_sampler_nominal inp inn ck q qb vdd vss MC_MM_SWITCH=0" in deck
    samplers = re.findall(r"^xs(\d+) inp\1 inn\1 ck\1 q\1 qb\1 vdd 0 (\S+)$", deck, flags=re.M)
    assert samplers == [("0", "wk_sampler_nominal")] + [(str(k), "wk_sampler") for k in range(1, 6)]
    # every sampler before any other device, with its own clock stages and the lane's q load
    first_other = min(deck.index("XMP2_0"), deck.index("xlq0"))
    assert all(deck.index(f"xs{k} ") < first_other for k in range(6))
    for k in range(6):
        assert f"xlq{k} 0 q{k} lq{k} vdd 0 wk_latch" in deck and f"cck{k} ck{k} 0 29.8f" in deck
    # one transient, every decision read before the clock falls and stepping its own input
    assert deck.count("\ntran 2p") == 1 and "reset" not in deck
    for j in range(blocks.OFFSET_STEPS):
        assert f"meas tran r find v(q5) at={blocks.READ_AT + j * blocks.PERIOD:.4e}" in deck
    assert all(f"bx{k} 0 x{k} i = 1e-12 * v(step) * (v(q{k}) > 0.9 ? -1 : 1)" in deck for k in range(6))
    assert "echo bench-done\nquit 0" in deck and "$ROOT" not in deck


@pytest.mark.parametrize("text", ["* tt\n.option seed=1\n", "* tt\n.param MC_MM_SWITCH=0\n",
                                  "* tt\n.param MC_MM_SWITCH=1\n.option seed=1\n"])
def test_offset_deck_header_without_its_switch_fails(tmp_path, text):
    with pytest.raises(wk.BenchError):
        blocks.offset_deck(header_ctx(tmp_path, text), 5)


def offsets_log(values):
    return "".join(f"offset{k}_mv = {v}\n" for k, v in enumerate(values)) + "bench-done\n"


def test_sampler_offsets_nominal_and_sigma(monkeypatch, tmp_path):
    drawn = [4.5, -3.25, 0.5, 7.0, -6.0, 1.25]
    monkeypatch.setattr(blocks.wk, "run", lambda ctx, name, text: offsets_log([0.125] + drawn))
    nominal, sigma = blocks.sampler_offsets(header_ctx(tmp_path), 6)
    assert nominal == pytest.approx(0.125e-3, rel=1e-12)
    assert sigma == pytest.approx(np.std(drawn, ddof=1) * 1e-3, rel=1e-12)


@pytest.mark.parametrize("log", [offsets_log([0.1, 2.0, 3.0]), "bench-done\n",
                                 offsets_log([0.1, 2.0, 3.0, 4.0]).replace("offset2_mv = 3.0", "offset2_mv = \n3.0")])
def test_sampler_offsets_missing_figure_fails(monkeypatch, tmp_path, log):
    monkeypatch.setattr(blocks.wk, "run", lambda ctx, name, text: log)
    with pytest.raises(wk.BenchError):
        blocks.sampler_offsets(header_ctx(tmp_path), 3)


def test_drawn_offsets_fixed_seed():
    z = np.random.default_rng(blocks.DRAW_SEED).standard_normal(6)
    got = blocks.drawn_offsets(0.2e-3, 5.5e-3)
    assert np.allclose(got, 0.2e-3 + 5.5e-3 * z, rtol=0, atol=1e-15)
    assert got == blocks.drawn_offsets(0.2e-3, 5.5e-3)
    assert np.allclose(blocks.drawn_offsets(0.0, 0.0), 0.0)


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
ISTEP = {"dt_s": 0.25e-9, "g": [0.5, 0.9, 0.99, 0.998], "tau_area_s": 0.15e-9, "pole_err": 0.2,
         "codes": [96, 73]}


CARRY_G = [-2.0, 4.0, 1.5, 1.05, 1.01]


def fake_dac_steps(ctx, code, vring, move):
    fake_dac_steps.move = move
    return 14.5e-9, dict(ISTEP)


def fake_carry_steps(ctx, code, vring):
    fake_carry_steps.code = code
    return [{"from": a, "to": b, "dt_s": blocks.ISTEP_DT, "g": list(CARRY_G)}
            for lo, hi in blocks.CARRIES for a, b in ((lo, hi), (hi, lo))]


def measured(monkeypatch, tmp_path, corner="tt", draws=blocks.OFFSET_SAMPLES):
    b = Blocks()
    monkeypatch.setattr(ring, "osc_deck", b.osc_deck)
    monkeypatch.setattr(ring, "dac_sweep", b.dac_sweep)
    monkeypatch.setattr(ring, "dac_deck", b.dac_deck)
    monkeypatch.setattr(blocks, "dac_steps", fake_dac_steps)
    monkeypatch.setattr(blocks, "carry_steps", fake_carry_steps)
    monkeypatch.setattr(blocks, "step_response", lambda ctx: (-0.2, np.array(STEP_V)))
    monkeypatch.setattr(blocks, "sampler_offsets", lambda ctx, samples: (-2.25e-3, 5.5e-3 if samples else 0.0))
    p, (i1, fc, curve) = blocks.measure(fake_ctx(tmp_path, corner), lambda s: None, draws=draws)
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
    monkeypatch.setattr(blocks, "dac_steps", fake_dac_steps)
    monkeypatch.setattr(blocks, "carry_steps", fake_carry_steps)
    monkeypatch.setattr(blocks, "step_response", lambda ctx: (-0.2, np.array(STEP_V)))
    monkeypatch.setattr(blocks, "sampler_offsets", lambda ctx, samples: (-2.25e-3, 5.5e-3))
    p, (i1, fc, curve) = blocks.measure(fake_ctx(tmp_path), lambda s: None, rate=rate, target=target,
                                        draws=blocks.OFFSET_SAMPLES)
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
    assert m["istep_dt"] == 0.25e-9 and list(m["istep_g"]) == ISTEP["g"]
    # the six carries at the bench's own code, in the model's order
    assert fake_carry_steps.code == p["codes"]["rate_1.25e9"]
    assert [(c["from"], c["to"]) for c in p["ring"]["icode_carries"]] == list(params.CARRIES)
    assert [list(g) for _, g in m["carries"]] == [CARRY_G] * 6
    # the integral move is k_fi codes at the bench's code
    assert fake_dac_steps.move == round(p["ring"]["k_fi"])
    assert m["step_v0"] == -0.2 and len(m["step_v"]) == len(STEP_V)
    assert np.allclose(m["offset_v"], blocks.drawn_offsets(-2.25e-3, 5.5e-3))
    assert p["sampler"]["offset_sigma_v"] == 5.5e-3 and p["sampler"]["offset_nominal_v"] == -2.25e-3
    assert p["sampler"]["offset_samples"] == blocks.OFFSET_SAMPLES
    assert m["noise_v"] == blocks.SAMPLER_NOISE_V
    assert m["fire_ratio"] == blocks.CFD_FIRE["tt"]
    params.write_model_text(m, os.path.join(tmp_path, "params.txt"))


@pytest.mark.parametrize("path", [("ring", "alpha"), ("ring", "kp_codes"), ("ring", "ki_lsb"), ("ring", "df_dtemp"),
                                  ("ring", "icode_step"), ("ring", "icode_step", "g"), ("step", "v"),
                                  ("sampler", "offset_v"), ("clocks", "x45_ui"), ("cfd",)])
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
    for measured_key in ("ring", "step", "sampler.offset_v", "sampler.offset_sigma_v", "ring.k_fi",
                         "ring.tau_dac_s", "ring.icode_step"):
        assert not any(measured_key == k or measured_key.startswith(k + ".") for k in assumed)


def test_measure_without_draws_takes_the_nominal_offset(monkeypatch, tmp_path):
    # the lane and the sweep draw no mismatch
    _, p, _ = measured(monkeypatch, tmp_path, draws=0)
    assert p["sampler"]["offset_v"] == [-2.25e-3] * 6 and p["sampler"]["offset_sigma_v"] == 0.0
    assert p["sampler"]["offset_samples"] == 0 and "sampler.offset_v" in p["assumed"]


def test_sampler_offsets_of_one_draw_fail(tmp_path):
    with pytest.raises(wk.BenchError):
        blocks.sampler_offsets(header_ctx(tmp_path), 1)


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

def run_main(monkeypatch, capsys, tmp_path, measure, args=()):
    monkeypatch.setattr(blocks.wk, "Context", lambda *a, **k: fake_ctx(tmp_path))
    monkeypatch.setattr(blocks, "measure", measure)
    out = os.path.join(tmp_path, "out.json")
    monkeypatch.setattr(sys, "argv", ["blocks.py", "--out", out, *args])
    blocks.main()
    return wk.figures(capsys.readouterr().out), out


def test_main_writes_the_json_and_prints_figures(monkeypatch, capsys, tmp_path):
    b = Blocks()
    p = {"ring": {"f_code_hz": list(b.f(b.i)), "k_fi": 23.994, "tau_dac_s": 14.5e-9, "icode_step": ISTEP},
         "codes": {"rate_1.25e9": 100},
         "sampler": {"offset_v": [-2.25e-3] * 6, "offset_nominal_v": -2.25e-3, "offset_sigma_v": 5.5e-3},
         "step": {"v0": -0.2, "v": [0.0, 0.19]}}
    fig, out = run_main(monkeypatch, capsys, tmp_path, lambda ctx, log, rate=None, draws=0, slopes=False: (p, None))
    assert json.load(open(out)) == p
    assert fig["f_code_mhz"] == pytest.approx(b.f(b.i[100]) / 1e6, abs=1e-4)
    assert fig["k_fi"] == 23.994 and fig["tau_dac_ns"] == 14.5
    assert fig["offset_mv"] == -2.25 and fig["step_mv"] == 390.0
    assert fig["offset_sigma_mv"] == 5.5 and fig["icode_area_ns"] == 0.15


def test_main_with_slopes_prints_them(monkeypatch, capsys, tmp_path):
    b = Blocks()
    p = {"ring": {"f_code_hz": list(b.f(b.i)), "k_fi": 23.994, "tau_dac_s": 14.5e-9, "icode_step": ISTEP,
                  "df_dvdd": 0.307, "df_dtemp": 1.4575e-3},
         "codes": {"rate_1.25e9": 100},
         "sampler": {"offset_v": [-2.25e-3] * 6, "offset_nominal_v": -2.25e-3, "offset_sigma_v": 5.5e-3},
         "step": {"v0": -0.2, "v": [0.0, 0.19]}}
    asked = []

    def measure(ctx, log, rate=None, draws=0, slopes=False):
        asked.append(slopes)
        return p, None

    fig, out = run_main(monkeypatch, capsys, tmp_path, measure, ("--slopes",))
    assert asked == [True]
    assert json.load(open(out)) == p
    assert fig["df_dvdd_pct_per_v"] == 30.7 and fig["df_dtemp_ppm_per_k"] == 1457.5


def test_slopes_need_the_whole_table(monkeypatch, tmp_path):
    with pytest.raises(wk.BenchError):
        blocks.measure(fake_ctx(tmp_path), lambda s: None, rate=1.25e9, slopes=True)


def test_main_failing_measure_exits_non_zero(monkeypatch, capsys, tmp_path):
    def measure(ctx, log, rate=None, draws=0, slopes=False):
        raise wk.BenchError("the DAC step never reached 63 % of its final current")

    with pytest.raises(SystemExit) as e:
        run_main(monkeypatch, capsys, tmp_path, measure)
    assert e.value.code == 1
    assert not os.path.exists(os.path.join(tmp_path, "out.json"))


def behavioural_offset_deck(tmp_path, offsets):
    """offset_deck with every sampler a comparator of known offset (its subcircuit parameter), the
    kit's clock stages and loads replaced by an ideal clock."""
    ctx = header_ctx(tmp_path)
    with open(ctx.netlist, "w") as fh:
        # decides while ck is high and holds through the precharge, as the SR latch does
        fh.write(".subckt wk_sampler inp inn ck q qb vdd vss off=0\n"
                 "bc c 0 v = (v(inp) - v(inn) > off) ? 1.8 : 0\ns1 c q ck 0 hold\ncq q 0 10f\n"
                 ".model hold sw vt=0.9 vh=0.05 ron=100 roff=1e12\n.ends\n")
    deck = blocks.offset_deck(ctx, len(offsets) - 1)
    keep = []
    for line in deck.splitlines():
        if re.match(r"(XM[PN][23]_|xlq|xxq|cck)", line) or line.startswith(".include " + os.path.join(blocks.wk.ROOT, "build")):
            continue
        # ngspice 45 aborts on this behavioural deck under KLU
        if line == blocks.ring.KLU.strip():
            continue
        if line.startswith("vck ckin 0"):
            line += "\n" + "".join(f"bck{k} ck{k} 0 v = v(ckin)\n" for k in range(len(offsets)))
        m = re.match(r"^xs(\d+) (.*) wk_sampler$", line)
        if m and m.group(1) != "0":
            line += f" off={offsets[int(m.group(1))]:g}"
        keep.append(line)
    text = "\n".join(keep).replace(f".include {ctx.header.replace('header.spice', 'header_mismatch.spice')}", "")
    text = text.replace(".csparam vddc={vdd}", ".param vdd=1.8\n.csparam vddc={vdd}")
    path = os.path.join(str(tmp_path), "offsets.sp")
    with open(path, "w") as fh:
        fh.write(text + "\n")
    r = subprocess.run(["ngspice", "-b", path], cwd=str(tmp_path), capture_output=True, text=True)
    return r.returncode, wk.figures(r.stdout)


def test_offset_search_finds_known_thresholds(tmp_path):
    offsets = [0.0, 4.2e-3, -7.9e-3, 0.33e-3, 25e-3, -31.5e-3]
    code, fig = behavioural_offset_deck(tmp_path, offsets)
    assert code == 0
    resolution = 2 * blocks.OFFSET_SPAN / 2 ** blocks.OFFSET_STEPS
    for k, off in enumerate(offsets):
        assert fig[f"offset{k}_mv"] * 1e-3 == pytest.approx(off, abs=resolution / 2 + 2e-6)


def test_offset_search_beyond_its_span_fails(tmp_path):
    code, fig = behavioural_offset_deck(tmp_path, [0.0, 3e-3, blocks.OFFSET_SPAN + 5e-3])
    assert code != 0 and "offset2_mv" not in fig


CKBUF = """.subckt wk_ckbuf ph0 ph90 ph180 ph270 ck0 ck90 ck180 ck270 vdd vss
XMP2_0 b0 a0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9.0 nf=1
XMP2_180 b180 a180 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.2 nf=1
+ mult=1 m=1
XMN2_180 b180 a180 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 nf=1 m=1
XMP3_180 ck0 b180 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.5 nf=1 m=1
XMN3_180 ck0 b180 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.75 nf=1 m=1
.ends
"""


def test_clock_stages_follow_the_buffer_netlist(tmp_path):
    path = tmp_path / "wk_ckbuf.spice"
    path.write_text(CKBUF)
    stage = blocks.ckbuf_last_stages(str(path))
    assert stage["XMP2"] == "sky130_fd_pr__pfet_01v8 L=0.15 W=2.2 nf=1  mult=1 m=1"
    assert stage["XMN2"].startswith("sky130_fd_pr__nfet_01v8 L=0.15 W=1.1")
    assert stage["XMP3"].split()[2] == "W=5.5" and stage["XMN3"].split()[2] == "W=2.75"


def test_clock_stages_missing_device_or_file_fails(tmp_path):
    path = tmp_path / "wk_ckbuf.spice"
    path.write_text(CKBUF.replace("XMN3_180", "XMN9_180"))
    with pytest.raises(wk.BenchError):
        blocks.ckbuf_last_stages(str(path))
    with pytest.raises(wk.BenchError):
        blocks.ckbuf_last_stages(str(tmp_path / "none.spice"))
