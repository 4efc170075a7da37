#!/usr/bin/env python3
"""Composite frequency table of the clock generator and its loop gains at one corner
(architecture, section 4, "Simulation cost").

  python3 bench/ring.py --corner tt [--edges | --full]

f(code) = f(I(code)), a cubic spline in log I - log f, must agree with direct transients within 0.1 %
alpha = d ln f / d ln I over 250..625 MHz
kp_ratio: IP0 through the ring over its nominal (2^-k/80)/(1+1/32+1/80), pstep 0..4, three rate codes
f00_spread_pct: f at (E,L) = (0,0) across pstep 0..4, worst code
k_fi: icode LSBs worth one frequency code at 1.25 Gb/s
composite_err_pct: worst composite against direct error
"""
import argparse
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wk  # noqa: E402

RATES = (0.5e9, 0.8e9, 1.25e9)
SETTLE = 12e-9      # measure_f's default settling and least cycle count
MIN_CYCLES = 12
# 20 ps: within 0.03 % of 5 ps steps
STEP = "tran 5p {tstop} 0 20p"
# The ring starts from its four phases as they stand in a running ring (tt, 0.43 mA, in parts of
# vdd), so its second period is within 1.3e-4 of the settled one at tt and ff; from ph0 = 0,
# ph180 = vdd the fourth was still 3e-4 off. With two periods of settling and three counted, f at
# each of the six currents is within 87 ppm of a run of ten periods at tt and ff (88 ppm before).
KICK = (("ph0", 0.192), ("ph90", 0.040), ("ph180", 0.474), ("ph270", 0.569))
SETTLE_PERIODS = 2
COUNT_PERIODS = 3
# the direct transients' window: the composite table's f is within 0.02 % of theirs
CHECK_LOW = 0.98
HZ_PER_AMP = 0.75 * 0.387e12  # f per I, 25 % below the extracted ring at code 0, tt (slow transistors cold)
# Six currents put the spline within 52 ppm of one through 22 (tt), the spread of a single
# transient's frequency. The span holds the DAC's codes 0 and 127 at every corner, the crossed
# ones included.
OSC_CURRENTS = (0.40e-3, 2.2e-3, 6)
# Steered-off branches leave nodes held by leakage alone. 1e11 ohm to ground at each node cuts
# the operating-point iterations by four and moves the currents by 3.5e-5. A point that fails
# from its neighbour goes straight to gmin stepping (noopiter), because the direct attempt from
# scratch never converged here.
DAC_OPTIONS = ".option rshunt=1e11 noopiter\n"
# KLU in place of SPARSE: 23 to 34 % less CPU on every deck of this bench, results within 1e-8 V
KLU = ".option klu\n"
SWEEP_PARTS = 2
# signoff runs ngspice in HSPICE compatibility (ngbehavior=hsa), in which a DC sweep solves every
# point from scratch, so 126 of the 128 codes fell back to gmin stepping. With an event-driven
# instance in the deck each point starts from the one before; the currents agree within 3e-10.
WARM_START = "awarm warm dwarm\n.model dwarm d_pulldown(load=1e-12)\n"
# At ff the direct attempt at every operating point fails in 100 Newton iterations and gmin
# stepping follows, for each code of the sweep from its neighbour as for each transient's start.
# There the codes start from scratch and the transients go straight to gmin stepping, with the
# same results to the last digit and 28 % fewer iterations in the sweep.
COLD = ("ff",)
DRIFT_VDD = 0.05
DRIFT_TEMP = 10.0


def bus(name, code, width, vdd):
    """Sources for a bus `name` as plain nodes name6..name0, set to `code`."""
    return "".join(f"v{name}{i} {name}{i} 0 dc {vdd if (code >> i) & 1 else 0}\n" for i in range(width))


def set_bus(name, code, width, vdd):
    return "".join(f"alter v{name}{i} dc={vdd if (code >> i) & 1 else 0}\n" for i in range(width))


def buslist(name, width):
    return " ".join(f"{name}{i}" for i in reversed(range(width)))


