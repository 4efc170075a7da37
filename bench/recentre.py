#!/usr/bin/env python3
"""One re-centring move of the clock generator in transistors at the 1.25 Gb/s code
(architecture, section 3, "Re-centring"; design review T6 and U5).

  python3 bench/recentre.py [--corner tt]
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wk  # noqa: E402
import ring  # noqa: E402
import blocks  # noqa: E402

SEQUENCER = os.path.join(wk.ROOT, "rtl", "wk_sequencer.sv")
PACKAGE = os.path.join(wk.ROOT, "rtl", "wk_pkg.sv")
RATE = 1.25e9
WORD = 16 / RATE
EDGE = 100e-12
PSTEP = 4
ICODE_MID = 64

# The ring starts kicked from its running phases with vring at the table's value. Its periods
# still rose by up to 107 ppm between 18 and 40 ns (tt, 5 ps steps), so the reference starts at 40 ns.
SETTLE = 40e-9
# a few periods past the last word, so that its crossings close it
STOP_AFTER = 4e-9
REFERENCE_WORDS = 8
# three of the frequency DAC's time constants (107 to 140 ns) after the last code change
TAIL_WORDS = 32
STEP = "tran 5p {tstop:.4e} 0 {ceiling:g}p"
# the period figure beats against the step by ±214 ppm at 20 ps, ±52 at 10 ps and ±20 at 5 ps (tt)
CEILING_PS = 10
MIN_REFERENCE_PERIODS = 32


class Ramp:
    """The re-centring ramp's constants as rtl/wk_sequencer.sv and rtl/wk_pkg.sv give them."""

    def __init__(self, words, width, step_f, shift_i, high, low, top):
        self.words, self.width, self.step_f, self.shift_i = words, width, step_f, shift_i
        self.high, self.low, self.top = high, low, top


def _number(pattern, text, what):
    m = re.search(pattern, text)
    if not m:
        raise wk.BenchError(f"rtl: no {what} found")
    return m


def read_ramp(sequencer=SEQUENCER, package=PACKAGE):
    """RAMP_WORDS, the ramp counter's width and the two steps a word, read from the RTL."""
    try:
        seq = re.sub(r"//[^\n]*|/\*.*?\*/", "", open(sequencer).read(), flags=re.S)
        pkg = re.sub(r"//[^\n]*|/\*.*?\*/", "", open(package).read(), flags=re.S)
    except OSError as e:
        raise wk.BenchError(f"rtl: {e}")
    words = int(_number(r"localparam\s+int\s+RAMP_WORDS\s*=\s*(\d+)\s*;", seq, "RAMP_WORDS").group(1))
    width = int(_number(r"logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*ramp\s*;", seq, "ramp counter").group(1)) + 1
    high = int(_number(r"RECENTRE_HIGH\s*=\s*18'd(\d+)\s*;", seq, "RECENTRE_HIGH").group(1))
    low = int(_number(r"RECENTRE_LOW\s*=\s*18'd(\d+)\s*;", seq, "RECENTRE_LOW").group(1))
    top = int(_number(r"ACC_TOP\s*=\s*18'd(\d+)\s*;", pkg, "ACC_TOP").group(1))
    m = _number(r"assign\s+ramp_step_f\s*=\s*ramp_up\s*\?\s*(?:\d+'sd)?(\d+)\s*:\s*-\s*(?:\d+'sd)?(\d+)\s*;",
                seq, "ramp_step_f as ramp_up ? +N : -N")
    if m.group(1) != m.group(2):
        raise wk.BenchError("rtl: ramp_step_f is not the same size both ways")
    step_f = int(m.group(1))
    weight = r"\$signed\(\{\s*\d+'d0\s*,\s*ramp_weight\s*(?:,\s*(\d+)'d0\s*)?\}\)"
    m = _number(r"assign\s+ramp_step_i\s*=\s*ramp_up\s*\?\s*-\s*" + weight + r"\s*:\s*" + weight + r"\s*;",
                seq, "ramp_step_i as ramp_up ? -{ramp_weight, N'd0} : {ramp_weight, N'd0}")
    if m.group(1) != m.group(2):
        raise wk.BenchError("rtl: ramp_step_i is not the same size both ways")
    shift = int(m.group(1) or 0)
    if words >= 1 << width:
        raise wk.BenchError(f"rtl: RAMP_WORDS = {words} does not fit the {width}-bit ramp counter")
    return Ramp(words, width, step_f, shift, high, low, top)


