#!/usr/bin/env python3
"""The ring bench of wavkeel: the composite frequency table of the clock generator at one corner
(architecture, section 4, "Simulation cost"; review finding R7), and the proportional and
integral gains at the codes for 0.5, 0.8 and 1.25 Gb/s (R2, R5).

How the table is built, in three ngspice runs:
  1. DAC deck: the bias, frequency DAC, integral DAC and proportional path with vring held by an
     ideal source; an operating point at each of the 128 frequency codes (icode 64, pstep 0,
     (E,L) = (0,0)) gives the current into vring, I(code), first at one vring, then again at the
     ring's own vring for that current (from step 2).
  2. Oscillator deck: the ring core and clock buffers (wk_osc), loaded as in the lane (the four
     samplers themselves, and the phase detector's, demux's and detector's clock pins and the
     clock wires as capacitors: see CKLOAD), fed by an ideal current at 12 currents across the
     DAC's span: f(I) and vring(I) by transient, counting ck0's rising crossings.
  3. Check deck: the whole clock generator with the same loads, by transient, at codes 0 and 127:
     f_direct(code). Each such transient of the whole clock generator costs minutes (2 to 4 at
     tt), so the check at both sides of every band edge runs by hand (--edges) and its result is
     in doc/design-notes.md.
The lane bench measures its own free-running ring against this table (table_err_pct), which
covers what the capacitors stand in for.
f(code) = f(I(code)) by a cubic spline in log I - log f; the check must agree within 0.1 %.
alpha = d ln f / d ln I is read off the spline between 250 and 625 MHz (the half-rate range).

Printed figures (name = number): f_min_mhz, f_max_mhz (direct transients at codes 0 and 127),
max_step_pct, min_step_pct (composite table), alpha_min, alpha_max, kp_ratio_min, kp_ratio_max
(proportional step IP0 measured through the ring, over its nominal alpha (2^-k/80)/(1+1/32+1/80),
pstep 0..4 at the three rate codes), f00_spread_pct (f at (E,L) = (0,0) across pstep 0..4, worst
code; R2 asks <= 0.05 %), k_fi (icode LSBs worth one frequency code at 1.25 Gb/s), and
composite_err_pct (worst composite-against-direct error). Any point that does not oscillate, or a
measure that can't be read, stops the bench with a non-zero exit (R8).

Run by hand: python3 bench/ring.py --corner tt   (after `make netlists`)
             python3 bench/ring.py --corner tt --edges  (the check at every band edge too)
             python3 bench/ring.py --corner tt --full   (all 128 codes by transient too)
"""
import argparse
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wk  # noqa: E402

RATES = (0.5e9, 0.8e9, 1.25e9)
SETTLE = 12e-9      # ring and vring settle after the kick
CYCLES = 14         # ck0 periods counted in each measure (at least MIN_CYCLES must be found)
MIN_CYCLES = 12
STEP = "tran 5p {tstop} 0 5p"


def bus(name, code, width, vdd):
    """Sources for a bus `name` as plain nodes name6..name0, set to `code`."""
    return "".join(f"v{name}{i} {name}{i} 0 dc {vdd if (code >> i) & 1 else 0}\n" for i in range(width))


def set_bus(name, code, width, vdd):
    return "".join(f"alter v{name}{i} dc={vdd if (code >> i) & 1 else 0}\n" for i in range(width))


def buslist(name, width):
    return " ".join(f"{name}{i}" for i in reversed(range(width)))


# The clocks' loads besides the samplers: clock pins of the phase detector, demux and detector
# (the kit's tt Liberty pin capacitance, summed over the cells on each clock: ck0 6.8 fF,
# ck90 10.4 fF, ck180 6.8 fF, ck270 24.1 fF) plus the clock wire of wk_datapath (23 fF).
CKLOAD = {"ck0": 29.8e-15, "ck90": 33.4e-15, "ck180": 29.8e-15, "ck270": 47.1e-15}


