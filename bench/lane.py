#!/usr/bin/env python3
"""Whole transistor receiver carrying PRBS7 through the channel (architecture, section 5).

  python3 bench/lane.py --lane [--corner tt] [--behavioural wk_ring_core,...]
  python3 bench/lane.py --lane --band lower --rate 0.5e9 [--corner tt]
  python3 bench/lane.py --lane --lower-at tt      the lower band's lane beside the upper at tt
  python3 bench/lane.py --model [--corner tt] [--rate 0.5e9]
  python3 bench/lane.py --jtol [--corner tt]      the model's jitter-tolerance scan at 1.25 Gb/s

The lower band (band = 1) runs the ring at the rate and the samplers on its division by two; its
lane takes the code nearest the ring frequency that the model locked at with the lower band forced.
With --lower-at, the run at that corner also starts the lower band's lane at 0.5 Gb/s as a process
of its own (folder lower/), beside the upper band's, and prints its figures with the prefix low_.
At 1.25 Gb/s the model bench also runs the jitter-tolerance mask's amplitude at rate/2000 and
rate/20 (model/jtol.py --mask) on the same block figures.

eye_mvppd: min over ones - max over zeros at the sampler inputs, at ck0 and ck180 rising
latency_ui: pad zero crossing of a word's leading transition to dout showing the word, worst word
energy_pj_bit: (mean vdd power of wavkeel_rx + vdd * iref) / rate
walk_ui: peak-to-peak clock phase against the data, averaged over 16 crossings
align_ui: first transitions against the edge clocks
table_err_pct: free-running lane ring against the table at lane_code
residual_pct: table frequency at lane_code against rate/2
eye_model_err_pct: |model eye - lane eye| / |lane eye|, in %
jtol_mask_failures: mask points (0.3 UIpp at rate/2000 and rate/20, PRBS7 and PRBS31) that restart
  or count a PRBS error in 200k UI of tracking, of 4
"""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wk  # noqa: E402
import ring  # noqa: E402
import prbs  # noqa: E402
import blocks  # noqa: E402

RATE = 1.25e9
UI = 1 / RATE
SETTLE_BITS = 40
SETTLE_LOWER = 24     # lower band: errors and eye as with 40 from 16 settling bits on
CHECK_BITS = 128
TAIL_BITS = 14        # the last checked word is read at most 14.6 UI after its last bit
T_DATA = 6e-9         # kicked ring settles in 3 periods
FIRST_BITS = 22       # eight PRBS7 transitions
FREE_FROM = 4.5e-9    # within 2e-4 after three periods
FREE_PERIODS = 3
# Keep the step at 20 ps, because at 40 ps the ring runs 0.1 % slow against its table (design
# notes, "Simulation cost of the benches"). The lower band's slower ring takes the same share of
# its period, 25 ps at 500 MHz.
OPTIONS = ".option klu\n"
TRAN = "tran 5p {tstop:.6e} 0 {ceiling:.4g}\n"
CEILING = 20e-12
CEILING_LOWER = 0.0125  # ring periods
ICODE, PSTEP = 64, 0
SEED = 0x7F
HYST = 0.03           # V: crossing hysteresis on differential signals
SIGS = ["v(rxp)-v(rxn)", "v(xdut.sp)-v(xdut.sn)", "v(xdut.xdp.sck0)", "v(xdut.xdp.sck90)",
        "v(xdut.xdp.sck180)", "v(xdut.xdp.sck270)", "v(wclk)"] + [f"v(dout{i})" for i in range(8)] + ["-i(vdd)"]


