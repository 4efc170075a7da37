#!/usr/bin/env python3
"""Parameters of the model at one corner, from the leaf cells (architecture, sections 4 and 5).

  python3 bench/blocks.py [--corner tt] [--out FILE]

A figure that no simulation here gives is listed under "assumed", with its reason.
"""
import argparse
import concurrent.futures
import json
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wk  # noqa: E402
import ring  # noqa: E402

RATE = 1.25e9
STEP_DT = 5e-12
STEP_SPAN = 15e-9     # 0.1 % settling in 10 ns
STEP_PRE = 12e-9      # a long 0 before the step
STEP_EDGE = 80e-12
TAU_SPAN = 800e-9
# integral DAC: the re-centring's move from the upper threshold, after the frequency step
ICODE_FROM = 96
ISTEP_SPAN = 800e-9
ISTEP_DT = 0.25e-9
ISTEP_TOL = 1e-3      # the shape ends where every later bin is this close to 1
# the integral DAC's major carries, each a one-LSB step up and back from a settled code
CARRIES = ((31, 32), (63, 64), (95, 96))
CARRY_SETTLE = 200e-9
CARRY_SPAN = 100e-9
CARRY_TOL = 0.02      # of one LSB (15 nA at the 1.25 Gb/s code)
# A step of the integral DAC's binary code rings under the trapezoidal rule at any step
# ceiling (+-0.3 % of the current from point to point), so the DAC deck integrates by gear.
DAC_METHOD = ".option method=gear\n"
SAMPLER_NOISE_V = 0.002
CFD_FIRE = {"tt": 0.99, "ss": 0.97, "ff": 0.995}
# sampler offsets: the kit's mismatch drawn for each instance of one deck (.option seed), the
# thresholds found together, and the model's six drawn from the sigma they give
OFFSET_SAMPLES = 8
OFFSET_SEED = 1
OFFSET_SPAN = 0.04
# The search is a successive approximation inside one transient: after each evaluation the
# sampler's own decision steps its input by half the last step, during the precharge, so a
# threshold is read after the decision before it. The hysteresis between the after-1 and after-0
# thresholds is 0.12 mV (bench/sampler_offset.sp), a third of the 0.31 mV resolution. A transient
# from the operating point for every step cost twice as much, and the zero of the latch's
# differential read early reached the decision threshold at another time at each corner.
OFFSET_STEPS = 8      # 80 mV / 2^8: 0.31 mV
PERIOD = 1.6e-9
READ_AT = 0.975e-9
UPDATE = (1.06e-9, 1.46e-9)
# The search is centred 0.1 mV off zero, because the nominal sampler at exactly its threshold was
# still metastable (0.97 V on q) when read at ss.
OFFSET_CENTRE = 0.1e-3
DRAW_SEED = 6


def samplers_in_lane():
    """Sampler instances of wk_datapath in order (D0 E0 D1 E1 X0 X1)."""
    text = open(os.path.join(wk.ROOT, "spice", "wk_datapath.sp")).read()
    return [l.split()[0] for l in text.splitlines() if l.strip().endswith("wk_sampler") and not l.startswith("*")]