def ckload(vdd):
    """The four samplers on idle data (a steady 200 mV one) and the other clock loads."""
    return ("vsp sp 0 dc 1.35\nvsn sn 0 dc 1.15\n"
            "xs_d0 sp sn ck0 d0 d0b vdd 0 wk_sampler\nxs_e0 sp sn ck90 e0 e0b vdd 0 wk_sampler\n"
            "xs_d1 sp sn ck180 d1 d1b vdd 0 wk_sampler\nxs_e1 sp sn ck270 e1 e1b vdd 0 wk_sampler\n"
            + "".join(f"cl_{k} {k} 0 {c:.4g}\n" for k, c in CKLOAD.items())
            + "".join(f"cl_{q} {q} 0 7f\n" for q in ("d0", "e0", "d1", "e1")))


def dac_common(ctx):
    vdd = ctx.vdd
    return [ctx.includes(),
            ".include " + os.path.join(wk.ROOT, "spice", "wk_clkgen.sp") + "\n",
            f"vdd vdd 0 dc {vdd}\n", "iref 0 iref dc 20u\n",
            "xbias iref ibctle ibdac ibcfd vdd 0 wk_bias\n",
            "* the CTLE's and the detector's bias inputs, as diodes would hold them\n",
            "rl1 ibctle 0 25k\nrl2 ibcfd 0 25k\n",
            f"xf ibdac {buslist('f', 7)} vring vfp vdd 0 wk_idac_f\n",
            f"xi vfp {buslist('i', 7)} vring vdd 0 wk_idac_i\n",
            f"xp vfp ea la eb lb {buslist('p', 3)} pden vring vdd 0 wk_iprop\n"]


def dac_sweep(ctx, vring):
    """I(code) into vring held at vring[code], icode 64, pstep 0, (E,L) = (0,0): one DC sweep of a
    code source whose bits drive fcode (bit i = floor((code + 0.5) / 2^i) mod 2)."""
    vdd = ctx.vdd
    d = [f"wavkeel ring bench: DAC currents over the 128 codes ({ctx.corner})\n"] + dac_common(ctx)
    d.append("vcode code 0 dc 0\n")
    for i in range(7):
        d.append(f"bf{i} f{i} 0 v = {vdd} * (floor((v(code) + 0.5) / {2 ** i}) - 2 * floor((v(code) + 0.5) / {2 ** (i + 1)}))\n")
    d += [bus("i", 64, 7, vdd), bus("p", 0, 3, vdd),
          f"vea ea 0 dc 0\nvla la 0 dc 0\nveb eb 0 dc 0\nvlb lb 0 dc 0\nvpd pden 0 dc {vdd}\n",
          "vrm vring vrx dc 0\n",
          "bvr vrx 0 v = pwl(v(code), " + ", ".join(f"{c}, {v:.6f}" for c, v in enumerate(vring)) + ")\n",
          ".control\nset num_threads=1\ndc vcode 0 127 1\nset wr_singlescale\nwrdata dac_sweep.txt i(vrm)\n",
          "echo bench-done\n.endc\n.end\n"]
    wk.run(ctx, "ring_dacsweep", "".join(d))
    data = np.loadtxt(os.path.join(ctx.dir, "dac_sweep.txt"))
    if data.ndim != 2 or data.shape[0] != 128 or np.any(np.abs(data[:, 0] - np.arange(128)) > 1e-6):
        raise wk.BenchError("the DAC sweep did not give one current at each of the 128 codes")
    return data[:, 1]