def deck(ctx, name, code, delay, nbits, pd_en, tstop, t_on=0.0, rate=RATE, band=0):
    vdd = ctx.vdd
    bits = prbs.prbs_bits(7, nbits, SEED)
    lines = [f"wavkeel lane: PRBS7 at {rate / 1e9:g} Gb/s through the channel ({ctx.corner}, {name})\n",
             ctx.includes()]
    for f in ("spice/wk_clkgen.sp", "spice/wk_datapath.sp", "spice/wavkeel_rx.sp",
              "bench/driver.sp", "bench/channel.sp"):
        lines.append(".include " + os.path.join(wk.ROOT, f) + "\n")
    lines += [f"vdd vdd 0 dc {vdd}\n", f"vddb vddb 0 dc {vdd}\n",
              "iref 0 iref dc 20u\n",
              data_source(bits, delay, rate),
              "xdrv d txp txn vddb 0 cml_driver\n",
              "xch txp txn rxp rxn channel\n",
              "xpad rxp rxn 0 pads\n",
              ringless_sources(code, vdd, pd_en, t_on),
              f"vacqen acqen 0 dc {vdd}\n", f"vband band 0 dc {vdd if band else 0}\n",
              "xdut vdd 0 rxp rxn iref " + wk_bus("f", 7) + " " + wk_bus("i", 7) + " " + wk_bus("p", 3)
              + " pden cfden cfdclr acqen rstb " + wk_bus("dout", 8) + " " + wk_bus("eout", 8)
              + " " + wk_bus("xout", 8) + " wclk " + wk_bus("fcup", 4) + " band wavkeel_rx\n",
              "".join(f"cl_dout{i} dout{i} 0 20f\ncl_eout{i} eout{i} 0 20f\ncl_xout{i} xout{i} 0 20f\n"
                      for i in range(8)),
              "cl_wclk wclk 0 50f\n", "".join(f"cl_fc{i} fcup{i} 0 10f\n" for i in range(4)),
              f".ic v(xdut.xck.xo.ph0)=0 v(xdut.xck.xo.ph180)={vdd}\n",
              OPTIONS, ".save " + " ".join(saved(SIGS)) + "\n", ".control\nset num_threads=1\n",
              tran(tstop, rate, band),
              "".join(f"let s{k} = {x}\n" for k, x in enumerate(SIGS)),
              f"wrdata {name}.txt " + " ".join(f"s{k}" for k in range(len(SIGS))) + "\n",
              "echo bench-done\n.endc\n.end\n"]
    return "".join(lines), bits


def tran(tstop, rate, band):
    """The transient line; in the lower band the ring runs at the rate."""
    return TRAN.format(tstop=tstop, ceiling=CEILING_LOWER / rate if band else CEILING)


def data_source(bits, delay, rate=RATE):
    """The driver's input as a function of time. A PWL source would put a breakpoint at both ends
    of every edge, and the step after each breakpoint drops to a tenth: 6 % more time points."""
    pts = prbs.pwl_points(bits, rate, delay, 80e-12)
    return "bdata d 0 v = pwl(time, " + ", ".join(f"{t:.6e}, {v:.4f}" for t, v in pts) + ")\n"


def saved(signals):
    """The node voltages and branch currents that the signals are made of."""
    return sorted(set(re.findall(r"[vi]\([^()]+\)", " ".join(signals))))


def wk_bus(name, width):
    return " ".join(f"{name}{i}" for i in reversed(range(width)))


def ringless_sources(code, vdd, pd_en, t_on):
    s = ""
    for i in range(7):
        s += f"vf{i} f{i} 0 dc {vdd if (code >> i) & 1 else 0}\n"
        s += f"vi{i} i{i} 0 dc {vdd if (ICODE >> i) & 1 else 0}\n"
    for i in range(3):
        s += f"vp{i} p{i} 0 dc {vdd if (PSTEP >> i) & 1 else 0}\n"
    # Close the loop only as the data arrives, because noise-free decisions on the idle line
    # move the ring.
    if pd_en:
        s += f"vpden pden 0 pwl(0 0 {t_on:.6e} 0 {t_on + 50e-12:.6e} {vdd})\n"
    else:
        s += "vpden pden 0 dc 0\n"
    s += "vcfden cfden 0 dc 0\nvcfdclr cfdclr 0 dc 0\n"
    s += f"vrstb rstb 0 pwl(0 0 2n 0 2.1n {vdd})\n"
    return s


