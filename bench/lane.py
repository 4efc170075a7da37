#!/usr/bin/env python3
"""The lane bench of wavkeel (architecture, section 5): the whole transistor receiver carrying
PRBS7 through the channel at 1.25 Gb/s.

  python3 bench/lane.py --lane [--corner tt] [--behavioural wk_ring_core,...]

First form (this revision; the model takes the code over in a later revision, review R3):
 1. The ring table at the corner (bench/ring.py's composite table) gives the frequency code
    nearest rate/2; residual_pct is the table's frequency at that code against rate/2.
 2. The corner's whole transistor deck: CML driver, channel, pads and wavkeel_rx, with DSM off,
    icode 64, pstep 0, pd_en 1, cfd_en 0, the ring kicked out of its operating point at t = 0
    and the demux out of reset at 2 ns; pd_en rises one UI before the data's first transition
    reaches the samplers (before it they see only the idle line). A first short pass with pd_en 0
    finds where the ring's
    edge-sampler clocks fall; the data source is then delayed so that the first transitions
    at the sampler inputs fall within 0.1 UI of the edge samplers' clocks, and the second pass
    carries 40 bits of settling and 128 checked bits (and the demux's latency behind them).
Printed figures: errors, bits, eye_mvppd, latency_ui, energy_pj_bit, residual_pct, walk_ui,
align_ui (where the first transitions fell against the edge clocks), table_err_pct (the lane's
own free-running ring in the first pass against the table's frequency at the lane code), lane_code.
  eye_mvppd: at the data samplers' clock edges (ck0, ck180 rising) of the checked bits, min over
    ones - max over zeros of the differential voltage at the sampler inputs.
  latency_ui: for words whose first bit starts with a transition, the pad's differential zero
    crossing of that bit to the falling wclk edge plus clk->Q (50 %) at which dout shows the word;
    the worst word.
  energy_pj_bit: mean vdd power of wavkeel_rx, plus vdd * iref, over the checked bits, over
    1.25 Gb/s.
  walk_ui: peak-to-peak of the clock's phase against the data over the checked bits (edge clock
    to data crossing at the sampler inputs, averaged over 16 crossings at a time).
Any missing measure fails the run (non-zero exit); nothing is cached between runs.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wk  # noqa: E402
import ring  # noqa: E402
import prbs  # noqa: E402

RATE = 1.25e9
UI = 1 / RATE
SETTLE_BITS = 40
CHECK_BITS = 128
TAIL_BITS = 40        # the demux's latency and a word of margin behind the checked bits
T_DATA = 24e-9        # data leaves the driver after the ring and the demux have started
ICODE, PSTEP = 64, 0
SEED = 0x7F
HYST = 0.03           # V: crossing hysteresis on differential signals
SIGS = ["v(rxp)-v(rxn)", "v(xdut.sp)-v(xdut.sn)", "v(xdut.ck0)", "v(xdut.ck90)", "v(xdut.ck180)",
        "v(xdut.ck270)", "v(wclk)"] + [f"v(dout{i})" for i in range(8)] + ["-i(vdd)"]


def deck(ctx, name, code, delay, nbits, pd_en, tstop, t_on=0.0):
    vdd = ctx.vdd
    bits = prbs.prbs_bits(7, nbits, SEED)
    pts = prbs.pwl_points(bits, RATE, delay, 80e-12)
    pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)
    lines = [f"wavkeel lane: PRBS7 at 1.25 Gb/s through the channel ({ctx.corner}, {name})\n",
             ctx.includes()]
    for f in ("spice/wk_clkgen.sp", "spice/wk_datapath.sp", "spice/wavkeel_rx.sp",
              "bench/driver.sp", "bench/channel.sp"):
        lines.append(".include " + os.path.join(wk.ROOT, f) + "\n")
    lines += [f"vdd vdd 0 dc {vdd}\n", f"vddb vddb 0 dc {vdd}\n",
              "iref 0 iref dc 20u\n",
              f"vdata d 0 pwl({pwl})\n",
              "xdrv d txp txn vddb 0 cml_driver\n",
              "xch txp txn rxp rxn channel\n",
              "xpad rxp rxn 0 pads\n",
              ringless_sources(code, vdd, pd_en, t_on),
              "xdut vdd 0 rxp rxn iref " + wk_bus("f", 7) + " " + wk_bus("i", 7) + " " + wk_bus("p", 3)
              + " pden cfden cfdclr rstb " + wk_bus("dout", 8) + " " + wk_bus("eout", 8)
              + " wclk " + wk_bus("fcup", 4) + " wavkeel_rx\n",
              "".join(f"cl_dout{i} dout{i} 0 20f\ncl_eout{i} eout{i} 0 20f\n" for i in range(8)),
              "cl_wclk wclk 0 50f\n", "".join(f"cl_fc{i} fcup{i} 0 10f\n" for i in range(4)),
              f".ic v(xdut.xck.xo.ph0)=0 v(xdut.xck.xo.ph180)={vdd}\n",
              ".control\nset num_threads=1\n",
              f"tran 5p {tstop:.6e} 0 10p\n",
              "".join(f"let s{k} = {x}\n" for k, x in enumerate(SIGS)),
              f"wrdata {name}.txt " + " ".join(f"s{k}" for k in range(len(SIGS))) + "\n",
              "echo bench-done\n.endc\n.end\n"]
    return "".join(lines), bits


def wk_bus(name, width):
    return " ".join(f"{name}{i}" for i in reversed(range(width)))


def ringless_sources(code, vdd, pd_en, t_on):
    s = ""
    for i in range(7):
        s += f"vf{i} f{i} 0 dc {vdd if (code >> i) & 1 else 0}\n"
        s += f"vi{i} i{i} 0 dc {vdd if (ICODE >> i) & 1 else 0}\n"
    for i in range(3):
        s += f"vp{i} p{i} 0 dc {vdd if (PSTEP >> i) & 1 else 0}\n"
    # the phase loop closes as the data arrives (t_on): before it, the samplers see the idle
    # line's 0 V and their decisions, noise-free, are not data
    if pd_en:
        s += f"vpden pden 0 pwl(0 0 {t_on:.6e} 0 {t_on + 50e-12:.6e} {vdd})\n"
    else:
        s += "vpden pden 0 dc 0\n"
    s += "vcfden cfden 0 dc 0\nvcfdclr cfdclr 0 dc 0\n"
    s += f"vrstb rstb 0 pwl(0 0 2n 0 2.1n {vdd})\n"
    return s


def hcross(t, v, hyst):
    """Zero crossings of v with hysteresis: a crossing counts once v has gone beyond -hyst and
    then +hyst (or the reverse); its time is the linear interpolation at zero."""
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


def map_crossings(tc, bits, what):
    """Assign each crossing to a transition bit index; returns t0 with t(n) = t0 + n UI."""
    nt = transitions(bits)
    if len(tc) < 8:
        raise wk.BenchError(f"only {len(tc)} data crossings at {what}")
    k = min(len(tc), len(nt))
    t0s = tc[:k] - np.array(nt[:k]) * UI
    if np.ptp(t0s) > 0.4 * UI:
        raise wk.BenchError(f"data crossings at {what} do not follow the bit pattern (spread {np.ptp(t0s) / UI:.2f} UI)")
    return float(np.median(t0s)), tc[:k], np.array(nt[:k])


def edge_clock_edges(t, ck90, ck270, vdd):
    e = np.concatenate([wk.crossings(t, ck90, vdd / 2), wk.crossings(t, ck270, vdd / 2)])
    return np.sort(e)


def phase_err(tc, edges):
    """Each crossing's offset from the nearest edge-clock edge, in UI."""
    j = np.clip(np.searchsorted(edges, tc), 1, len(edges) - 1)
    near = np.where(np.abs(edges[j] - tc) < np.abs(edges[j - 1] - tc), edges[j], edges[j - 1])
    return (tc - near) / UI