def dac_deck(ctx, points):
    """points: list of (fcode, icode, pstep, ea, la, vring); operating point at each."""
    vdd = ctx.vdd
    d = [f"wavkeel ring bench: DAC currents into a held vring ({ctx.corner})\n"] + dac_common(ctx)
    d += [bus("f", 0, 7, vdd), bus("i", 64, 7, vdd), bus("p", 0, 3, vdd),
          f"vea ea 0 dc 0\nvla la 0 dc 0\nveb eb 0 dc 0\nvlb lb 0 dc 0\nvpd pden 0 dc {vdd}\n",
          "vr vring 0 dc 0.9\n", ".control\nset num_threads=1\n"]
    for n, (fc, ic, ps, ea, la, vr) in enumerate(points):
        d.append(set_bus("f", fc, 7, vdd) + set_bus("i", ic, 7, vdd) + set_bus("p", ps, 3, vdd))
        d.append(f"alter vea dc={vdd if ea else 0}\nalter vla dc={vdd if la else 0}\n")
        d.append(f"alter vr dc={vr:.6f}\nop\nlet iv = i(vr)\necho \"iring_{n} = $&iv\"\ndestroy all\n")
    d.append("echo bench-done\n.endc\n.end\n")
    text = wk.run(ctx, "ring_dac", "".join(d))
    fig = wk.figures(text)
    out = []
    for n in range(len(points)):
        k = f"iring_{n}"
        if k not in fig:
            raise wk.BenchError(f"DAC operating point {n} ({points[n]}) was not measured")
        out.append(fig[k])
    return np.array(out)


def tstop_for(f_guess):
    return SETTLE + 1.25 * (CYCLES + 1) / f_guess


def osc_deck(ctx, currents):
    """f and mean vring of wk_osc, loaded as in the lane, at each ideal current."""
    vdd = ctx.vdd
    d = [f"wavkeel ring bench: ring and clock buffers on an ideal current ({ctx.corner})\n",
         ctx.includes(),
         ".include " + os.path.join(wk.ROOT, "spice", "wk_clkgen.sp") + "\n",
         f"vdd vdd 0 dc {vdd}\n",
         f"ir 0 vring dc {currents[0]:.6e}\n",
         "* the DACs' output capacitance on vring and the wire\ncdac vring 0 0.3p\n",
         "xo vring ck0 ck90 ck180 ck270 vdd 0 wk_osc\n",
         ckload(vdd),
         # break the ring's metastable operating point: one phase held low, its opposite high
         f".ic v(xo.ph0)=0 v(xo.ph180)={vdd}\n",
         ".control\nset num_threads=1\n"]
    # a low guess of f (0.5 GHz a mA) so that the window holds at least CYCLES periods
    for n, i in enumerate(currents):
        d.append(f"alter ir dc={i:.6e}\n{STEP.format(tstop=tstop_for(0.5e12 * i))}\n"
                 f"wrdata osc_{n}.txt v(ck0) v(vring)\ndestroy all\n")
    d.append("echo bench-done\n.endc\n.end\n")
    wk.run(ctx, "ring_osc", "".join(d))
    f, v = [], []
    for n, i in enumerate(currents):
        t, y = wk.read_wrdata(os.path.join(ctx.dir, f"osc_{n}.txt"), 2)
        fn, vn = measure_f(t, y[:, 0], y[:, 1], vdd, f"ideal current {i * 1e3:.4f} mA")
        f.append(fn)
        v.append(vn)
    return np.array(f), np.array(v)


def measure_f(t, ck, vring, vdd, what):
    sel = t >= SETTLE
    tc = wk.crossings(t[sel], ck[sel], vdd / 2, rising=True)
    if len(tc) < MIN_CYCLES + 1:
        raise wk.BenchError(f"the ring does not oscillate at {what}: {max(len(tc) - 1, 0)} cycles after {SETTLE * 1e9:.0f} ns")
    f = (len(tc) - 1) / (tc[-1] - tc[0])
    m = (t >= tc[0]) & (t <= tc[-1])
    vr = np.trapezoid(vring[m], t[m]) / (t[m][-1] - t[m][0])
    return f, vr