def hcross(t, v, hyst):
    """Interpolated zero crossings of v with hysteresis +-hyst."""
    out, state = [], 0
    last_idx = None
    for k in range(1, len(v)):
        if v[k - 1] < 0 <= v[k] or v[k - 1] > 0 >= v[k]:
            last_idx = k
        if state <= 0 and v[k] > hyst or state >= 0 and v[k] < -hyst:
            if state != 0 and last_idx is not None:
                k0 = last_idx
                out.append(t[k0 - 1] + (0 - v[k0 - 1]) * (t[k0] - t[k0 - 1]) / (v[k0] - v[k0 - 1]))
            state = 1 if v[k] > hyst else -1
    return np.array(out)


def transitions(bits):
    return [n for n in range(1, len(bits)) if bits[n] != bits[n - 1]]


def map_crossings(tc, bits, what, ui=UI):
    """t0 with t(n) = t0 + n UI over the crossings."""
    nt = transitions(bits)
    if len(tc) < 8:
        raise wk.BenchError(f"only {len(tc)} data crossings at {what}")
    k = min(len(tc), len(nt))
    t0s = tc[:k] - np.array(nt[:k]) * ui
    if np.ptp(t0s) > 0.4 * ui:
        raise wk.BenchError(f"data crossings at {what} do not follow the bit pattern (spread {np.ptp(t0s) / ui:.2f} UI)")
    return float(np.median(t0s)), tc[:k], np.array(nt[:k])


def edge_clock_edges(t, ck90, ck270, vdd):
    e = np.concatenate([wk.crossings(t, ck90, vdd / 2), wk.crossings(t, ck270, vdd / 2)])
    return np.sort(e)


def phase_err(tc, edges, ui=UI):
    """Each crossing's offset from the nearest edge-clock edge, in UI."""
    j = np.clip(np.searchsorted(edges, tc), 1, len(edges) - 1)
    near = np.where(np.abs(edges[j] - tc) < np.abs(edges[j - 1] - tc), edges[j], edges[j - 1])
    return (tc - near) / ui