def scaled_ramp(rtl, words):
    """The RTL's ramp with `words` words and steps that keep one code and k_fi codes in all."""
    if words <= 0 or words > 2048 or words & (words - 1):
        raise wk.BenchError(f"a ramp of {words} words is not a power of two up to 2048")
    shift = 11 - (words.bit_length() - 1)
    return Ramp(words, max(rtl.width, words.bit_length()), 1 << shift, shift, rtl.high, rtl.low, rtl.top)


def dsm(residue, acc):
    """wk_dsm, enabled: the code and the next residue from acc[17:11] and acc[10:4]."""
    total = residue + ((acc >> 4) & 127)
    return min(127, (acc >> 11) + (total >> 7)), total & 127


def codes(rtl, acc, acc_i, k_fi, k_fi_down, words, lag=0):
    """fcode and icode after each of `words` word clocks in the phase loop (upper band) with no
    early or late counts, from acc and acc_i with every other register at its reset value; the
    integral share of a ramp waits `lag` words (LOOP.ramp_lag)."""
    mask = (1 << rtl.width) - 1
    ramp, ramp_i, wait, up, weight, step_i, residue_f, residue_i = 0, 0, 0, 0, 0, 0, 0, 0
    out = []
    for _ in range(words):
        if ramp:
            fcode, next_residue_f = dsm(residue_f, acc)
        else:
            fcode, next_residue_f = acc >> 11, 0
        icode, residue_i = dsm(residue_i, acc_i)
        next_step_i = ((-1 if up else 1) * (weight << rtl.shift_i)) if ramp_i and not wait else 0
        next_acc_i = min(rtl.top, max(0, acc_i + step_i))
        busy = ramp or ramp_i
        if ramp:
            acc = min(rtl.top, max(0, acc + (rtl.step_f if up else -rtl.step_f)))
            ramp = (ramp - 1) & mask
        if wait:
            wait -= 1
        elif ramp_i:
            ramp_i = (ramp_i - 1) & mask
        if not busy and acc_i >= rtl.high and acc >> 11 != 127:
            ramp, ramp_i, wait, up, weight = rtl.words & mask, rtl.words & mask, lag, 1, k_fi
        elif not busy and acc_i < rtl.low and acc >> 11 != 0:
            ramp, ramp_i, wait, up, weight = rtl.words & mask, rtl.words & mask, lag, 0, k_fi_down
        acc_i, step_i, residue_f = next_acc_i, next_step_i, next_residue_f
        out.append((fcode, icode))
    return out


def lag_words(tau_dac, istep, f_ring):
    """LOOP.ramp_lag as the host writes it (model/params.py ramp_lags): the frequency DAC filter's
    lag less the integral DAC's own area time, in words of 8 ring periods, rounded up."""
    area = float(np.sum(1 - np.asarray(istep["g"])) * istep["dt_s"])
    return min(31, int(np.ceil(max(0.0, tau_dac - area) * f_ring / 8)))


def host_weight(k):
    """The LOOP register's weight for a measured k_fi, as the host writes it."""
    return min(127, max(1, int(round(k))))


def ring_curve(ctx, target):
    """f(I) of the loaded ring at three currents about target, and the current for target.
    A ring far from the nominal f per current is run once more about its own."""
    hz_per_amp = ring.HZ_NOMINAL
    for attempt in range(2):
        i_est = target / hz_per_amp
        currents = i_est * np.array(ring.LOCAL_SPAN)
        f, v = ring.osc_deck(ctx, currents, name="recentre_osc")
        if f[0] < target < f[-1]:
            return ring.Curve(currents, f, v), i_est
        hz_per_amp = f[1] / currents[1]
    raise wk.BenchError(f"the ring's {f[0] / 1e6:.1f}..{f[-1] / 1e6:.1f} MHz at {currents[0] * 1e3:.3f}.."
                        f"{currents[-1] * 1e3:.3f} mA do not bracket {target / 1e6:.1f} MHz")