# sampler clocks: phase detector, demux and detector pins at tt Liberty capacitance plus 21 fF of
# wire, with the demux's retime register pins (wk_dff, 3.5 fF) and 5 fF more wire a phase below.
# The phase detector's own clock buffers took 0.8, 6.0, 0.8 and 0.1 fF off its kit-cell pins: the
# charge of a rising edge in tb_alexpd, scaled by 1/0.8 because it reads the kit cells at 0.8 of
# their Liberty values.
CKLOAD = {"sck0": 27.0e-15, "sck90": 25.4e-15, "sck180": 27.0e-15, "sck270": 45.0e-15}


def ckload(vdd, band=0):
    """The interpolator and the band select on the clock buffers, six samplers on idle data
    behind the select, and the other clock loads."""
    return ("vsp sp 0 dc 1.35\nvsn sn 0 dc 1.15\n"
            f"vacqen acqen 0 dc {vdd}\nvband band 0 dc {vdd if band else 0}\n"
            "xpi ck0 ck90 ck180 ck270 pien ck45 ck225 vdd 0 wk_pi\n"
            "xband ck0 ck90 ck180 ck270 ck45 ck225 band acqen sck0 sck90 sck180 sck270 sck45 sck225 pien "
            "vdd 0 wk_band\n"
            "xs_d0 sp sn sck0 d0 d0b vdd 0 wk_sampler\nxs_e0 sp sn sck90 e0 e0b vdd 0 wk_sampler\n"
            "xs_d1 sp sn sck180 d1 d1b vdd 0 wk_sampler\nxs_e1 sp sn sck270 e1 e1b vdd 0 wk_sampler\n"
            "xs_x0 sp sn sck45 x0 x0b vdd 0 wk_sampler\nxs_x1 sp sn sck225 x1 x1b vdd 0 wk_sampler\n"
            + "".join(f"cl_{k} {k} 0 {c:.4g}\n" for k, c in CKLOAD.items())
            + "".join(f"cl_{q} {q} 0 7f\n" for q in ("d0", "e0", "d1", "e1"))
            + "cl_rt0 sck0 0 8.5f\ncl_rt90 sck90 0 8.5f\ncl_sck180x sck180 0 5f\ncl_sck270x sck270 0 5f\n"
            + "cl_sck45 sck45 0 8f\ncl_sck225 sck225 0 8f\ncl_x0 x0 0 14f\ncl_x1 x1 0 14f\n"
            # the ring's clocks to wk_pi and wk_band: 2 fanouts + 30 um; wk_pi's outputs: 1 + 30 um
            + "".join(f"cl_{k} {k} 0 7f\n" for k in ("ck0", "ck90", "ck180", "ck270"))
            + "cl_ck45 ck45 0 5f\ncl_ck225 ck225 0 5f\ncl_pien pien 0 5f\n")


def dac_common(ctx):
    vdd = ctx.vdd
    return [ctx.includes(), KLU, DAC_OPTIONS,
            ".include " + os.path.join(wk.ROOT, "spice", "wk_clkgen.sp") + "\n",
            f"vdd vdd 0 dc {vdd}\n", "iref 0 iref dc 20u\n",
            "xbias iref ibctle ibdac ibcfd vdd 0 wk_bias\n",
            "* the CTLE's and the detector's bias inputs, as diodes would hold them\n",
            "rl1 ibctle 0 25k\nrl2 ibcfd 0 25k\n",
            f"xf ibdac {buslist('f', 7)} vring vfp vdd 0 wk_idac_f\n",
            f"xi vfp {buslist('i', 7)} vring vdd 0 wk_idac_i\n",
            f"xp vfp ea la eb lb {buslist('p', 3)} pden vring vdd 0 wk_iprop\n"]