def dac_steps(ctx, code, vring, move):
    """Ring current through a one-code frequency step off a band edge at t0, then through the
    integral DAC's move from ICODE_FROM down by `move` codes at t1, in one transient.
    Returns (tau_dac, icode step)."""
    vdd = ctx.vdd
    lo = code if (code + 1) % 8 else code - 1
    hi = lo + 1
    ia, ib = ICODE_FROM, ICODE_FROM - move
    if not 0 < move < ICODE_FROM:
        raise wk.BenchError(f"an integral move of {move} codes from {ICODE_FROM}")
    t0 = 20e-9
    t1 = t0 + TAU_SPAN
    tstop = t1 + ISTEP_SPAN
    d = [f"wavkeel blocks: frequency DAC step {lo} -> {hi}, integral DAC {ia} -> {ib} ({ctx.corner})\n"]
    d += ring.dac_common(ctx) + [DAC_METHOD]
    for name, a, b, t in (("f", lo, hi, t0), ("i", ia, ib, t1)):
        for k in range(7):
            va, vb = vdd * ((a >> k) & 1), vdd * ((b >> k) & 1)
            d.append(f"v{name}{k} {name}{k} 0 pwl(0 {va} {t:.4e} {va} {t + 100e-12:.4e} {vb})\n")
    d += [ring.bus("p", 0, 3, vdd),
          f"vea ea 0 dc 0\nvla la 0 dc 0\nveb eb 0 dc 0\nvlb lb 0 dc 0\nvpd pden 0 dc {vdd}\n",
          f"vr vring 0 dc {vring:.6f}\n",
          f".control\nset num_threads=1\ntran 100p {tstop:.4e} 0 2n\n",
          "wrdata dac_tau.txt i(vr)\necho bench-done\n.endc\n.end\n"]
    wk.run(ctx, "blocks_tau", "".join(d))
    t, y = wk.read_wrdata(os.path.join(ctx.dir, "dac_tau.txt"), 1)
    i = y[:, 0]
    if t[-1] < tstop - 1e-12:
        raise wk.BenchError(f"the DAC steps ended at {t[-1] * 1e9:.1f} ns, before {tstop * 1e9:.1f} ns")
    tau = step_tau(t, i, t0, t1, "frequency")
    shape = step_shape(t, i, t1, tstop, "integral")
    shape["codes"] = [ia, ib]
    return tau, shape


def carry_steps(ctx, code, vring):
    """The integral DAC's one-LSB steps up and down across each major carry at fcode `code`,
    each from a settled code and normalised as step_shape() does it (carry_shape); a list in the
    order of CARRIES, up then down."""
    vdd = ctx.vdd
    knots, steps, t, now = [], [], 0.0, CARRIES[0][0]
    for lo, hi in CARRIES:
        if now != lo:
            knots.append((t, now, lo))
        t += CARRY_SETTLE
        for a, b in ((lo, hi), (hi, lo)):
            knots.append((t, a, b))
            steps.append((a, b, t))
            t += CARRY_SPAN
        now = lo
    tstop = t
    d = [f"wavkeel blocks: integral DAC across its major carries at fcode {code} ({ctx.corner})\n"]
    d += ring.dac_common(ctx) + [DAC_METHOD, ring.bus("f", code, 7, vdd)]
    for k in range(7):
        v = vdd * ((CARRIES[0][0] >> k) & 1)
        pts = [f"0 {v:g}"]
        for tk, a, b in knots:
            va, vb = vdd * ((a >> k) & 1), vdd * ((b >> k) & 1)
            pts.append(f"{tk:.4e} {va:g} {tk + 100e-12:.4e} {vb:g}")
        d.append(f"vi{k} i{k} 0 pwl({' '.join(pts)})\n")
    d += [ring.bus("p", 0, 3, vdd),
          f"vea ea 0 dc 0\nvla la 0 dc 0\nveb eb 0 dc 0\nvlb lb 0 dc 0\nvpd pden 0 dc {vdd}\n",
          f"vr vring 0 dc {vring:.6f}\n",
          f".control\nset num_threads=1\ntran 100p {tstop:.4e} 0 1n\n",
          "wrdata dac_carry.txt i(vr)\necho bench-done\n.endc\n.end\n"]
    wk.run(ctx, "blocks_carry", "".join(d))
    t, y = wk.read_wrdata(os.path.join(ctx.dir, "dac_carry.txt"), 1)
    if t[-1] < tstop - 1e-12:
        raise wk.BenchError(f"the carry steps ended at {t[-1] * 1e9:.1f} ns, before {tstop * 1e9:.1f} ns")
    out = []
    for a, b, tk in steps:
        shape = carry_shape(t, y[:, 0], tk, tk + CARRY_SPAN, f"{a} -> {b}")
        out.append({"from": a, "to": b, "dt_s": ISTEP_DT, "g": shape})
    return out