def lane_point(ctx, log):
    """The code nearest rate/2 at icode 64, the ring's f(I) curve, k_fi there and its
    currents, from the ring on an ideal current and the DACs' operating points."""
    target = RATE / 2
    curve, i_est = ring_curve(ctx, target)
    vr = float(curve.vring(i_est))
    coarse = list(ring.COARSE_CODES)
    ic = ring.dac_deck(ctx, [(c, ICODE_MID, PSTEP, 0, 0, vr) for c in coarse])
    if np.any(np.diff(ic) <= 0):
        raise wk.BenchError("the DAC's currents at every sixteenth code are not rising")
    guess = ring.nearest_code(curve.freq(np.interp(np.arange(128), coarse, ic)), target)
    dense = list(range(max(0, guess - 3), min(126, guess + 3) + 1))
    pts = [(c, ICODE_MID, PSTEP, 0, 0, vr) for c in dense + [dense[-1] + 1]]
    pts += [(c, ICODE_MID + d, PSTEP, 0, 0, vr) for c in dense for d in (-1, 1)]
    ip = ring.dac_deck(ctx, pts)
    n = len(dense) + 1
    fd = curve.freq(ip[:n])
    code = dense[int(np.argmin(np.abs(fd[:-1] / target - 1)))]
    if code in (dense[0], dense[-1]) and code not in (0, 126):
        raise wk.BenchError(f"the code for {target / 1e6:.1f} MHz ({code}) lies at the edge of the measured codes")
    k = dense.index(code)
    lo, hi = curve.freq(ip[n + 2 * k]), curve.freq(ip[n + 2 * k + 1])
    k_fi = (fd[k + 1] - fd[k]) / ((hi - lo) / 2)
    log(f"# {target / 1e6:.1f} MHz at code {code} ({fd[k] / 1e6:.3f} MHz), k_fi {k_fi:.3f}")
    return code, curve, k_fi, float(ip[k])


def bus_pwl(name, values, times, vdd):
    """Sources for the bus name6..name0 that hold values[0] and take values[k] at times[k]."""
    out = []
    for bit in range(7):
        level = [vdd * ((v >> bit) & 1) for v in values]
        knots = [(0.0, level[0])]
        for k in range(1, len(values)):
            if level[k] != level[k - 1]:
                knots += [(times[k], level[k - 1]), (times[k] + EDGE, level[k])]
        out.append(f"v{name}{bit} {name}{bit} 0 pwl(" + " ".join(f"{t:.6e} {x:g}" for t, x in knots) + ")\n")
    return "".join(out)


def move_deck(ctx, sequence, word_times, vring, tstop, ceiling):
    vdd = ctx.vdd
    return "".join([
        f"wavkeel recentre bench: one re-centring move of the clock generator ({ctx.corner})\n",
        ctx.includes(), ring.KLU,
        ".include " + os.path.join(wk.ROOT, "spice", "wk_clkgen.sp") + "\n",
        f"vdd vdd 0 dc {vdd}\n", "iref 0 iref dc 20u\n",
        "xbias iref ibctle ibdac ibcfd vdd 0 wk_bias\n", "rl1 ibctle 0 25k\nrl2 ibcfd 0 25k\n",
        bus_pwl("f", [s[0] for s in sequence], word_times, vdd),
        bus_pwl("i", [s[1] for s in sequence], word_times, vdd),
        ring.bus("p", PSTEP, 3, vdd),
        f"vpd pden 0 dc {vdd}\nvea ea 0 dc 0\nvla la 0 dc 0\nveb eb 0 dc 0\nvlb lb 0 dc 0\n",
        f"xck ibdac {ring.buslist('f', 7)} {ring.buslist('i', 7)} {ring.buslist('p', 3)} pden ea la eb lb "
        "ck0 ck90 ck180 ck270 vring vfp vdd 0 wk_clkgen\n",
        ring.ckload(vdd),
        ring.kick("xck.xo", vdd).rstrip("\n") + f" v(vring)={vring:.5f}\n",
        ".save v(ck0)\n",
        ".control\nset num_threads=1\n",
        STEP.format(tstop=tstop, ceiling=ceiling) + "\n",
        "wrdata recentre_move.txt v(ck0)\nrusage all\necho bench-done\n.endc\n.end\n"])