def analyse(t, y, bits, d2, vdd):
    """The figures of the second pass from its waveforms (t, y: the columns of SIGS)."""
    pad, smp, ck0, ck90, ck180, ck270, wclk = (y[:, k] for k in range(7))
    dout = y[:, 7:15]
    ivdd = y[:, 15]
    # sampler-input bit timing and the start alignment
    tcs = hcross(t, smp, HYST)
    tcs = tcs[tcs > d2]
    ts0, tcs_m, ns_m = map_crossings(tcs, bits, "the sampler inputs")
    edges = edge_clock_edges(t, ck90, ck270, vdd)
    ph = phase_err(tcs_m, edges)
    align = float(np.mean(ph[:4]))
    # pad bit timing
    tcp = hcross(t, pad, HYST)
    tcp = tcp[tcp > d2]
    tp0, tcp_m, np_m = map_crossings(tcp, bits, "the pads")
    pad_t = dict(zip(np_m.tolist(), tcp_m.tolist()))
    t_lo = ts0 + SETTLE_BITS * UI
    t_hi = ts0 + (SETTLE_BITS + CHECK_BITS) * UI
    # eye at the data samplers' clock edges within the checked bits
    dedges = np.sort(np.concatenate([wk.crossings(t, ck0, vdd / 2), wk.crossings(t, ck180, vdd / 2)]))
    dedges = dedges[(dedges >= t_lo) & (dedges < t_hi)]
    if len(dedges) < CHECK_BITS - 4:
        raise wk.BenchError(f"only {len(dedges)} data-clock edges in the checked window")
    vs = np.interp(dedges, t, smp)
    nb = np.floor((dedges - ts0) / UI).astype(int)
    ones = [v for v, n in zip(vs, nb) if bits[n]]
    zeros = [v for v, n in zip(vs, nb) if not bits[n]]
    if not ones or not zeros:
        raise wk.BenchError("no ones or no zeros sampled in the checked window")
    eye = 1000 * (min(ones) - max(zeros))
    # words: dout captured at wclk's rising edges, as the logic does
    wr = wk.crossings(t, wclk, vdd / 2, rising=True)
    if len(wr) < (len(bits) // 8) - 6:
        raise wk.BenchError(f"only {len(wr)} word clocks")
    words = (np.array([np.interp(wr, t, dout[:, i]) for i in range(8)]).T > vdd / 2).astype(int)
    stream = words.reshape(-1)
    # word j's bit i is received bit 8j + i; find the alignment n = 8j + i - off that matches
    # the transmitted bits, among alignments whose latency is physical (2 to 40 UI)
    best = None
    for off in range(-len(stream), len(stream)):
        j0 = [j for j in range(len(wr)) if 0 <= 8 * j - off and 8 * j - off + 7 < len(bits)]
        if not j0:
            continue
        lat = [(wr[j] - (ts0 + (8 * j - off) * UI)) / UI for j in j0]
        if not all(2 <= x <= 40 for x in lat):
            continue
        chk = [(8 * j + i, 8 * j + i - off) for j in j0 for i in range(8)
               if SETTLE_BITS <= 8 * j + i - off < SETTLE_BITS + CHECK_BITS]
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
        if not (SETTLE_BITS <= n < SETTLE_BITS + CHECK_BITS) or n not in pad_t:
            continue
        # the word is loaded on the falling wclk edge between the two capture edges; dout's
        # bits change about together with wclk's own fall, so the window is the whole
        # interval since the previous capture
        shown = []
        for i in range(8):
            if words[j][i] != words[j - 1][i]:
                c = wk.crossings(t, dout[:, i], vdd / 2, rising=bool(words[j][i]))
                c = c[(c > wr[j - 1]) & (c < wr[j])]
                if len(c):
                    shown.append(c[0])
        if shown:
            lats.append((max(shown) - pad_t[n]) / UI)
    if not lats:
        raise wk.BenchError("no word with a leading transition to measure latency on")
    # energy over the checked window
    m = (t >= t_lo) & (t <= t_hi)
    p = vdd * np.trapezoid(ivdd[m], t[m]) / (t[m][-1] - t[m][0]) + vdd * 20e-6
    energy = p / RATE * 1e12
    # walk: moving average of the phase error over 16 crossings, within the checked bits
    sel = (tcs_m >= t_lo) & (tcs_m <= t_hi)
    phc = ph[sel]
    if len(phc) < 20:
        raise wk.BenchError("too few data crossings in the checked window to measure the walk")
    mav = np.convolve(phc, np.ones(16) / 16, mode="valid")
    walk = float(np.ptp(mav))
    return dict(errors=errors, bits=nchk, eye=eye, latency=max(lats), energy=energy, walk=walk,
                align=align)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lane", action="store_true", required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--behavioural", default="", help="comma list of leaf cells to replace by stand-ins")
    a = ap.parse_args()
    beh = [b for b in a.behavioural.split(",") if b]
    log = lambda s: print(s, file=sys.stderr)
    try:
        ctx = wk.Context(a.corner, os.path.join(wk.ROOT, "build", "sim", "lane", a.corner), beh)
        vdd = ctx.vdd
        # 1. the code nearest rate/2 in the corner's ring table (the composite table of
        # bench/ring.py, at 7 currents and one DAC sweep: enough to pick the code)
        _, fc, _ = ring.table(ctx, log, npts=7, refine=False)
        code = ring.nearest_code(fc, RATE / 2)
        residual = 100 * (fc[code] / (RATE / 2) - 1)
        log(f"# lane code {code}: {fc[code] / 1e6:.3f} MHz, residual {residual:+.3f} %")
        # 2. first pass: where do the edge clocks fall against the data, with the loop open
        d1 = T_DATA
        text, bits = deck(ctx, "lane_pass1", code, d1, 24, 0, d1 + 5e-9 + 24 * UI)
        wk.run(ctx, "lane_pass1", text)
        t, y = wk.read_wrdata(os.path.join(ctx.dir, "lane_pass1.txt"), len(SIGS))
        tcs = hcross(t, y[:, 1], HYST)
        tcs = tcs[tcs > d1]
        _, tcs, _ = map_crossings(tcs, bits, "the sampler inputs (first pass)")
        edges = edge_clock_edges(t, y[:, 3], y[:, 5], vdd)
        ph1 = phase_err(tcs[:6], edges)
        # the free-running ring (loop open) against the table: covers the stand-in clock loads
        r0 = wk.crossings(t, y[:, 2], vdd / 2)
        r0 = r0[r0 > 8e-9]
        if len(r0) < 12:
            raise wk.BenchError(f"only {len(r0)} ring periods in the first pass")
        f_free = (len(r0) - 1) / (r0[-1] - r0[0])
        table_err = 100 * (f_free / fc[code] - 1)
        log(f"# free-running ring {f_free / 1e6:.3f} MHz against the table's {fc[code] / 1e6:.3f} MHz")
        shift = -float(np.mean(ph1)) * UI
        d2 = d1 + (shift % UI)
        # the loop closes one UI before the first transition reaches the samplers
        t_on = tcs[0] + (d2 - d1) - UI
        log(f"# first pass: data crossings {np.mean(ph1):+.3f} UI from the edge clocks; data delayed by {(shift % UI) / UI:.3f} UI")
        # 3. second pass: settle, check
        nbits = SETTLE_BITS + CHECK_BITS + TAIL_BITS
        tstop = d2 + 2e-9 + nbits * UI
        text, bits = deck(ctx, "lane", code, d2, nbits, 1, tstop, t_on)
        wk.run(ctx, "lane", text)
        t, y = wk.read_wrdata(os.path.join(ctx.dir, "lane.txt"), len(SIGS))
        r = analyse(t, y, bits, d2, vdd)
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
    except (wk.BenchError, ValueError, OSError) as e:
        wk.fail(str(e))


if __name__ == "__main__":
    main()