def check_deck(ctx, codes, f_guess):
    """Direct transients of the whole clock generator with the same loads at each code."""
    vdd = ctx.vdd
    d = [f"wavkeel ring bench: the clock generator by transient ({ctx.corner})\n", ctx.includes(),
         ".include " + os.path.join(wk.ROOT, "spice", "wk_clkgen.sp") + "\n",
         f"vdd vdd 0 dc {vdd}\n", "iref 0 iref dc 20u\n",
         "xbias iref ibctle ibdac ibcfd vdd 0 wk_bias\n", "rl1 ibctle 0 25k\nrl2 ibcfd 0 25k\n",
         bus("f", codes[0], 7, vdd), bus("i", 64, 7, vdd), bus("p", 0, 3, vdd),
         f"vpd pden 0 dc {vdd}\nvea ea 0 dc 0\nvla la 0 dc 0\nveb eb 0 dc 0\nvlb lb 0 dc 0\n",
         f"xck ibdac {buslist('f', 7)} {buslist('i', 7)} {buslist('p', 3)} pden ea la eb lb "
         "ck0 ck90 ck180 ck270 vring vfp vdd 0 wk_clkgen\n",
         ckload(vdd),
         f".ic v(xck.xo.ph0)=0 v(xck.xo.ph180)={vdd}\n",
         ".control\nset num_threads=1\n"]
    for n, (c, fg) in enumerate(zip(codes, f_guess)):
        d.append(set_bus("f", c, 7, vdd) + f"{STEP.format(tstop=tstop_for(0.9 * fg))}\n"
                 f"wrdata chk_{n}.txt v(ck0) v(vring)\ndestroy all\n")
    d.append("echo bench-done\n.endc\n.end\n")
    wk.run(ctx, "ring_check", "".join(d))
    f = []
    for n, c in enumerate(codes):
        t, y = wk.read_wrdata(os.path.join(ctx.dir, f"chk_{n}.txt"), 2)
        f.append(measure_f(t, y[:, 0], y[:, 1], vdd, f"code {c}")[0])
    return np.array(f)


class Curve:
    """f(I) and vring(I) of the ring, as splines in log I."""

    def __init__(self, i, f, v):
        order = np.argsort(i)
        self.i, self.f, self.v = i[order], f[order], v[order]
        li = np.log(self.i)
        self.lf = CubicSpline(li, np.log(self.f))
        self.vr = CubicSpline(li, self.v)

    def freq(self, i):
        return np.exp(self.lf(np.log(i)))

    def vring(self, i):
        return self.vr(np.log(i))

    def alpha(self, i):
        return self.lf(np.log(i), 1)


def table(ctx, log=print, npts=12, refine=True):
    """The composite table at ctx's corner: (I(code), f(code), curve). npts currents for f(I);
    refine: sweep the DACs again at the ring's own vring for each code (the first sweep holds
    vring at 0.7 V, inside the ring's 0.6..0.8 V)."""
    i0 = dac_sweep(ctx, [0.7] * 128)
    if np.any(i0 <= 0):
        raise wk.BenchError("a DAC code gives no current into vring")
    lo, hi = i0.min() * 0.93, i0.max() * 1.07
    currents = np.exp(np.linspace(np.log(lo), np.log(hi), npts))
    f, v = osc_deck(ctx, currents)
    curve = Curve(currents, f, v)
    if not refine:
        return i0, curve.freq(i0), curve
    i1 = dac_sweep(ctx, [float(curve.vring(i0[c])) for c in range(128)])
    fc = curve.freq(i1)
    log(f"# I(0) = {i1[0] * 1e3:.4f} mA, I(127) = {i1[127] * 1e3:.4f} mA at {ctx.corner}")
    return i1, fc, curve