def read_move(path):
    """Time and v(ck0) of the move's waveform."""
    try:
        t, y = wk.read_wrdata(path, 1)
    except (OSError, ValueError) as e:
        raise wk.BenchError(f"{path}: {e}")
    if np.any(np.diff(t) < 0):
        raise wk.BenchError(f"{path}: time does not rise")
    return t, y[:, 0]


def frequency_error(t, ck, vdd, t_move, t_end, word=WORD):
    """Frequency error against the mean before t_move, period by period and word by word, with
    the time after t_move of each peak, and the reference's own largest period error."""
    if len(t) < 2 or t[-1] < t_end - 2 * word / 16:
        raise wk.BenchError(f"the waveform stops at {t[-1] * 1e9 if len(t) else 0:.1f} ns, before "
                            f"the end of the move at {t_end * 1e9:.1f} ns")
    tc = wk.crossings(t, ck, vdd / 2, rising=True)
    tc = tc[tc >= t_move - REFERENCE_WORDS * word]
    ref = tc[tc <= t_move]
    if len(ref) < MIN_REFERENCE_PERIODS + 1:
        raise wk.BenchError(f"{max(len(ref) - 1, 0)} ring periods before the move, {MIN_REFERENCE_PERIODS} needed")
    f_ref = (len(ref) - 1) / (ref[-1] - ref[0])
    period = np.diff(tc)
    if np.any(period > 1.5 / f_ref) or np.any(period < 0.5 / f_ref):
        k = int(np.argmax(np.abs(period * f_ref - 1)))
        raise wk.BenchError(f"a ring period of {period[k] * 1e12:.1f} ps at {tc[k] * 1e9:.2f} ns against "
                            f"{1e12 / f_ref:.1f} ps before the move: the ring skipped or doubled")
    if tc[-1] < t_end - 2 / f_ref:
        raise wk.BenchError(f"the ring stops at {tc[-1] * 1e9:.2f} ns")
    err = 1 / (period * f_ref) - 1
    ends = tc[1:]
    keep = ends <= t_end
    err, ends = err[keep], ends[keep]
    inside = ends > t_move
    before = ~inside
    j = np.flatnonzero(inside)[np.argmax(np.abs(err[inside]))]
    nwords = int(np.floor((min(tc[-1], t_end) - t_move) / word + 1e-9))
    if nwords < 1:
        raise wk.BenchError("no whole word after the move's start")
    edges = t_move + word * np.arange(nwords + 1)
    cycles = np.interp(edges, tc, np.arange(len(tc)))
    werr = np.diff(cycles) / word / f_ref - 1
    w = int(np.argmax(np.abs(werr)))
    return {"f_ref_mhz": f_ref / 1e6,
            "freq_err_ppm": 1e6 * abs(err[j]), "freq_err_signed_ppm": 1e6 * err[j],
            "freq_err_t_ns": 1e9 * (ends[j] - t_move),
            "word_err_ppm": 1e6 * abs(werr[w]), "word_err_signed_ppm": 1e6 * werr[w],
            "word_err_t_ns": 1e9 * (edges[w] + word / 2 - t_move),
            "final_err_ppm": 1e6 * werr[-1],
            "ref_noise_ppm": 1e6 * np.max(np.abs(err[before])) if before.any() else 0.0,
            "_err": err, "_ends": ends, "_werr": werr, "_wt": edges[:-1] + word / 2}