def bin_means(t, frac, t0, t1, left_out):
    """Means of a normalised step over ISTEP_DT bins from t0, by its trapezoidal area, up to
    left_out before the last sample by t1."""
    m = (t >= t0) & (t <= t1)
    tt, ff = t[m] - t0, frac[m]
    area = np.concatenate([[0.0], np.cumsum(np.diff(tt) * (ff[1:] + ff[:-1]) / 2)])
    edges = np.arange(0.0, tt[-1] - left_out, ISTEP_DT)
    return np.diff(np.interp(edges, tt, area)) / ISTEP_DT


def carry_shape(t, i, t0, t1, what):
    """One-LSB step at t0 as bin means of (I - I_from)/(I_to - I_from) over ISTEP_DT, I_from over the
    5 ns before t0 and I_to over the last 20 ns before t1, up to the last bin more than CARRY_TOL
    from 1."""
    before = (t > t0 - 5e-9) & (t < t0)
    after = (t > t1 - 20e-9) & (t <= t1)
    if not before.any() or not after.any():
        raise wk.BenchError(f"no samples about the integral DAC's carry {what}")
    i0, i1 = np.mean(i[before]), np.mean(i[after])
    if abs(i1 - i0) < 1e-5 * abs(i0):
        raise wk.BenchError(f"the integral DAC's carry {what} moved the ring current by less than 1e-5")
    frac = (i - i0) / (i1 - i0)
    tail = frac[(t > t1 - 50e-9) & (t <= t1)]
    if np.ptp(tail) > 4 * CARRY_TOL:
        raise wk.BenchError(f"the integral DAC's carry {what} still moves {100 * np.ptp(tail):.0f} % of an LSB at the end")
    g = bin_means(t, frac, t0, t1, 20e-9)
    far = np.flatnonzero(np.abs(1 - g) > CARRY_TOL)
    g = g[:far[-1] + 1] if len(far) else g[:1]
    return [round(float(x), 5) for x in g]


def settled_step(t, i, t0, t1, what):
    """The step at t0 normalised 0..1 between the current just before it and its mean over the
    last 50 ns before t1, checked for a flat tail."""
    before = i[(t > t0 - 5e-9) & (t < t0)]
    if len(before) == 0:
        raise wk.BenchError(f"no samples before the {what} DAC's step")
    before = np.mean(before)
    after = np.mean(i[(t > t1 - 50e-9) & (t <= t1)])
    if abs(after - before) < 1e-4 * abs(before):
        raise wk.BenchError(f"the {what} DAC's step moved the ring current by less than 1e-4")
    frac = (i - before) / (after - before)
    tail = frac[(t > t1 - 150e-9) & (t <= t1)]
    # a sloped tail means the span was too short
    if np.ptp(tail) > 0.02:
        raise wk.BenchError(f"the {what} DAC's current still moves {100 * np.ptp(tail):.1f} % of its step at the end")
    return frac


def step_tau(t, i, t0, t1, what):
    """63 % time of the step at t0."""
    frac = settled_step(t, i, t0, t1, what)
    k = np.flatnonzero((t > t0) & (t <= t1) & (frac >= 1 - np.exp(-1)))
    if len(k) == 0:
        raise wk.BenchError(f"the {what} DAC's step never reached 63 % of its final current")
    j = k[0]
    tc = t[j - 1] + (1 - np.exp(-1) - frac[j - 1]) * (t[j] - t[j - 1]) / (frac[j] - frac[j - 1])
    return float(tc - t0)