def dac_sweep(ctx, vring):
    """I(code) by two DC sweeps of 64 codes side by side (at ff every code is solved by gmin
    stepping, about 1.1 CPU-s a code), vring held at the ring's own voltage when it is a Curve."""
    vdd = ctx.vdd
    d = [f"wavkeel ring bench: DAC currents over the 128 codes ({ctx.corner})\n"] + dac_common(ctx)
    d.append("vcode code 0 dc 0\n" + ("" if ctx.corner in COLD else WARM_START))
    for i in range(7):
        d.append(f"bf{i} f{i} 0 v = {vdd} * (floor((v(code) + 0.5) / {2 ** i}) - 2 * floor((v(code) + 0.5) / {2 ** (i + 1)}))\n")
    d += [bus("i", 64, 7, vdd), bus("p", 0, 3, vdd),
          f"vea ea 0 dc 0\nvla la 0 dc 0\nveb eb 0 dc 0\nvlb lb 0 dc 0\nvpd pden 0 dc {vdd}\n",
          "vrm vring vrx dc 0\n",
          vring_source(vring), ".control\nset num_threads=1\nset wr_singlescale\n"]
    n = 128 // SWEEP_PARTS
    decks = [(f"ring_dacsweep_{k}", "".join(d) + f"dc vcode {k * n} {k * n + n - 1} 1\n"
              f"wrdata dac_sweep_{k}.txt i(vrm)\necho bench-done\n.endc\n.end\n") for k in range(SWEEP_PARTS)]
    wk.run_all(ctx, decks)
    data = np.vstack([np.loadtxt(os.path.join(ctx.dir, f"dac_sweep_{k}.txt"), ndmin=2)
                      for k in range(SWEEP_PARTS)])
    if data.ndim != 2 or data.shape[0] != 128 or np.any(np.abs(data[:, 0] - np.arange(128)) > 1e-6):
        raise wk.BenchError("the DAC sweep did not give one current at each of the 128 codes")
    return data[:, 1]


def vring_source(vring):
    if isinstance(vring, Curve):
        ii = np.exp(np.linspace(np.log(vring.i[0]), np.log(vring.i[-1]), 40))
        return "bvr vrx 0 v = pwl(i(vrm), " + ", ".join(f"{i:.6e}, {float(vring.vring(i)):.6f}" for i in ii) + ")\n"
    return "bvr vrx 0 v = pwl(v(code), " + ", ".join(f"{c}, {v:.6f}" for c, v in enumerate(vring)) + ")\n"


def dac_deck(ctx, points):
    """DAC current at each (fcode, icode, pstep, ea, la, vring[, vdd, temp]).
    One sweep a temperature, because a lone operating point takes 2.5 times the iterations."""
    vdd = ctx.vdd
    pts = [tuple(p[:6]) + (tuple(p[6:]) if len(p) > 6 else (vdd, ctx.temp)) for p in points]

    # Each value is held flat about its index. A table that sloped between the points made 16 of
    # 17 ascending codes fall back to gmin stepping at tt (5 when flat), the currents within 1e-9.
    def table(values):
        return "pwl(v(idx), " + ", ".join(f"{n + side:g}, {x:.6g}" for n, x in enumerate(values)
                                          for side in (-0.25, 0.25)) + ")"

    d = [f"wavkeel ring bench: DAC currents into a held vring ({ctx.corner})\n", ctx.includes(), KLU, DAC_OPTIONS,
         ".include " + os.path.join(wk.ROOT, "spice", "wk_clkgen.sp") + "\n",
         "vidx idx 0 dc 0\n", WARM_START, f"bvdd vdd 0 v = {table([p[6] for p in pts])}\n",
         "iref 0 iref dc 20u\n",
         "xbias iref ibctle ibdac ibcfd vdd 0 wk_bias\n",
         "rl1 ibctle 0 25k\nrl2 ibcfd 0 25k\n",
         f"xf ibdac {buslist('f', 7)} vring vfp vdd 0 wk_idac_f\n",
         f"xi vfp {buslist('i', 7)} vring vdd 0 wk_idac_i\n",
         f"xp vfp ea la eb lb {buslist('p', 3)} pden vring vdd 0 wk_iprop\n"]
    for name, width, col in (("f", 7, 0), ("i", 7, 1), ("p", 3, 2)):
        for i in range(width):
            d.append(f"b{name}{i} {name}{i} 0 v = {table([p[6] * ((p[col] >> i) & 1) for p in pts])}\n")
    d += [f"bea ea 0 v = {table([p[6] * p[3] for p in pts])}\n",
          f"bla la 0 v = {table([p[6] * p[4] for p in pts])}\n",
          "veb eb 0 dc 0\nvlb lb 0 dc 0\n",
          f"bpd pden 0 v = {table([p[6] for p in pts])}\n",
          "vrm vring vrx dc 0\n", f"bvr vrx 0 v = {table([p[5] for p in pts])}\n",
          ".control\nset num_threads=1\nset wr_singlescale\n"]
    for f in os.listdir(ctx.dir):
        if f.startswith("dac_") and f[4:-4].isdigit():
            os.remove(os.path.join(ctx.dir, f))
    decks = []
    for g, (temp, idx) in enumerate(temp_groups(ctx, [p[7] for p in pts])):
        sweeps = []
        for k, n in enumerate(idx):
            # one sweep per contiguous run
            if k == 0 or n != idx[k - 1] + 1:
                start = n
            if k == len(idx) - 1 or idx[k + 1] != n + 1:
                sweeps.append(f"dc vidx {start} {n} 1\nwrdata dac_{start}.txt i(vrm)\ndestroy all\n")
        deck = "".join(d).replace(DAC_OPTIONS, DAC_OPTIONS + temp_line(ctx, temp), 1)
        decks.append(("ring_dac" if g == 0 else f"ring_dac_t{g}",
                      deck + "".join(sweeps) + "echo bench-done\n.endc\n.end\n"))
    wk.run_all(ctx, decks)
    out = {}
    for f in os.listdir(ctx.dir):
        if f.startswith("dac_") and f.endswith(".txt") and f[4:-4].isdigit():
            data = np.loadtxt(os.path.join(ctx.dir, f), ndmin=2)
            for row in data:
                out[int(round(row[0]))] = row[1]
    missing = [n for n in range(len(pts)) if n not in out]
    if missing:
        raise wk.BenchError(f"DAC operating point {missing[0]} ({points[missing[0]]}) was not measured")
    return np.array([out[n] for n in range(len(pts))])