def nearest_code(fc, target):
    return int(np.argmin(np.abs(fc / target - 1)))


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
        fd = check_deck(ctx, codes, fc[codes])
        err = 100 * np.abs(fc[codes] / fd - 1)
        with open(os.path.join(ctx.dir, "ring_table.csv"), "w") as fh:
            fh.write("code,i_ma,f_composite_mhz,vring_v\n")
            for c in range(128):
                fh.write(f"{c},{i1[c] * 1e3:.6f},{fc[c] / 1e6:.5f},{float(curve.vring(i1[c])):.5f}\n")
        with open(os.path.join(ctx.dir, "ring_check.csv"), "w") as fh:
            fh.write("code,f_direct_mhz,f_composite_mhz,err_pct\n")
            for c, x, e in zip(codes, fd, err):
                fh.write(f"{c},{x / 1e6:.5f},{fc[c] / 1e6:.5f},{e:.4f}\n")
        # alpha over the half-rate range 250..625 MHz, from the curve's own points and midpoints
        ii = np.exp(np.linspace(np.log(curve.i[0]), np.log(curve.i[-1]), 200))
        ff = curve.freq(ii)
        band = (ff >= 250e6) & (ff <= 625e6)
        if not band.any():
            raise wk.BenchError("the ring does not reach any frequency in 250..625 MHz")
        al = curve.alpha(ii[band])
        # proportional and integral gains at the rate codes
        pts, meta = [], []
        for r in RATES:
            c = nearest_code(fc, r / 2)
            vr = float(curve.vring(i1[c]))
            for k in range(5):
                for ea, la in ((1, 0), (0, 0), (0, 1)):
                    pts.append((c, 64, k, ea, la, vr))
                    meta.append(("p", r, c, k, ea, la))
            for ic in (63, 65):
                pts.append((c, ic, 0, 0, 0, vr))
                meta.append(("i", r, c, ic, 0, 0))
            pts.append((min(c + 1, 127), 64, 0, 0, 0, vr))
            meta.append(("f", r, c, 0, 0, 0))
        ig = dac_deck(ctx, pts)
        fg = curve.freq(ig)
        kp, spread, kfi = [], [], None
        for r in RATES:
            idx = {m[3:]: j for j, m in enumerate(meta) if m[1] == r and m[0] == "p"}
            f00 = [fg[idx[(k, 0, 0)]] for k in range(5)]
            spread.append(100 * (max(f00) - min(f00)) / np.mean(f00))
            for k in range(5):
                a_ = float(curve.alpha(ig[idx[(k, 0, 0)]]))
                meas = (fg[idx[(k, 0, 1)]] - fg[idx[(k, 1, 0)]]) / fg[idx[(k, 0, 0)]]
                nominal = a_ * (2.0 ** -k / 80) / (1 + 1 / 32 + 1 / 80)
                kp.append(meas / nominal)
            if r == 1.25e9:
                j63 = [j for j, m in enumerate(meta) if m[1] == r and m[0] == "i" and m[3] == 63][0]
                j65 = [j for j, m in enumerate(meta) if m[1] == r and m[0] == "i" and m[3] == 65][0]
                jf = [j for j, m in enumerate(meta) if m[1] == r and m[0] == "f"][0]
                j0 = idx[(0, 0, 0)]
                kfi = (fg[jf] - fg[j0]) / ((fg[j65] - fg[j63]) / 2)
        print(f"f_min_mhz = {fd[codes.index(0)] / 1e6:.4f}")
        print(f"f_max_mhz = {fd[codes.index(127)] / 1e6:.4f}")
        print(f"max_step_pct = {steps.max():.4f}")
        print(f"min_step_pct = {steps.min():.4f}")
        print(f"alpha_min = {al.min():.4f}")
        print(f"alpha_max = {al.max():.4f}")
        print(f"kp_ratio_min = {min(kp):.4f}")
        print(f"kp_ratio_max = {max(kp):.4f}")
        print(f"f00_spread_pct = {max(spread):.5f}")
        print(f"k_fi = {kfi:.3f}")
        print(f"composite_err_pct = {err.max():.4f}")
    except wk.BenchError as e:
        wk.fail(str(e))


if __name__ == "__main__":
    main()