def analyse(t, y, bits, d2, vdd, rate=RATE, settle=None):
    """Figures of the second pass, on the bits after `settle` (SETTLE_BITS)."""
    ui = 1 / rate
    settle = SETTLE_BITS if settle is None else settle
    pad, smp, ck0, ck90, ck180, ck270, wclk = (y[:, k] for k in range(7))
    dout = y[:, 7:15]
    ivdd = y[:, 15]
    # sampler-input timing and alignment
    tcs = hcross(t, smp, HYST)
    tcs = tcs[tcs > d2]
    ts0, tcs_m, ns_m = map_crossings(tcs, bits, "the sampler inputs", ui)
    edges = edge_clock_edges(t, ck90, ck270, vdd)
    ph = phase_err(tcs_m, edges, ui)
    align = float(np.mean(ph[:4]))
    # pad bit timing
    tcp = hcross(t, pad, HYST)
    tcp = tcp[tcp > d2]
    tp0, tcp_m, np_m = map_crossings(tcp, bits, "the pads", ui)
    pad_t = dict(zip(np_m.tolist(), tcp_m.tolist()))
    t_lo = ts0 + settle * ui
    t_hi = ts0 + (settle + CHECK_BITS) * ui
    # eye
    dedges = np.sort(np.concatenate([wk.crossings(t, ck0, vdd / 2), wk.crossings(t, ck180, vdd / 2)]))
    dedges = dedges[(dedges >= t_lo) & (dedges < t_hi)]
    if len(dedges) < CHECK_BITS - 4:
        raise wk.BenchError(f"only {len(dedges)} data-clock edges in the checked window")
    vs = np.interp(dedges, t, smp)
    nb = np.floor((dedges - ts0) / ui).astype(int)
    ones = [v for v, n in zip(vs, nb) if bits[n]]
    zeros = [v for v, n in zip(vs, nb) if not bits[n]]
    if not ones or not zeros:
        raise wk.BenchError("no ones or no zeros sampled in the checked window")
    eye = 1000 * (min(ones) - max(zeros))
    # words at wclk rising
    wr = wk.crossings(t, wclk, vdd / 2, rising=True)
    if len(wr) < (len(bits) // 8) - 6:
        raise wk.BenchError(f"only {len(wr)} word clocks")
    words = (np.array([np.interp(wr, t, dout[:, i]) for i in range(8)]).T > vdd / 2).astype(int)
    stream = words.reshape(-1)
    # alignment, latency 2 to 40 UI
    best = None
    for off in range(-len(stream), len(stream)):
        j0 = [j for j in range(len(wr)) if 0 <= 8 * j - off and 8 * j - off + 7 < len(bits)]
        if not j0:
            continue
        lat = [(wr[j] - (ts0 + (8 * j - off) * ui)) / ui for j in j0]
        if not all(2 <= x <= 40 for x in lat):
            continue
        chk = [(8 * j + i, 8 * j + i - off) for j in j0 for i in range(8)
               if settle <= 8 * j + i - off < settle + CHECK_BITS]
        if len(chk) < CHECK_BITS:
            continue
        err = sum(stream[r] != bits[n] for r, n in chk)
        if best is None or err < best[0]:
            best = (err, off, len(chk))
    if best is None:
        raise wk.BenchError("no word alignment covers the checked bits")
    errors, off, nchk = best
    # latency: words whose first bit starts with a transition
    lats = []
    for j in range(1, len(wr)):
        n = 8 * j - off
        if not (settle <= n < settle + CHECK_BITS) or n not in pad_t:
            continue
        # dout changes with wclk's own fall, so search the whole interval since the last capture
        shown = []
        for i in range(8):
            if words[j][i] != words[j - 1][i]:
                c = wk.crossings(t, dout[:, i], vdd / 2, rising=bool(words[j][i]))
                c = c[(c > wr[j - 1]) & (c < wr[j])]
                if len(c):
                    shown.append(c[0])
        if shown:
            lats.append((max(shown) - pad_t[n]) / ui)
    if not lats:
        raise wk.BenchError("no word with a leading transition to measure latency on")
    # energy
    m = (t >= t_lo) & (t <= t_hi)
    p = vdd * np.trapezoid(ivdd[m], t[m]) / (t[m][-1] - t[m][0]) + vdd * 20e-6
    energy = p / rate * 1e12
    # walk
    sel = (tcs_m >= t_lo) & (tcs_m <= t_hi)
    phc = ph[sel]
    if len(phc) < 20:
        raise wk.BenchError("too few data crossings in the checked window to measure the walk")
    mav = np.convolve(phc, np.ones(16) / 16, mode="valid")
    walk = float(np.ptp(mav))
    return dict(errors=errors, bits=nchk, eye=eye, latency=max(lats), energy=energy, walk=walk,
                align=align)


def script_figures(ctx, name, args, tag, what):
    """Figures that a script of model/ prints on the measured parameters; its output is kept as
    TAG.log in the run folder."""
    script = os.path.join(wk.ROOT, "model", name)
    if not os.path.exists(script):
        raise wk.BenchError(f"{script} is missing")
    cmd = [sys.executable, script] + args
    start = wk.clock()
    r = subprocess.run(cmd, cwd=wk.ROOT, capture_output=True, text=True)
    wk.spent(ctx, tag, start)
    with open(os.path.join(ctx.dir, f"{tag}.log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0:
        raise wk.BenchError(f"the {what} failed ({tag}, exit {r.returncode}): {r.stderr.strip()[-300:]}")
    fig = wk.figures(r.stdout)
    if not fig:
        raise wk.BenchError(f"the {what} printed no figures ({tag})")
    return fig


def model_figures(ctx, params_path, rate, mode, log, band="auto"):
    """Figures of model/run.py on the measured parameters."""
    return script_figures(ctx, "run.py", ["--params", params_path, "--rate", str(rate), "--mode", mode,
                                          "--band", band], f"model_{mode}", "model")


def jtol_figures(ctx, params_path, mode):
    """Figures of model/jtol.py on the measured parameters: the mask's points (mask) or the
    whole scan (scan, written to jtol.json in the run folder)."""
    args = ["--params", params_path, "--work", os.path.join(ctx.dir, f"jtol_{mode}")]
    args += ["--mask"] if mode == "mask" else ["--scan", os.path.join(ctx.dir, "jtol.json")]
    fig = script_figures(ctx, "jtol.py", args, f"jtol_{mode}", "jitter tolerance")
    key = "jtol_mask_failures" if mode == "mask" else "jtol_below_mask"
    if key not in fig:
        raise wk.BenchError(f"the jitter tolerance printed no {key}")
    return fig


def align_deck(ctx, code, delay, nbits, tstop, rate=RATE, band=0):
    """First pass: clock generator with the ring bench's loads beside the front end."""
    vdd = ctx.vdd
    bits = prbs.prbs_bits(7, nbits, SEED)
    lines = [f"wavkeel lane: clock generator and front end apart ({ctx.corner}, first pass)\n",
             ctx.includes(), ".include " + os.path.join(wk.ROOT, "spice", "wk_clkgen.sp") + "\n",
             blocks.front_end(),
             f"vdd vdd 0 dc {vdd}\nvddb vddb 0 dc {vdd}\niref 0 iref dc 20u\n",
             "xbias iref ibctle ibdac ibcfd vdd 0 wk_bias\nrl1 ibctle 0 25k\nrl2 ibcfd 0 25k\n",
             ring.bus("f", code, 7, vdd), ring.bus("i", ICODE, 7, vdd), ring.bus("p", PSTEP, 3, vdd),
             "vpd pden 0 dc 0\nvea ea 0 dc 0\nvla la 0 dc 0\nveb eb 0 dc 0\nvlb lb 0 dc 0\n",
             f"xck ibdac {ring.buslist('f', 7)} {ring.buslist('i', 7)} {ring.buslist('p', 3)} pden ea la eb lb "
             "ck0 ck90 ck180 ck270 vring vfp vdd 0 wk_clkgen\n",
             ring.ckload(vdd, band),
             data_source(bits, delay, rate), "xfe d fsp fsn vdd vddb bench_front\n",
             f".ic v(xck.xo.ph0)=0 v(xck.xo.ph180)={vdd}\n",
             OPTIONS, ".save v(fsp) v(fsn) v(sck0) v(sck90) v(sck270)\n",
             ".control\nset num_threads=1\n", tran(tstop, rate, band),
             "let vd = v(fsp) - v(fsn)\nwrdata lane_pass1.txt vd v(sck0) v(sck90) v(sck270)\n",
             "echo bench-done\n.endc\n.end\n"]
    return "".join(lines), bits


def first_pass(ctx, code, log, rate=RATE, band=0):
    """The data's delay and the loop's closing time, from the clock generator and the front end
    apart."""
    vdd = ctx.vdd
    ui = 1 / rate
    d1 = max(T_DATA, 4 * ui) if band else T_DATA
    log(f"# stage: first pass at code {code}")
    tstop1 = d1 + 2e-9 + FIRST_BITS * ui
    text, bits = align_deck(ctx, code, d1, FIRST_BITS, tstop1, rate, band)
    wk.run(ctx, "lane_pass1", text, progress=("first pass", tstop1))
    t, y = read_pass(ctx, "lane_pass1", 4, tstop1)
    tcs = hcross(t, y[:, 0], HYST)
    tcs = tcs[tcs > d1]
    _, tcs, _ = map_crossings(tcs, bits, "the sampler inputs (first pass)", ui)
    edges = edge_clock_edges(t, y[:, 2], y[:, 3], vdd)
    ph1 = phase_err(tcs[:6], edges, ui)
    shift = -float(np.mean(ph1)) * ui
    d2 = d1 + (shift % ui)
    # the loop closes one UI before the first transition reaches the samplers
    t_on = tcs[0] + (d2 - d1) - ui
    log(f"# first pass: data crossings {np.mean(ph1):+.3f} UI from the edge clocks; data delayed by {(shift % ui) / ui:.3f} UI")
    return code, d2, t_on


def read_pass(ctx, name, ncols, tstop):
    """A pass's waveforms, which must reach its stop time: a pass cut short would read as a wrong
    word alignment."""
    t, y = wk.read_wrdata(os.path.join(ctx.dir, name + ".txt"), ncols)
    if t[-1] < tstop - 1e-12:
        raise wk.BenchError(f"{name} ended at {t[-1] * 1e9:.3f} ns, before its stop at {tstop * 1e9:.3f} ns")
    return t, y


def lane_stop(d2, nbits, rate=RATE):
    """The second pass's end: 2 ns after the driver's last bit."""
    return d2 + 2e-9 + nbits / rate


def lane_run(ctx, code, log, rate=RATE, band=0, first=None):
    """Figures of both passes and the free-running ring frequency. first is a first pass run
    ahead on a guessed code; it stands only if that code is the lane's."""
    vdd = ctx.vdd
    ui = 1 / rate
    free_from = max(FREE_FROM, 3 * ui) if band else FREE_FROM
    if first is None or first[0] != code:
        if first is not None:
            log(f"# the first pass ran ahead at code {first[0]}, not the lane's {code}: again")
        first = first_pass(ctx, code, log, rate, band)
    _, d2, t_on = first
    # second pass
    log("# stage: second pass")
    settle = SETTLE_LOWER if band else SETTLE_BITS
    nbits = settle + CHECK_BITS + TAIL_BITS
    tstop = lane_stop(d2, nbits, rate)
    text, bits = deck(ctx, "lane", code, d2, nbits, 1, tstop, t_on, rate, band)
    wk.run(ctx, "lane", text, progress=("second pass", tstop))
    t, y = read_pass(ctx, "lane", len(SIGS), tstop)
    # free-running ring against the table; in the lower band sck0 and sck180 each rise once in
    # two ring periods
    r0 = wk.crossings(t, y[:, 2], vdd / 2)
    if band:
        r0 = np.sort(np.concatenate([r0, wk.crossings(t, y[:, 4], vdd / 2)]))
    r0 = r0[(r0 > free_from) & (r0 < t_on)]
    if len(r0) < FREE_PERIODS + 1:
        raise wk.BenchError(f"only {max(len(r0) - 1, 0)} free-running ring periods before the loop closes")
    f_free = (len(r0) - 1) / (r0[-1] - r0[0])
    return analyse(t, y, bits, d2, vdd, rate, settle), f_free


LOWER_RATE = 0.5e9


def lower_beside(ctx):
    """The lower band's lane as a process of its own in lower/, started now."""
    folder = os.path.join(ctx.dir, "lower")
    os.makedirs(folder, exist_ok=True)
    cmd = [sys.executable, os.path.abspath(__file__), "--lane", "--band", "lower",
           "--rate", f"{LOWER_RATE:g}", "--corner", ctx.corner]
    log = open(os.path.join(folder, "lane_low.log"), "w")
    proc = subprocess.Popen(cmd, env=dict(os.environ, SIGNOFF_DIR=folder), stdout=subprocess.PIPE,
                            stderr=log, text=True)
    return proc, log, wk.clock()[1]


def lower_figures(ctx, beside):
    """The lower band's printed figures, once its process has ended."""
    proc, log, start = beside
    out = proc.stdout.read()
    r, cpu = wk.wait_child(proc)
    log.close()
    wk.record(ctx, "lower_band", cpu, wk.clock()[1] - start)
    if r != 0:
        raise wk.BenchError(f"the lower band's lane exited {r} (see lower/lane_low.log)")
    figures = wk.figures(out)
    for k in ("errors", "bits", "eye_mvppd"):
        if k not in figures:
            raise wk.BenchError(f"the lower band's lane printed no {k} (see lower/lane_low.log)")
    return figures


def lower_band_code(fc, f_ring):
    """The frequency code for a lane in the lower band, where the ring runs at the rate: the
    code nearest the model's locked ring frequency in the corner's ring table."""
    return ring.nearest_code(fc, f_ring)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    mode = ap.add_mutually_exclusive_group(required=True)
    mode.add_argument("--lane", action="store_true")
    mode.add_argument("--model", action="store_true")
    mode.add_argument("--jtol", action="store_true")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--rate", default=os.environ.get("SIGNOFF_RATE", "1.25e9"),
                    help="the model's rate (--model; default $SIGNOFF_RATE), or the lower band's lane rate")
    ap.add_argument("--band", choices=("upper", "lower"), default="upper",
                    help="the lane's rate band (--lane); the upper band runs at 1.25 Gb/s")
    ap.add_argument("--lower-at", default="", help="the corner at which --lane also runs the lower band's lane")
    ap.add_argument("--behavioural", default="", help="comma list of leaf cells to replace by stand-ins")
    a = ap.parse_args()
    beh = [b for b in a.behavioural.split(",") if b]
    log = lambda s: print(s, file=sys.stderr, flush=True)
    if a.model:
        wk.defer()
    beside = None
    try:
        lower = a.lane and a.band == "lower"
        if a.model and a.band == "lower":
            raise wk.BenchError("--band lower is for --lane; the model bench runs in the band the logic chooses")
        if a.lane and not lower and float(a.rate) != RATE:
            raise wk.BenchError(f"the upper band's lane runs at {RATE / 1e9:g} Gb/s, not {a.rate}")
        if a.jtol and float(a.rate) != RATE:
            raise wk.BenchError(f"the jitter tolerance runs at {RATE / 1e9:g} Gb/s, not {a.rate}")
        area = ("lane_low" if lower else "lane") if a.lane else "jtol" if a.jtol else "model"
        ctx = wk.Context(a.corner, os.path.join(wk.ROOT, "build", "sim", area, a.corner), beh)
        if a.lane and not lower and a.lower_at == ctx.corner:
            # signoff starts runs in the order of their rows, which put a lane of its own last
            beside = lower_beside(ctx)
        # blocks and ring table; the upper lane's first pass runs ahead, beside the DAC gains and
        # the model, on the code nearest rate/2, which is the model's code when it locks there
        log("# stage: blocks")
        ahead = concurrent.futures.ThreadPoolExecutor(max_workers=1)
        guess = []

        def run_ahead(fc):
            if a.lane and not lower:
                guess.append(ahead.submit(first_pass, ctx, ring.nearest_code(fc, RATE / 2), log))

        with ahead:
            # each bench measures the table near its own code: rate/2, or the rate itself for the
            # lower band's ring
            rate = float(a.rate) if (a.model or lower) else RATE
            params, (_, fc, _) = blocks.measure(ctx, log, on_table=run_ahead, rate=rate,
                                                target=rate if lower else rate / 2,
                                                draws=blocks.OFFSET_SAMPLES if a.model or a.jtol else 0)
            params_path = os.path.join(ctx.dir, "params.json")
            blocks.write(params, params_path)
            if a.lane and not lower:
                log("# stage: model")
                mf = model_figures(ctx, params_path, RATE, "lane", log)
                try:
                    first = guess[0].result()
                except wk.BenchError as e:
                    log(f"# the first pass run ahead failed ({e}); it runs again on the lane's code")
                    first = None
        if a.model:
            if fc[0] > float(a.rate) / 2:
                raise wk.BenchError(f"the ring's floor {fc[0] / 1e6:.1f} MHz lies above rate/2: the table was "
                                    "measured for the upper band only")
            log(f"# stage: model at {a.rate}")
            for k, v in model_figures(ctx, params_path, a.rate, "model", log).items():
                print(f"{k} = {v:g}")
            if float(a.rate) == RATE:
                log("# stage: jitter-tolerance mask")
                for k, v in jtol_figures(ctx, params_path, "mask").items():
                    print(f"{k} = {v:g}")
            sampler, istep = params["sampler"], params["ring"]["icode_step"]
            print(f"offset_sigma_mv = {1e3 * sampler['offset_sigma_v']:.3f}")
            print(f"offset_nominal_mv = {1e3 * sampler['offset_nominal_v']:.3f}")
            print(f"tau_dac_ns = {1e9 * params['ring']['tau_dac_s']:.2f}")
            print(f"icode_area_ns = {1e9 * istep['tau_area_s']:.3f}")
            print(f"icode_pole_err = {istep['pole_err']:.4f}")
            return
        if a.jtol:
            log("# stage: jitter-tolerance scan")
            for k, v in jtol_figures(ctx, params_path, "scan").items():
                print(f"{k} = {v:g}")
            return
        if lower:
            # the model with the lower band forced sets the lane code, ring at the rate
            rate = float(a.rate)
            log(f"# stage: model, lower band at {rate / 1e9:g} Gb/s")
            mf = model_figures(ctx, params_path, rate, "lane", log, band="lower")
            for k in ("locked_freq_hz", "band"):
                if k not in mf:
                    raise wk.BenchError(f"the model printed no {k}")
            if mf["band"] != 1:
                raise wk.BenchError(f"the model ended in band {mf['band']:g}, not the lower band")
            code = lower_band_code(fc, mf["locked_freq_hz"])
            residual = 100 * (fc[code] / rate - 1)
            log(f"# lower band, lane code {code}: {fc[code] / 1e6:.3f} MHz (model locked at {mf['locked_freq_hz'] / 1e6:.3f} MHz), residual {residual:+.3f} %")
            r, f_free = lane_run(ctx, code, log, rate, band=1)
            print_lane(r, residual, 100 * (f_free / fc[code] - 1), code)
            return
        # model sets the lane code (review R3)
        for k in ("locked_freq_hz", "eye_mvppd"):
            if k not in mf:
                raise wk.BenchError(f"the model printed no {k}")
        code = ring.nearest_code(fc, mf["locked_freq_hz"])
        residual = 100 * (fc[code] / (RATE / 2) - 1)
        log(f"# lane code {code}: {fc[code] / 1e6:.3f} MHz (model locked at {mf['locked_freq_hz'] / 1e6:.3f} MHz), residual {residual:+.3f} %")
        # transistor lane
        r, f_free = lane_run(ctx, code, log, first=first)
        table_err = 100 * (f_free / fc[code] - 1)
        # a closed lane eye must not read as agreement
        eye_err = 100 * abs(mf["eye_mvppd"] - r["eye"]) / max(abs(r["eye"]), 1e-3)
        print_lane(r, residual, table_err, code)
        print(f"model_eye_mvppd = {mf['eye_mvppd']:.2f}")
        print(f"eye_model_err_pct = {eye_err:.3f}")
        if beside:
            for k, v in lower_figures(ctx, beside).items():
                print(f"low_{k} = {v:g}")
    except (wk.BenchError, ValueError, OSError) as e:
        if beside and beside[0].poll() is None:
            beside[0].kill()
        wk.fail(str(e))


def print_lane(r, residual, table_err, code):
    print(f"errors = {r['errors']}")
    print(f"bits = {r['bits']}")
    print(f"eye_mvppd = {r['eye']:.2f}")
    print(f"latency_ui = {r['latency']:.3f}")
    print(f"energy_pj_bit = {r['energy']:.3f}")
    print(f"residual_pct = {residual:.4f}")
    print(f"walk_ui = {r['walk']:.4f}")
    print(f"align_ui = {r['align']:.4f}")
    print(f"table_err_pct = {table_err:.4f}")
    print(f"lane_code = {code}")


if __name__ == "__main__":
    main()