def start_options(ctx):
    return ".option noopiter\n" if ctx.corner in COLD else ""


def kick(ring_path, vdd):
    return ".ic " + " ".join(f"v({ring_path}.{node})={part * vdd:.4f}" for node, part in KICK) + "\n"


def window(f_low):
    """Settling and stop time for a ring at f_low or above."""
    return SETTLE_PERIODS / f_low, (SETTLE_PERIODS + COUNT_PERIODS + 1) / f_low


def temp_groups(ctx, temps):
    """Indices by temperature, the corner's first.
    Each temperature gets its own deck, because option temp inside a run gave a singular matrix
    in res_generic_po at 37 C."""
    order = sorted(set(temps), key=lambda t: (t != ctx.temp, t))
    return [(t, [n for n, x in enumerate(temps) if x == t]) for t in order]


def temp_line(ctx, temp):
    return "" if temp == ctx.temp else f".temp {temp:g}\n"


def osc_decks(ctx, currents, envs):
    """Point indices a deck: one deck a temperature, because every start expands the kit's cards
    and the netlist again."""
    groups = temp_groups(ctx, [e[1] for e in envs])
    return [(temp, sorted(idx, key=lambda n: currents[n])) for temp, idx in groups]


def osc_deck(ctx, currents, envs=None, name="ring_osc"):
    """f and mean vring of the loaded wk_osc at each current."""
    vdd = ctx.vdd
    envs = envs or [(vdd, ctx.temp)] * len(currents)
    decks = []
    for k, (temp, idx) in enumerate(osc_decks(ctx, currents, envs)):
        d = [f"wavkeel ring bench: ring and clock buffers on an ideal current ({ctx.corner})\n",
             ctx.includes(), KLU, start_options(ctx), temp_line(ctx, temp),
             ".include " + os.path.join(wk.ROOT, "spice", "wk_clkgen.sp") + "\n",
             f"vdd vdd 0 dc {vdd}\n",
             f"ir 0 vring dc {currents[idx[0]]:.6e}\n",
             "* the DACs' output capacitance on vring and the wire\ncdac vring 0 0.3p\n",
             "xo vring ck0 ck90 ck180 ck270 vdd 0 wk_osc\n",
             ckload(vdd),
             kick("xo", vdd),
             ".control\nset num_threads=1\n"]
        for n in idx:
            i, v = currents[n], envs[n][0]
            tstop = window(HZ_PER_AMP * i)[1]
            d.append(f"alter ir dc={i:.6e}\nalter vdd dc={v:.4f}\n"
                     f"{STEP.format(tstop=tstop)}\nwrdata {name}_{n}.txt v(ck0) v(vring)\ndestroy all\n")
        d.append("echo bench-done\n.endc\n.end\n")
        decks.append((f"{name}_d{k}", "".join(d)))
    wk.run_all(ctx, decks)
    f, vr = [], []
    for n, (i, (v, temp)) in enumerate(zip(currents, envs)):
        t, y = wk.read_wrdata(os.path.join(ctx.dir, f"{name}_{n}.txt"), 2)
        fn, vn = measure_f(t, y[:, 0], y[:, 1], v, f"ideal current {i * 1e3:.4f} mA",
                           settle=window(HZ_PER_AMP * i)[0], min_cycles=COUNT_PERIODS)
        f.append(fn)
        vr.append(vn)
    return np.array(f), np.array(vr)