def step_shape(t, i, t0, t1, what):
    """The step at t0 as bin means over ISTEP_DT, up to the last bin more than ISTEP_TOL from 1;
    with its area time (the integral of 1 - g, which is tau for a single pole) and how far a single
    pole of that tau lies from it."""
    frac = settled_step(t, i, t0, t1, what)
    g = bin_means(t, frac, t0, t1, 50e-9)
    far = np.flatnonzero(np.abs(1 - g) > ISTEP_TOL)
    if len(far) == 0:
        raise wk.BenchError(f"the {what} DAC's step settled within its first bin")
    g = g[:far[-1] + 1]
    tau = float(np.sum(1 - g) * ISTEP_DT)
    mid = (np.arange(len(g)) + 0.5) * ISTEP_DT
    pole = 1 - np.exp(-mid / tau) if tau > 0 else np.ones(len(g))
    return {"dt_s": ISTEP_DT, "g": [round(float(x), 6) for x in g], "tau_area_s": tau,
            "pole_err": float(np.max(np.abs(g - pole)))}


def front_end():
    """Front end from driver to CTLE with the lane's loads, samplers held in precharge."""
    loads = "".join(f"{name} sp sn 0 q{k} qb{k} vdd 0 wk_sampler\ncq{k} q{k} 0 7f\n"
                    for k, name in enumerate(samplers_in_lane()))
    return "".join([".include " + os.path.join(wk.ROOT, "bench", "driver.sp") + "\n",
                    ".include " + os.path.join(wk.ROOT, "bench", "channel.sp") + "\n",
                    ".subckt bench_front d sp sn vdd vddb\n", "iref 0 iref dc 20u\n",
                    "xdrv d txp txn vddb 0 cml_driver\nxch txp txn rxp rxn channel\nxpad rxp rxn 0 pads\n",
                    "xbias iref ibctle ibdac ibcfd vdd 0 wk_bias\nrl1 ibdac 0 25k\nrl2 ibcfd 0 25k\n",
                    "xterm rxp rxn vtt vdd 0 wk_term\nxctle rxp rxn sp sn ibctle vdd 0 wk_ctle\n",
                    "* wires of wavkeel_rx: pads, CTLE outputs, bias line\n",
                    "cw_rxp rxp 0 9f\ncw_rxn rxn 0 9f\ncw_sp sp 0 30f\ncw_sn sn 0 30f\ncw_ib ibctle 0 17f\n",
                    loads,
                    "* the detector's slicer pair, powered down as in the lane\n",
                    "xsl1 vdd sp stl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4\n",
                    "xsl2 vdd sn stl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4\nrstl stl 0 1meg\n",
                    ".ends bench_front\n"])


def step_response(ctx):
    """Sampler input for a 0 -> 1 driver step, t = 0 at mid-edge."""
    vdd = ctx.vdd
    t1 = 1e-9
    ts = t1 + STEP_PRE
    tstop = ts + STEP_SPAN
    e = STEP_EDGE / 2
    d = [f"wavkeel blocks: step response at the sampler inputs ({ctx.corner})\n", ctx.includes(), ring.KLU,
         front_end(), f"vdd vdd 0 dc {vdd}\nvddb vddb 0 dc {vdd}\n",
         f"vdata d 0 pwl(0 0.5 {t1 - e:.4e} 0.5 {t1 + e:.4e} 0 {ts - e:.4e} 0 {ts + e:.4e} 1)\n",
         "xfe d sp sn vdd vddb bench_front\n",
         f".control\nset num_threads=1\ntran 5p {tstop:.4e} 0 10p\n",
         "linearize v(sp) v(sn)\nlet vd = v(sp) - v(sn)\nwrdata step.txt vd\n",
         "echo bench-done\n.endc\n.end\n"]
    wk.run(ctx, "blocks_step", "".join(d))
    t, y = wk.read_wrdata(os.path.join(ctx.dir, "step.txt"), 1)
    v = y[:, 0]
    before = (t > ts - 1e-9) & (t < ts - e)
    if not before.any():
        raise wk.BenchError("no samples before the step")
    v0 = float(np.mean(v[before]))
    grid = ts + np.arange(int(round(STEP_SPAN / STEP_DT)) - 10) * STEP_DT
    vs = np.interp(grid, t, v)
    if vs[-1] - v0 < 0.1:
        raise wk.BenchError(f"the step moved the sampler inputs by only {1000 * (vs[-1] - v0):.1f} mV")
    if np.ptp(vs[-200:]) > 0.01 * (vs[-1] - v0):
        raise wk.BenchError("the step response has not settled at the end of its span")
    return v0, vs


