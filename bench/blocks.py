#!/usr/bin/env python3
"""Parameters of the model at one corner, from the leaf cells (architecture, sections 4 and 5).

  python3 bench/blocks.py [--corner tt] [--out FILE]

A figure that no simulation here gives is listed under "assumed", with its reason.
"""
import argparse
import concurrent.futures
import json
import os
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
SAMPLER_NOISE_V = 0.002
CFD_FIRE = {"tt": 0.99, "ss": 0.97, "ff": 0.995}


def samplers_in_lane():
    """Sampler instances of wk_datapath in order (D0 E0 D1 E1 X0 X1)."""
    text = open(os.path.join(wk.ROOT, "spice", "wk_datapath.sp")).read()
    return [l.split()[0] for l in text.splitlines() if l.strip().endswith("wk_sampler") and not l.startswith("*")]


def dac_tau(ctx, code, vring):
    """63 % time of the ring current after a one-code step off a band edge."""
    vdd = ctx.vdd
    lo = code if (code + 1) % 8 else code - 1
    hi = lo + 1
    d = [f"wavkeel blocks: frequency DAC step {lo} -> {hi} ({ctx.corner})\n"] + ring.dac_common(ctx)
    t0 = 20e-9
    for i in range(7):
        a, b = vdd * ((lo >> i) & 1), vdd * ((hi >> i) & 1)
        d.append(f"vf{i} f{i} 0 pwl(0 {a} {t0:.3e} {a} {t0 + 100e-12:.3e} {b})\n")
    d += [ring.bus("i", 64, 7, vdd), ring.bus("p", 0, 3, vdd),
          f"vea ea 0 dc 0\nvla la 0 dc 0\nveb eb 0 dc 0\nvlb lb 0 dc 0\nvpd pden 0 dc {vdd}\n",
          f"vr vring 0 dc {vring:.6f}\n",
          f".control\nset num_threads=1\ntran 100p {TAU_SPAN:.3e} 0 2n\n",
          "wrdata dac_tau.txt i(vr)\necho bench-done\n.endc\n.end\n"]
    wk.run(ctx, "blocks_tau", "".join(d))
    t, y = wk.read_wrdata(os.path.join(ctx.dir, "dac_tau.txt"), 1)
    i = y[:, 0]
    before = np.mean(i[(t > t0 - 5e-9) & (t < t0)])
    after = np.mean(i[t > TAU_SPAN - 50e-9])
    if abs(after - before) < 1e-4 * abs(before):
        raise wk.BenchError("the DAC step moved the ring current by less than 1e-4")
    frac = (i - before) / (after - before)
    k = np.flatnonzero((t > t0) & (frac >= 1 - np.exp(-1)))
    if len(k) == 0:
        raise wk.BenchError("the DAC step never reached 63 % of its final current")
    # a sloped tail means the span was too short
    tail = frac[t > TAU_SPAN - 150e-9]
    if np.ptp(tail) > 0.02:
        raise wk.BenchError(f"the DAC current still moves {100 * np.ptp(tail):.1f} % of its step at the end")
    j = k[0]
    tc = t[j - 1] + (1 - np.exp(-1) - frac[j - 1]) * (t[j] - t[j - 1]) / (frac[j] - frac[j - 1])
    return float(tc - t0)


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


def sampler_offset(ctx):
    """Sampler offset without mismatch."""
    src = open(os.path.join(wk.ROOT, "bench", "sampler_offset.sp")).read().split("\n", 1)[1]
    if "quit 0" not in src:
        raise wk.BenchError("bench/sampler_offset.sp no longer ends with quit 0")
    # signoff gives its deck benches ROOT in the environment, and this run has none
    src = src.replace("quit 0", "echo bench-done\nquit 0").replace("$ROOT", wk.ROOT)
    deck = f"wavkeel blocks: sampler offset, no mismatch ({ctx.corner})\n" + ctx.includes() + ring.KLU + src
    text = wk.run(ctx, "blocks_offset", deck)
    fig = wk.figures(text)
    if "offset_mv" not in fig:
        raise wk.BenchError("the sampler offset deck printed no offset_mv")
    return fig["offset_mv"] * 1e-3


def measure(ctx, log, on_table=None, rate=None, target=None):
    """Parameters of the model; returns (params, (i1, fc, curve)) with the ring table for the lane.
    With a rate, the table is measured near target (rate/2 by default) and the gains at that code
    alone; without, over every code with the gains at the three rate codes (the sweep)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        log("# blocks: step response at the sampler inputs and sampler offset, beside the ring")
        step = pool.submit(step_response, ctx)
        offset = pool.submit(sampler_offset, ctx)
        if rate is None:
            log("# blocks: ring table (composite)")
            i1, fc, curve = ring.table(ctx, log)
            rates, own, measured = ring.RATES, RATE, list(range(128))
            if on_table:
                on_table(fc)
            log("# blocks: DAC gains at the three rate codes")
            g = ring.gains(ctx, fc, i1, curve)
        else:
            own = rate
            target = target or rate / 2
            log(f"# blocks: ring table near {target / 1e6:.1f} MHz and the gains at its code")
            i1, fc, curve, g, measured = ring.local_table(ctx, log, target, rate)
            rates = (rate,)
            if on_table:
                on_table(fc)
        code = g["codes"][own]
        log("# blocks: DAC filter step")
        tau = dac_tau(ctx, code, float(curve.vring(i1[code])))
        v0, vs = step.result()
        offset = offset.result()
    assumed = {
        "sampler.noise_v_rms": "not simulated: ngspice's devices are silent in transient; the budget's 2 mV rms",
        "clocks": "the nominal quarter UI: wk_pi's own bias takes more than 60 ns to settle after the "
                  "kick (0.39 -> 0.72 -> 0.25 UI at tt), longer than these transients",
        "cfd.fire_ratio": "from the detector's block bench (bench/tb_cfd.sp), not rerun here",
        "ring.df_dvdd": "not measured here: no case of this bench moves the supply (the ring bench "
                        "measures the slope)",
        "ring.df_dtemp": "not measured here: no case of this bench moves the temperature (the ring bench "
                         "measures the slope)",
    }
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
            "df_dvdd": 0.0,
            "df_dtemp": 0.0,
            "measured_codes": [int(c) for c in measured],
        },
        "step": {"dt_s": STEP_DT, "v0": v0, "v": [round(float(x), 6) for x in vs]},
        "sampler": {"offset_v": [offset] * 6, "noise_v_rms": SAMPLER_NOISE_V},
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
    a = ap.parse_args()
    log = lambda s: print(s, file=sys.stderr, flush=True)
    try:
        ctx = wk.Context(a.corner, os.path.join(wk.ROOT, "build", "sim", "blocks", a.corner))
        params, _ = measure(ctx, log, rate=a.rate)
        out = a.out or os.path.join(ctx.dir, "params.json")
        write(params, out)
        r = params["ring"]
        print(f"f_code_mhz = {r['f_code_hz'][list(params['codes'].values())[0]] / 1e6:.4f}")
        print(f"k_fi = {r['k_fi']:.3f}")
        print(f"tau_dac_ns = {r['tau_dac_s'] * 1e9:.2f}")
        print(f"offset_mv = {params['sampler']['offset_v'][0] * 1e3:.3f}")
        print(f"step_mv = {1000 * (params['step']['v'][-1] - params['step']['v0']):.1f}")
        log(f"# params written to {out}")
    except (wk.BenchError, OSError, ValueError) as e:
        wk.fail(str(e))


if __name__ == "__main__":
    main()