def measure_f(t, ck, vring, vdd, what, settle=SETTLE, min_cycles=MIN_CYCLES):
    """Frequency after `settle` and mean vring."""
    sel = t >= settle
    tc = wk.crossings(t[sel], ck[sel], vdd / 2, rising=True)
    if len(tc) < min_cycles + 1:
        raise wk.BenchError(f"the ring does not oscillate at {what}: {max(len(tc) - 1, 0)} cycles after {settle * 1e9:.0f} ns")
    f = (len(tc) - 1) / (tc[-1] - tc[0])
    m = (t >= tc[0]) & (t <= tc[-1])
    vr = np.trapezoid(vring[m], t[m]) / (t[m][-1] - t[m][0])
    return f, vr


def check_deck(ctx, codes, f_guess, vring):
    """Direct transients of the clock generator, a deck a code.
    The operating point holds vring at the ring's own mean (the table's). Without the hold the
    direct f at code 127 (tt) was still falling 30 ns after the start, and the window read 135 ppm
    above the last 20 periods of that run, against 38 ppm with it; at ss and ff the hold moved f
    by 2 ppm or less."""
    decks = [(f"ring_check_{n}", check_text(ctx, n, c, fg, vr))
             for n, (c, fg, vr) in enumerate(zip(codes, f_guess, vring))]
    wk.run_all(ctx, decks)
    f = []
    for n, (c, fg) in enumerate(zip(codes, f_guess)):
        t, y = wk.read_wrdata(os.path.join(ctx.dir, f"chk_{n}.txt"), 2)
        f.append(measure_f(t, y[:, 0], y[:, 1], ctx.vdd, f"code {c}", settle=window(CHECK_LOW * fg)[0],
                           min_cycles=COUNT_PERIODS)[0])
    return np.array(f)


def check_text(ctx, n, code, f_guess, vring):
    vdd = ctx.vdd
    return "".join([
        f"wavkeel ring bench: the clock generator by transient ({ctx.corner})\n", ctx.includes(), KLU,
        start_options(ctx),
        ".include " + os.path.join(wk.ROOT, "spice", "wk_clkgen.sp") + "\n",
        f"vdd vdd 0 dc {vdd}\n", "iref 0 iref dc 20u\n",
        "xbias iref ibctle ibdac ibcfd vdd 0 wk_bias\n", "rl1 ibctle 0 25k\nrl2 ibcfd 0 25k\n",
        bus("f", code, 7, vdd), bus("i", 64, 7, vdd), bus("p", 0, 3, vdd),
        f"vpd pden 0 dc {vdd}\nvea ea 0 dc 0\nvla la 0 dc 0\nveb eb 0 dc 0\nvlb lb 0 dc 0\n",
        f"xck ibdac {buslist('f', 7)} {buslist('i', 7)} {buslist('p', 3)} pden ea la eb lb "
        "ck0 ck90 ck180 ck270 vring vfp vdd 0 wk_clkgen\n",
        ckload(vdd),
        kick("xck.xo", vdd).rstrip("\n") + f" v(vring)={vring:.5f}\n",
        ".control\nset num_threads=1\n",
        f"{STEP.format(tstop=window(CHECK_LOW * f_guess)[1])}\nwrdata chk_{n}.txt v(ck0) v(vring)\n",
        "echo bench-done\n.endc\n.end\n"])