def mismatch_header(ctx, seed):
    """The corner's header with the kit's mismatch switched on and its own seed."""
    text = open(ctx.header).read()
    for pattern, line in ((r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1"),
                          (r"(?m)^\.option seed=\d+\s*$", f".option seed={seed:d}")):
        text, n = re.subn(pattern, line, text)
        if n != 1:
            raise wk.BenchError(f"{ctx.header}: {pattern} matched {n} lines, not one")
    path = os.path.join(ctx.dir, "header_mismatch.spice")
    with open(path, "w") as f:
        f.write(text)
    return path


def ckbuf_last_stages(path=os.path.join(wk.ROOT, "build", "netlists", "wk_ckbuf.spice")):
    """Model and sizes of the last two stages of wk_ckbuf's ck180 chain (its ck0 output), from its
    netlist: {'XMP2': 'sky130_fd_pr__pfet_01v8 L=.. W=.. ...', ...}."""
    try:
        text = open(path).read().replace("\n+", " ")
    except OSError as e:
        raise wk.BenchError(f"{path}: {e.strerror}: run `make netlists`")
    stages = {}
    for name in ("XMP2", "XMN2", "XMP3", "XMN3"):
        m = re.search(rf"(?m)^{name}_180 \S+ \S+ \S+ \S+ (sky130_fd_pr__[np]fet_01v8 .*)$", text)
        if not m:
            raise wk.BenchError(f"{path}: no {name}_180 device")
        stages[name] = m.group(1).strip()
    return stages


def offset_deck(ctx, samples=OFFSET_SAMPLES, seed=OFFSET_SEED):
    """Sampler 0 without mismatch and samplers 1..samples each with its own draw, each clocked and
    loaded on q as d0 in the lane (bench/sampler_offset.sp), each searching its own threshold by
    successive approximation."""
    vdd = ctx.vdd
    n = samples + 1
    d = [f"wavkeel blocks: sampler offsets, {samples} mismatch draws and the nominal ({ctx.corner})\n",
         f".include {mismatch_header(ctx, seed)}\n.include {ctx.netlist}\n", ring.KLU,
         ".include " + os.path.join(wk.ROOT, "build", "netlists", "wk_latch.spice") + "\n",
         ".param vcm=1.25\n.csparam vddc={vdd}\n",
         "* a subcircuit parameter hides the header's switch from the devices inside\n",
         ".subckt wk_sampler_nominal inp inn ck q qb vdd vss MC_MM_SWITCH=0\n"
         "xs inp inn ck q qb vdd vss wk_sampler\n.ends\n",
         f"vdd vdd 0 {{vdd}}\nvck ckin 0 pulse(0 {{vdd}} 0.2n 50p 50p 750p {PERIOD:g})\nvcm cm 0 {{vcm}}\n"]
    # the samplers first, because the draws follow the order of the devices
    for k in range(n):
        d.append(f"ep{k} inp{k} cm x{k} 0 0.5\nen{k} inn{k} cm x{k} 0 -0.5\n"
                 f"xs{k} inp{k} inn{k} ck{k} q{k} qb{k} vdd 0 {'wk_sampler_nominal' if k == 0 else 'wk_sampler'}\n")
    # One driver scaled to every sampler failed gmin stepping at each operating point.
    stage = ckbuf_last_stages()
    d.append("* last two stages of wk_ckbuf; ck0 pins 6.8 fF and wire 23 fF\n")
    for k in range(n):
        d.append(f"XMP2_{k} ckb{k} ckin vdd vdd {stage['XMP2']}\n"
                 f"XMN2_{k} ckb{k} ckin 0 0 {stage['XMN2']}\n"
                 f"XMP3_{k} ck{k} ckb{k} vdd vdd {stage['XMP3']}\n"
                 f"XMN3_{k} ck{k} ckb{k} 0 0 {stage['XMN3']}\n"
                 f"cck{k} ck{k} 0 29.8f\n"
                 f"xlq{k} 0 q{k} lq{k} vdd 0 wk_latch\nxxq{k} q{k} 0 0 0 vdd vdd xq{k} sky130_fd_sc_hd__xnor2_1\n"
                 f"cq{k} q{k} 0 7f\n")
    # step j moves the input by OFFSET_SPAN / 2^(j+1) over the update window: q = 1 down, q = 0 up
    knots = ["0 0"]
    for j in range(OFFSET_STEPS):
        t0, t1 = (j * PERIOD + u for u in UPDATE)
        rate = OFFSET_SPAN / 2 ** (j + 1) / (t1 - t0 - 10e-12)
        knots += [f"{t0:.4e} 0", f"{t0 + 10e-12:.4e} {rate:.6g}", f"{t1 - 10e-12:.4e} {rate:.6g}", f"{t1:.4e} 0"]
    d.append("* the search's step, in V/s\nvstep step 0 pwl(" + " ".join(knots) + ")\n")
    # the inputs start at the centre through 1e12 ohm, a time constant of a second
    d.append(f"vcentre centre 0 dc {OFFSET_CENTRE:g}\n")
    for k in range(n):
        d.append(f"bx{k} 0 x{k} i = 1e-12 * v(step) * (v(q{k}) > {vdd / 2:g} ? -1 : 1)\ncx{k} x{k} 0 1p\n"
                 f"rx{k} x{k} centre 1e12\n")
    tstop = (OFFSET_STEPS - 1) * PERIOD + UPDATE[1] + 50e-12
    c = [".control\nset num_threads=1\n", f"tran 2p {tstop:.4e} 0 10p\n"]
    # A decision still unresolved at its read puts the input within a few uV of the threshold, which
    # the later steps then keep within the resolution (seen at ss: 1.08 V on q at the eighth step).
    for k in range(n):
        for j in range(OFFSET_STEPS):
            c.append(f"let r = -1\nmeas tran r find v(q{k}) at={READ_AT + j * PERIOD:.4e}\n"
                     f"if r < -0.5\necho \"ERROR: q{k} not read at step {j}\"\nquit 1\nend\n"
                     "if r > 0.1 * vddc & r < 0.9 * vddc\n"
                     f"echo \"note: q{k} unresolved ($&r V) at step {j}\"\nend\n")
    edge = OFFSET_SPAN * (1 - 2.0 ** -OFFSET_STEPS) - 1e-6
    for k in range(n):
        c.append(f"let x = -1\nmeas tran x find v(x{k}) at={tstop:.4e}\n"
                 f"if abs(x - {OFFSET_CENTRE:g}) > {edge:.6g}\n"
                 f"echo \"ERROR: sampler {k}'s threshold lies at the end of the search\"\nquit 1\nend\n"
                 f"let off = x * 1e3\necho \"offset{k}_mv = $&off\"\n")
    c.append("echo bench-done\nquit 0\n.endc\n.end\n")
    return "".join(d + c)


def sampler_offsets(ctx, samples=OFFSET_SAMPLES):
    """The nominal sampler's offset and the sample sigma of the mismatch draws (0 without any),
    in V."""
    if samples == 1:
        raise wk.BenchError("one mismatch draw gives no sigma")
    fig = wk.figures(wk.run(ctx, "blocks_offset", offset_deck(ctx, samples)))
    missing = [k for k in range(samples + 1) if f"offset{k}_mv" not in fig]
    if missing:
        raise wk.BenchError(f"the sampler offset deck printed no offset{missing[0]}_mv")
    drawn = np.array([fig[f"offset{k}_mv"] for k in range(1, samples + 1)]) * 1e-3
    return fig["offset0_mv"] * 1e-3, float(np.std(drawn, ddof=1)) if samples else 0.0


def drawn_offsets(nominal, sigma, count=6, seed=DRAW_SEED):
    """The model's sampler offsets (D0 E0 D1 E1 X0 X1) drawn about the nominal."""
    z = np.random.default_rng(seed).standard_normal(count)
    return [float(nominal + sigma * x) for x in z]


def measure(ctx, log, on_table=None, rate=None, target=None, draws=0, slopes=False):
    """Parameters of the model; returns (params, (i1, fc, curve)) with the ring table for the lane.
    With a rate, the table is measured near target (rate/2 by default) and the gains at that code
    alone; without, over every code with the gains at the three rate codes (the sweep). With draws,
    the sampler offsets are drawn from the sigma of that many mismatch instances (the model bench);
    without, every sampler takes the nominal offset. With slopes (whole table only), df/dvdd and
    df/dT at the 1.25 Gb/s code as the ring bench takes them."""
    if slopes and rate is not None:
        raise wk.BenchError("the drift slopes are measured with the whole table only")
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        log("# blocks: step response at the sampler inputs and sampler offsets, beside the ring")
        step = pool.submit(step_response, ctx)
        offset = pool.submit(sampler_offsets, ctx, draws)
        if rate is None:
            log("# blocks: ring table (composite)")
            i1, fc, curve = ring.table(ctx, log)
            rates, own, measured = ring.RATES, RATE, list(range(128))
            if on_table:
                on_table(fc)
            log("# blocks: DAC gains at the three rate codes")
            drift_code = ring.nearest_code(fc, RATE / 2) if slopes else None
            g = ring.gains(ctx, fc, i1, curve, drift_code=drift_code)
        else:
            own = rate
            target = target or rate / 2
            log(f"# blocks: ring table near {target / 1e6:.1f} MHz and the gains at its code")
            i1, fc, curve, g, measured = ring.local_table(ctx, log, target, rate)
            rates = (rate,)
            if on_table:
                on_table(fc)
        code = g["codes"][own]
        log("# blocks: steps of both DACs")
        vr = float(curve.vring(i1[code]))
        carries = pool.submit(carry_steps, ctx, code, vr)
        tau, istep = dac_steps(ctx, code, vr, int(round(g["k_fi"])))
        df_dvdd = df_dtemp = 0.0
        if slopes:
            log("# blocks: supply and temperature slopes at the 1.25 Gb/s code")
            df_dvdd, df_dtemp = ring.drift(ctx, fc[drift_code], g["drift_points"])
        v0, vs = step.result()
        nominal, sigma = offset.result()
        icode_carries = carries.result()
    assumed = {
        "sampler.noise_v_rms": "not simulated: ngspice's devices are silent in transient; the budget's 2 mV rms",
        "clocks": "the nominal quarter UI: no deck here carries wk_pi, whose own bench (bench/tb_pi.sp, "
                  "row pi_position) puts CK45 0.242 to 0.264 UI after CK0 at 250, 400 and 625 MHz at "
                  "tt, ss and ff; the model also runs at both ends of wk_pi's budget (0.19 and 0.31 UI)",
        "cfd.fire_ratio": "from the detector's block bench (bench/tb_cfd.sp), not rerun here",
    }
    if not slopes:
        assumed["ring.df_dvdd"] = ("not measured here: no case of this bench moves the supply (the ring "
                                   "bench measures the slope)")
        assumed["ring.df_dtemp"] = ("not measured here: no case of this bench moves the temperature (the "
                                    "ring bench measures the slope)")
    if not draws:
        assumed["sampler.offset_v"] = ("the nominal sampler's offset at every sampler: this bench draws no "
                                       "mismatch (the model bench does)")
    if rate is not None:
        assumed["ring.f_code_hz"] = (f"measured at codes {sorted(set(measured) - set(ring.COARSE_CODES))[0]}.."
                                     f"{sorted(set(measured) - set(ring.COARSE_CODES))[-1]} and every sixteenth "
                                     "code; the codes between by straight lines in current, the ring's "
                                     "f(I) a spline through three currents near the target, a power law "
                                     "beyond them")
    params = {
        "corner": ctx.corner, "vdd": ctx.vdd, "temp": ctx.temp,
        "ring": {
            "f_code_hz": [float(x) for x in fc],
            "alpha": [float(x) for x in curve.alpha(i1)],
            "kp": [float(x) for x in g["kp"][own]],
            "kp_codes": {f"{r / 1e9:g}e9": [float(x) for x in g["kp"][r]] for r in rates},
            "ki_lsb": float(g["ki_lsb"]),
            "ki_code": int(g["ki_code"]),
            "kp_at": {f"{r / 1e9:g}e9": int(g["codes"][r]) for r in rates},
            "k_fi": float(g["k_fi"]),
            "tau_dac_s": tau,
            "icode_step": istep,
            "icode_carries": icode_carries,
            "df_dvdd": float(df_dvdd),
            "df_dtemp": float(df_dtemp),
            "measured_codes": [int(c) for c in measured],
        },
        "step": {"dt_s": STEP_DT, "v0": v0, "v": [round(float(x), 6) for x in vs]},
        "sampler": {"offset_v": drawn_offsets(nominal, sigma) if draws else [nominal] * 6,
                    "offset_nominal_v": nominal, "offset_sigma_v": sigma, "offset_samples": draws,
                    "noise_v_rms": SAMPLER_NOISE_V},
        "clocks": {"x45_ui": 0.25, "x225_ui": 0.25},
        "cfd": {"fire_ratio": CFD_FIRE.get(ctx.corner, min(CFD_FIRE.values()))},
        "assumed": assumed,
        "codes": {f"rate_{own / 1e9:g}e9": code},
    }
    return params, (i1, fc, curve)


def write(params, path):
    with open(path, "w") as f:
        json.dump(params, f, indent=1)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", help="params JSON (default: the run folder's params.json)")
    ap.add_argument("--rate", type=float, help="measure the table near rate/2 only, as the model bench does")
    ap.add_argument("--slopes", action="store_true", help="also df/dvdd and df/dT (whole table only)")
    a = ap.parse_args()
    log = lambda s: print(s, file=sys.stderr, flush=True)
    try:
        ctx = wk.Context(a.corner, os.path.join(wk.ROOT, "build", "sim", "blocks", a.corner))
        params, _ = measure(ctx, log, rate=a.rate, draws=OFFSET_SAMPLES, slopes=a.slopes)
        out = a.out or os.path.join(ctx.dir, "params.json")
        write(params, out)
        r = params["ring"]
        print(f"f_code_mhz = {r['f_code_hz'][list(params['codes'].values())[0]] / 1e6:.4f}")
        print(f"k_fi = {r['k_fi']:.3f}")
        print(f"tau_dac_ns = {r['tau_dac_s'] * 1e9:.2f}")
        print(f"icode_area_ns = {r['icode_step']['tau_area_s'] * 1e9:.3f}")
        print(f"offset_mv = {params['sampler']['offset_nominal_v'] * 1e3:.3f}")
        print(f"offset_sigma_mv = {params['sampler']['offset_sigma_v'] * 1e3:.3f}")
        print(f"step_mv = {1000 * (params['step']['v'][-1] - params['step']['v0']):.1f}")
        if a.slopes:
            print(f"df_dvdd_pct_per_v = {100 * r['df_dvdd']:.4f}")
            print(f"df_dtemp_ppm_per_k = {1e6 * r['df_dtemp']:.3f}")
        log(f"# params written to {out}")
    except (wk.BenchError, OSError, ValueError) as e:
        wk.fail(str(e))


if __name__ == "__main__":
    main()