def rusage(log):
    """Time points, rejected points and Newton iterations of the transient from `rusage all`."""
    out = {}
    for key, name in (("tran_points", r"Transient timepoints"), ("tran_rejected", r"Transient rejected timepoints"),
                      ("tran_iterations", r"Transient iterations")):
        m = re.search(name + r"\s*=\s*(\d+)", log)
        if m:
            out[key] = int(m.group(1))
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--ceiling", type=float, default=CEILING_PS, help="step ceiling in ps (runs by hand)")
    ap.add_argument("--move-words", type=int, default=0, help="stop this many words after the move starts (runs by hand)")
    ap.add_argument("--ramp-words", type=int, default=0,
                    help="a ramp of this many words with steps scaled to one code (runs by hand)")
    ap.add_argument("--code", type=int, default=-1, help="take this fcode and k_fi instead of measuring them (runs by hand)")
    ap.add_argument("--k-fi", type=float, default=0)
    a = ap.parse_args()
    try:
        ctx = wk.Context(a.corner, os.path.join(wk.ROOT, "build", "sim", "recentre", a.corner))
        hand = a.ceiling != CEILING_PS or a.move_words or a.ramp_words or a.code >= 0
        if "SIGNOFF_CORNER" in os.environ and hand:
            raise wk.BenchError("--ceiling, --move-words, --ramp-words and --code are for runs by hand")
        log = lambda s: print(s, file=sys.stderr)
        rtl = read_ramp()
        if a.ramp_words:
            rtl = scaled_ramp(rtl, a.ramp_words)
        if a.code >= 0:
            code, k_fi = a.code, a.k_fi
            curve, i_code = ring_curve(ctx, RATE / 2)
        else:
            code, curve, k_fi, i_code = lane_point(ctx, log)
        if code >= 127:
            raise wk.BenchError("the 1.25 Gb/s code is the top code: no move up")
        weight = host_weight(k_fi)
        # the host's ramp_lag from both DACs' steps at this code, as the model bench measures them
        tau, istep = blocks.dac_steps(ctx, code, float(curve.vring(i_code)), weight)
        lag = lag_words(tau, istep, float(curve.freq(i_code)))
        log(f"# frequency DAC lag {tau * 1e9:.1f} ns, integral DAC {istep['tau_area_s'] * 1e9:.2f} ns: "
            f"ramp_lag {lag} words")
        words = rtl.words + lag + 2 + TAIL_WORDS
        if a.move_words:
            words = min(words, a.move_words)
        sequence = [(code, rtl.high >> 11)] * REFERENCE_WORDS
        sequence += codes(rtl, code << 11, rtl.high, weight, weight, words, lag)
        t_move = SETTLE + REFERENCE_WORDS * WORD
        times = [SETTLE + k * WORD for k in range(len(sequence))]
        t_end = SETTLE + len(sequence) * WORD
        # vring at icode 96 (the move's start) rather than at 64
        i_start = i_code * (1 + (rtl.high / 2048 - ICODE_MID) / 2048 / (1 + 1 / 32 + 1 / 80))
        text = wk.run(ctx, "recentre_move", move_deck(ctx, sequence, times, float(curve.vring(i_start)),
                                                      t_end + STOP_AFTER, a.ceiling))
        t, ck = read_move(os.path.join(ctx.dir, "recentre_move.txt"))
        r = frequency_error(t, ck, ctx.vdd, t_move, t_end)
        with open(os.path.join(ctx.dir, "recentre_periods.csv"), "w") as fh:
            fh.write("t_ns,err_ppm\n")
            fh.write("".join(f"{1e9 * (x - t_move):.4f},{1e6 * e:.2f}\n" for x, e in zip(r["_ends"], r["_err"])))
        with open(os.path.join(ctx.dir, "recentre_words.csv"), "w") as fh:
            fh.write("t_ns,fcode,icode,err_ppm\n")
            fh.write("".join(f"{1e9 * (x - t_move):.3f},{s[0]},{s[1]},{1e6 * e:.2f}\n"
                             for x, s, e in zip(r["_wt"], sequence[REFERENCE_WORDS:], r["_werr"])))
        print(f"code = {code}")
        print(f"k_fi = {k_fi:.3f}")
        print(f"k_fi_written = {weight}")
        print(f"ramp_lag = {lag}")
        print(f"ramp_words = {rtl.words}")
        for key in ("f_ref_mhz", "freq_err_ppm", "freq_err_signed_ppm", "freq_err_t_ns", "word_err_ppm",
                    "word_err_signed_ppm", "word_err_t_ns", "final_err_ppm", "ref_noise_ppm"):
            print(f"{key} = {r[key]:.4f}")
        for key, value in rusage(text).items():
            print(f"{key} = {value}")
    except wk.BenchError as e:
        wk.fail(str(e))


if __name__ == "__main__":
    main()