class Curve:
    """f(I) and vring(I) of the ring, as splines in log I, continued straight (a power law)
    beyond the measured currents."""

    def __init__(self, i, f, v):
        order = np.argsort(i)
        self.i, self.f, self.v = i[order], f[order], v[order]
        li = np.log(self.i)
        self.span = (li[0], li[-1])
        self.lf = CubicSpline(li, np.log(self.f))
        self.vr = CubicSpline(li, self.v)

    def _eval(self, spline, i, order=0):
        li = np.log(i)
        inside = np.clip(li, *self.span)
        if order:
            return spline(inside, 1)
        return spline(inside) + spline(inside, 1) * (li - inside)

    def freq(self, i):
        return np.exp(self._eval(self.lf, i))

    def vring(self, i):
        return self._eval(self.vr, i)

    def alpha(self, i):
        return self._eval(self.lf, i, 1)


def table(ctx, log=print, npts=OSC_CURRENTS[2]):
    """Composite table (I(code), f(code), curve)."""
    lo, hi = OSC_CURRENTS[:2]
    currents = np.exp(np.linspace(np.log(lo), np.log(hi), npts))
    f, v = osc_deck(ctx, currents)
    curve = Curve(currents, f, v)
    i1 = dac_sweep(ctx, curve)
    if np.any(i1 <= 0):
        raise wk.BenchError("a DAC code gives no current into vring")
    if i1.min() < lo or i1.max() > hi:
        raise wk.BenchError(f"the DAC's currents {i1.min() * 1e3:.3f}..{i1.max() * 1e3:.3f} mA leave the "
                            f"ring's measured span {lo * 1e3:.2f}..{hi * 1e3:.2f} mA")
    fc = curve.freq(i1)
    log(f"# I(0) = {i1[0] * 1e3:.4f} mA, I(127) = {i1[127] * 1e3:.4f} mA at {ctx.corner}")
    return i1, fc, curve


# The model and the lane at one rate need the table near their own code only: the ring at three
# currents within -15 .. +18 % of the target's (its f per current moves less than that over the
# corners), the DAC at every sixteenth code and at 8 codes either side of the target, the codes
# between in current by straight lines. The coarse search only asks of the far codes that they
# lie on the right side of the target.
HZ_NOMINAL = 0.387e12
LOCAL_SPAN = (0.85, 1.0, 1.18)
LOCAL_CODES = 8
COARSE_CODES = tuple(range(0, 128, 16)) + (127,)


def local_table(ctx, log, f_target, rate):
    """Table near f_target and the gains at its code: (i1, fc, curve, gains, measured codes)."""
    hz_per_amp = HZ_NOMINAL
    for attempt in range(2):
        i_est = f_target / hz_per_amp
        currents = i_est * np.array(LOCAL_SPAN)
        f, v = osc_deck(ctx, currents)
        if f[0] < f_target < f[-1]:
            break
        # a ring far from the nominal f per current: once more about its own
        hz_per_amp = f[1] / currents[1]
    else:
        raise wk.BenchError(f"the ring's {f[0] / 1e6:.1f}..{f[-1] / 1e6:.1f} MHz at {currents[0] * 1e3:.3f}.."
                            f"{currents[-1] * 1e3:.3f} mA do not bracket {f_target / 1e6:.1f} MHz")
    curve = Curve(currents, f, v)
    vr = float(curve.vring(i_est))
    coarse = list(COARSE_CODES)
    ic = dac_deck(ctx, [(c, 64, 0, 0, 0, vr) for c in coarse])
    if np.any(ic <= 0) or np.any(np.diff(ic) <= 0):
        raise wk.BenchError("the DAC's currents at every sixteenth code are not positive and rising")
    i1 = np.interp(np.arange(128), coarse, ic)
    code = nearest_code(curve.freq(i1), f_target)
    dense = list(range(max(0, code - LOCAL_CODES), min(127, code + LOCAL_CODES) + 1))
    for attempt in range(2):
        extra = [(c, 64, 0, 0, 0, float(curve.vring(i1[c]))) for c in dense]
        g = gains(ctx, curve.freq(i1), i1, curve, rates=(rate,), extra=extra, ki_rate=rate,
                  targets={rate: f_target})
        i1[dense] = g["extra"]
        fc = curve.freq(i1)
        if nearest_code(fc, f_target) == g["codes"][rate]:
            break
        # the gains were taken one code off the target: again at the measured code
        dense = [c for c in range(max(0, nearest_code(fc, f_target) - LOCAL_CODES),
                                  min(127, nearest_code(fc, f_target) + LOCAL_CODES) + 1)]
    else:
        raise wk.BenchError("the target code moved again after the dense DAC points")
    if np.any(np.diff(fc) <= 0):
        raise wk.BenchError("the local ring table is not rising")
    if not fc[0] / 1.006 < f_target < fc[-1] * 1.006:
        raise wk.BenchError(f"{f_target / 1e6:.1f} MHz lies outside the DAC's reach "
                            f"{fc[0] / 1e6:.1f}..{fc[-1] / 1e6:.1f} MHz")
    log(f"# local table: {f_target / 1e6:.1f} MHz at code {g['codes'][rate]}, DAC measured at "
        f"codes {dense[0]}..{dense[-1]} and every sixteenth code")
    return i1, fc, curve, g, sorted(set(coarse) | set(dense))


def nearest_code(fc, target):
    return int(np.argmin(np.abs(fc / target - 1)))


def gains(ctx, fc, i1, curve, drift_code=None, rates=RATES, extra=(), ki_rate=1.25e9, targets=None):
    """Gains at the rate codes as fractions of f, with drift_code also at vdd and temp offsets.
    extra points share the deck; their currents are returned under "extra"."""
    pts, meta = [], []
    for r in rates:
        c = nearest_code(fc, (targets or {}).get(r, r / 2))
        vr = float(curve.vring(i1[c]))
        for k in range(5):
            for ea, la in ((1, 0), (0, 0), (0, 1)):
                pts.append((c, 64, k, ea, la, vr))
                meta.append(("p", r, c, k, ea, la))
        if r == ki_rate:
            for ic in (63, 65):
                pts.append((c, ic, 0, 0, 0, vr))
                meta.append(("i", r, c, ic, 0, 0))
            pts.append((min(c + 1, 127), 64, 0, 0, 0, vr))
            meta.append(("f", r, c, 0, 0, 0))
    envs = []
    if drift_code is not None:
        vr = float(curve.vring(i1[drift_code]))
        envs = [(ctx.vdd + DRIFT_VDD, ctx.temp), (ctx.vdd - DRIFT_VDD, ctx.temp),
                (ctx.vdd, ctx.temp + DRIFT_TEMP), (ctx.vdd, ctx.temp - DRIFT_TEMP)]
        for v, temp in envs:
            pts.append((drift_code, 64, 0, 0, 0, vr, v, temp))
            meta.append(("d", None, drift_code, v, temp, 0))
    for p in extra:
        pts.append(p)
        meta.append(("x", None, p[0], 0, 0, 0))
    ig = dac_deck(ctx, pts)
    fg = curve.freq(ig)
    out = {"kp": {}, "kp_ratio": [], "f00_spread_pct": [], "codes": {}}
    for r in rates:
        idx = {m[3:]: j for j, m in enumerate(meta) if m[1] == r and m[0] == "p"}
        c = [m[2] for m in meta if m[1] == r][0]
        out["codes"][r] = c
        f00 = [fg[idx[(k, 0, 0)]] for k in range(5)]
        out["f00_spread_pct"].append(100 * (max(f00) - min(f00)) / np.mean(f00))
        kp = []
        for k in range(5):
            a_ = float(curve.alpha(ig[idx[(k, 0, 0)]]))
            meas = (fg[idx[(k, 0, 1)]] - fg[idx[(k, 1, 0)]]) / fg[idx[(k, 0, 0)]]
            kp.append(meas)
            out["kp_ratio"].append(meas / (a_ * (2.0 ** -k / 80) / (1 + 1 / 32 + 1 / 80)))
        out["kp"][r] = kp
        if r == ki_rate:
            j63 = [j for j, m in enumerate(meta) if m[1] == r and m[0] == "i" and m[3] == 63][0]
            j65 = [j for j, m in enumerate(meta) if m[1] == r and m[0] == "i" and m[3] == 65][0]
            jf = [j for j, m in enumerate(meta) if m[1] == r and m[0] == "f"][0]
            j0 = idx[(0, 0, 0)]
            out["k_fi"] = (fg[jf] - fg[j0]) / ((fg[j65] - fg[j63]) / 2)
            out["ki_lsb"] = (fg[j65] - fg[j63]) / 2 / fg[j0]
            out["ki_code"] = c
    if envs:
        jd = [j for j, m in enumerate(meta) if m[0] == "d"]
        out["drift_points"] = [(ig[j], v, temp) for j, (v, temp) in zip(jd, envs)]
    out["extra"] = np.array([ig[j] for j, m in enumerate(meta) if m[0] == "x"])
    return out


def drift(ctx, f_code, points):
    """df/dvdd per volt and df/dT per kelvin, as fractions of f_code, the table's f at the code."""
    f, _ = osc_deck(ctx, [p[0] for p in points], [(p[1], p[2]) for p in points], name="ring_drift")
    return (f[0] - f[1]) / (2 * DRIFT_VDD) / f_code, (f[2] - f[3]) / (2 * DRIFT_TEMP) / f_code


def alpha_range(curve):
    """alpha over 250..625 MHz."""
    ii = np.exp(np.linspace(np.log(curve.i[0]), np.log(curve.i[-1]), 200))
    ff = curve.freq(ii)
    band = (ff >= 250e6) & (ff <= 625e6)
    if not band.any():
        raise wk.BenchError("the ring does not reach any frequency in 250..625 MHz")
    return curve.alpha(ii[band])


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--full", action="store_true", help="all 128 codes by transient as well")
    ap.add_argument("--edges", action="store_true", help="both sides of every band edge by transient")
    ap.add_argument("--behavioural", default="", help="comma list of leaf cells to replace by stand-ins")
    a = ap.parse_args()
    beh = [b for b in a.behavioural.split(",") if b]
    try:
        ctx = wk.Context(a.corner, os.path.join(wk.ROOT, "build", "sim", "ring", a.corner), beh)
        log = lambda s: print(s, file=sys.stderr)
        i1, fc, curve = table(ctx, log)
        steps = 100 * (fc[1:] / fc[:-1] - 1)
        if a.full:
            codes = list(range(128))
        elif a.edges:
            codes = sorted(set([0, 127] + [c for b in range(1, 16) for c in (8 * b - 1, 8 * b)]))
        else:
            codes = [0, 127]
        al = alpha_range(curve)
        lane_code = nearest_code(fc, 1.25e9 / 2)
        g = gains(ctx, fc, i1, curve, drift_code=lane_code)
        df_dvdd, df_dtemp = drift(ctx, fc[lane_code], g["drift_points"])
        # The direct transients, the longest decks of this bench, give way to the lanes, the
        # run's longest path.
        wk.defer()
        fd = check_deck(ctx, codes, fc[codes], [float(curve.vring(i1[c])) for c in codes])
        err = 100 * np.abs(fc[codes] / fd - 1)
        with open(os.path.join(ctx.dir, "ring_table.csv"), "w") as fh:
            fh.write("code,i_ma,f_composite_mhz,vring_v\n")
            for c in range(128):
                fh.write(f"{c},{i1[c] * 1e3:.6f},{fc[c] / 1e6:.5f},{float(curve.vring(i1[c])):.5f}\n")
        with open(os.path.join(ctx.dir, "ring_check.csv"), "w") as fh:
            fh.write("code,f_direct_mhz,f_composite_mhz,err_pct\n")
            for c, x, e in zip(codes, fd, err):
                fh.write(f"{c},{x / 1e6:.5f},{fc[c] / 1e6:.5f},{e:.4f}\n")
        print(f"f_min_mhz = {fd[codes.index(0)] / 1e6:.4f}")
        print(f"f_max_mhz = {fd[codes.index(127)] / 1e6:.4f}")
        print(f"max_step_pct = {steps.max():.4f}")
        print(f"min_step_pct = {steps.min():.4f}")
        print(f"alpha_min = {al.min():.4f}")
        print(f"alpha_max = {al.max():.4f}")
        print(f"kp_ratio_min = {min(g['kp_ratio']):.4f}")
        print(f"kp_ratio_max = {max(g['kp_ratio']):.4f}")
        print(f"f00_spread_pct = {max(g['f00_spread_pct']):.5f}")
        print(f"k_fi = {g['k_fi']:.3f}")
        print(f"composite_err_pct = {err.max():.4f}")
        print(f"df_dvdd_pct_per_v = {100 * df_dvdd:.4f}")
        print(f"df_dtemp_ppm_per_k = {1e6 * df_dtemp:.3f}")
    except wk.BenchError as e:
        wk.fail(str(e))


if __name__ == "__main__":
    main()
