#!/usr/bin/env python3
"""wk_band on the ring's clock buffers and its loads (bench/tb_band.sp), at one corner.

  python3 bench/tb_band.py [--corner tt] [--post DIR]

Steady runs, band 1 (lower) and 0 (upper), ring at 190, 400 and 720 MHz:
quad_err_ui: largest departure of a step sck0 -> sck90 -> sck180 -> sck270 -> sck0 from a
  quarter of their period, in UI (half that period)
x45_ui, x225_ui: sck45 after sck0 and sck225 after sck180, in UI (lower band)
duty_err: largest |high time / period - 0.5| of the six outputs (upper band: of sck0..sck270, and
  what the select adds to wk_pi's own duty on sck45 and sck225)
skew_ui: spread of the six outputs' delays from the ring edge that opens their latch (lower band)
  or from their input clock (upper band), in UI
delay_ps: mean delay ck0..ck270 -> sck0..sck270 (upper band)
power_uw: the block's mean supply power
toggles: crossings of the divider's latch nodes (upper band: must be 0)
Start-up runs (supply and ring current ramp in 20 ns, latches preset): start_ns is the first
sck0 rise after the ramp from which every divided period is in order within 5 % of a quarter
step; ok = 1 when that is within 200 ns with 8 periods after it (lower band), or, in the upper
band, when the latches stay still after the ramp and every sck follows its clock.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wk  # noqa: E402

COLUMNS = ["ck0", "ck90", "ck180", "ck270", "ck45", "ck225", "pi45", "pi225", "sck0", "sck45", "sck90", "sck180",
           "sck225", "sck270", "q0", "q90", "q180", "q270", "ivdd", "vdd"]
STEADY = [(1, 190e6), (1, 400e6), (1, 720e6), (0, 190e6), (0, 400e6), (0, 720e6)]
# band, latch states as preset in the deck
STARTUP = [(1, "rest, 190 MHz"), (1, "1010, 190 MHz"), (1, "0110, 190 MHz"), (1, "rest, 720 MHz"),
           (0, "rest, 190 MHz"), (0, "1010, 720 MHz")]
SETTLE = 30e-9        # ring started and divider flushed (deck's trim window)
SETTLE_PERIODS = 4
T_RAMP = 20e-9
START_BUDGET = 200e-9
GOOD_PERIODS = 8
STEP_TOL = 0.05
# lower band: the ring edge that opens each output's latch
LOWER_SOURCE = {"sck0": "ck0", "sck45": "ck90", "sck90": "ck180", "sck180": "ck0",
                "sck225": "ck90", "sck270": "ck180"}
UPPER_SOURCE = {"sck0": "ck0", "sck45": "ck45", "sck90": "ck90", "sck180": "ck180",
                "sck225": "ck225", "sck270": "ck270"}
OUTPUTS = ["sck0", "sck45", "sck90", "sck180", "sck225", "sck270"]


def read(path):
    """Waveforms of a wrdata file as a dict of columns, with "t"."""
    t, y = wk.read_wrdata(path, len(COLUMNS))
    if not np.all(np.isfinite(y)) or np.any(np.diff(t) <= 0):
        raise wk.BenchError(f"{path}: non-finite values or a time axis out of order")
    w = {name: y[:, k] for k, name in enumerate(COLUMNS)}
    w["t"] = t
    return w


def edges(w, name, t_from, rising=True):
    vm = w["vdd"][-1] / 2
    e = wk.crossings(w["t"], w[name], vm, rising)
    return e[e >= t_from]


def divided_periods(w, t_from, names=("sck0", "sck90", "sck180", "sck270")):
    """Rise times of `names` in each period of the first, one row a period; a period in which
    one of them does not rise once, in order, is an error."""
    r0 = edges(w, names[0], t_from)
    if len(r0) < 3:
        raise wk.BenchError(f"only {len(r0)} rises of {names[0]} after {t_from * 1e9:.1f} ns")
    rows = []
    others = [edges(w, n, t_from) for n in names[1:]]
    for a, b in zip(r0[:-1], r0[1:]):
        row = [a]
        for n, e in zip(names[1:], others):
            inside = e[(e > row[-1]) & (e < b)]
            if len(inside) != 1 or np.count_nonzero((e >= a) & (e < b)) != 1:
                raise wk.BenchError(f"{n} does not rise once, in order, between {names[0]} rises at {a * 1e9:.3f} and {b * 1e9:.3f} ns")
            row.append(inside[0])
        row.append(b)
        rows.append(row)
    return np.array(rows)


def step_errors(rows):
    """Each step's departure from a quarter period, in UI (half a period), one row a period."""
    period = rows[:, -1] - rows[:, 0]
    steps = np.diff(rows, axis=1)
    return (steps - period[:, None] / 4) / (period[:, None] / 2)


def duty(w, name, t_from):
    r = edges(w, name, t_from)
    f = edges(w, name, t_from, rising=False)
    highs = []
    for a, b in zip(r[:-1], r[1:]):
        fall = f[(f > a) & (f < b)]
        if len(fall) != 1:
            raise wk.BenchError(f"{name} falls {len(fall)} times in one period")
        highs.append((fall[0] - a) / (b - a))
    if not highs:
        raise wk.BenchError(f"no whole period of {name}")
    return float(np.mean(highs))


def delays(w, source, t_from):
    """Mean delay of each output's rises from the last rise of its source clock before them."""
    out = {}
    for name, src in source.items():
        r = edges(w, name, t_from)
        s = edges(w, src, t_from - 10e-9)
        d = []
        for x in r:
            before = s[s < x]
            if len(before):
                d.append(x - before[-1])
        if len(d) < 4:
            raise wk.BenchError(f"too few {name} rises after {src}")
        out[name] = float(np.mean(d))
    return out


def toggles(w, t_from):
    vm = w["vdd"][-1] / 2
    n = 0
    for q in ("q0", "q90", "q180", "q270"):
        sel = w["t"] >= t_from
        n += len(wk.crossings(w["t"][sel], w[q][sel], vm, True)) + len(wk.crossings(w["t"][sel], w[q][sel], vm, False))
    return n


def power(w, t_from, t_to):
    sel = (w["t"] >= t_from) & (w["t"] <= t_to)
    t = w["t"][sel]
    p = -w["ivdd"][sel] * w["vdd"][sel]
    return float(np.trapezoid(p, t) / (t[-1] - t[0]))


def steady(w, band):
    """Figures of one steady run."""
    ring = edges(w, "ck0", SETTLE)
    if len(ring) < SETTLE_PERIODS + 8:
        raise wk.BenchError(f"only {len(ring)} ring periods after {SETTLE * 1e9:.0f} ns")
    t_from = ring[SETTLE_PERIODS]
    f_ring = (len(ring) - 1 - SETTLE_PERIODS) / (ring[-1] - t_from)
    rows = divided_periods(w, t_from)
    period = float(np.mean(rows[:, -1] - rows[:, 0]))
    expect = 2 / f_ring if band else 1 / f_ring
    if abs(period / expect - 1) > 0.01:
        raise wk.BenchError(f"outputs at {1e-6 / period:.2f} MHz, ring at {f_ring / 1e6:.2f} MHz, band {band}")
    ui = period / 2
    fig = {"f_mhz": f_ring / 1e6, "quad_err_ui": float(np.max(np.abs(step_errors(rows))))}
    if band:
        fig["duty_err"] = max(abs(duty(w, n, t_from) - 0.5) for n in OUTPUTS)
    else:
        # sck45 and sck225 keep wk_pi's own duty: the figure is what the select adds to it
        fig["duty_err"] = max([abs(duty(w, n, t_from) - 0.5) for n in ("sck0", "sck90", "sck180", "sck270")]
                              + [abs(duty(w, n, t_from) - duty(w, "ck" + n[3:], t_from)) for n in ("sck45", "sck225")])
    d = delays(w, LOWER_SOURCE if band else UPPER_SOURCE, t_from)
    fig["skew_ui"] = (max(d.values()) - min(d.values())) / ui
    fig["power_uw"] = 1e6 * power(w, rows[0, 0], rows[-1, -1])
    fig["toggles"] = toggles(w, t_from)
    if band:
        x = divided_periods(w, t_from, ("sck0", "sck45", "sck180", "sck225"))
        fig["x45_ui"] = float(np.mean(x[:, 1] - x[:, 0]) / ui)
        fig["x225_ui"] = float(np.mean(x[:, 3] - x[:, 2]) / ui)
        vm = w["vdd"][-1] / 2
        sel = w["t"] >= t_from
        fig["pi_off"] = int(np.max(w["pi45"][sel]) < 0.2 * vm and np.max(w["pi225"][sel]) < 0.2 * vm)
    else:
        fig["delay_ps"] = 1e12 * float(np.mean([d[n] for n in ("sck0", "sck90", "sck180", "sck270")]))
        fig["ring_quad_err_ui"] = float(np.max(np.abs(step_errors(
            divided_periods(w, t_from, ("ck0", "ck90", "ck180", "ck270"))))))
    return fig


def start_lower(w):
    """First sck0 rise after the ramp from which every divided period to the end is in order,
    and the number of such periods."""
    names = ("sck0", "sck45", "sck90", "sck180", "sck225", "sck270")
    rises = {n: edges(w, n, T_RAMP) for n in names}
    r0 = rises["sck0"]
    good_from, count = None, 0
    for k in range(len(r0) - 2, -1, -1):
        a, b = r0[k], r0[k + 1]
        row = [a]
        for n in names[1:]:
            inside = rises[n][(rises[n] > row[-1]) & (rises[n] < b)]
            if len(inside) != 1 or np.count_nonzero((rises[n] >= a) & (rises[n] < b)) != 1:
                break
            row.append(inside[0])
        if len(row) < len(names):
            break
        row = np.array(row + [b])
        period = b - a
        main = row[[0, 2, 3, 5, 6]]
        err = np.abs(np.diff(main) - period / 4)
        x = np.array([row[1] - row[0], row[4] - row[3]])
        if np.any(err > STEP_TOL * period) or np.any(np.abs(x - period / 8) > STEP_TOL * period):
            break
        good_from = a
        count += 1
    return good_from, count


def start_upper(w):
    """The latches stay still after the ramp and every output follows its clock."""
    t_from = T_RAMP + 10e-9
    still = toggles(w, t_from) == 0
    follow = True
    for name, src in UPPER_SOURCE.items():
        a, b = edges(w, name, t_from), edges(w, src, t_from)
        if len(b) < GOOD_PERIODS or abs(len(a) - len(b)) > 1:
            follow = False
    return still and follow


def analyse(folder):
    """All figures from the run folder's waveforms."""
    out = {}
    for k, (band, f) in enumerate(STEADY):
        fig = steady(read(os.path.join(folder, f"band_s{k}")), band)
        tag = f"{'lo' if band else 'up'}{f / 1e6:.0f}"
        for name, v in fig.items():
            out[f"{name}_{tag}"] = v
    for band, tag in (("lo", 1), ("up", 0)):
        keys = [f"{'lo' if tag else 'up'}{f / 1e6:.0f}" for b, f in STEADY if b == tag]
        out[f"quad_err_ui_{band}"] = max(out[f"quad_err_ui_{k}"] for k in keys)
        out[f"duty_err_{band}"] = max(out[f"duty_err_{k}"] for k in keys)
        out[f"skew_ui_{band}"] = max(out[f"skew_ui_{k}"] for k in keys)
    out["toggles_up"] = sum(out[k] for k in list(out) if k.startswith("toggles_up"))
    ok_all = 1
    worst = 0.0
    for k, (band, what) in enumerate(STARTUP):
        w = read(os.path.join(folder, f"band_u{k}"))
        if band:
            t0, n = start_lower(w)
            ok = int(t0 is not None and n >= GOOD_PERIODS and t0 - T_RAMP <= START_BUDGET)
            start = (t0 - T_RAMP) * 1e9 if t0 is not None else float("nan")
            out[f"start_ns_u{k}"] = start
            if ok:
                worst = max(worst, start)
        else:
            ok = int(start_upper(w))
        out[f"start_ok_u{k}"] = ok
        ok_all &= ok
    out["start_ns"] = worst
    out["start_ok"] = ok_all
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--post", help="analyse the waveforms already in this folder")
    a = ap.parse_args()
    try:
        if a.post:
            folder = a.post
        else:
            ctx = wk.Context(a.corner, os.path.join(wk.ROOT, "build", "sim", "tb_band", a.corner))
            src = open(os.path.join(wk.ROOT, "bench", "tb_band.sp")).read().replace("$ROOT", wk.ROOT)
            title, body = src.split("\n", 1)
            wk.run(ctx, "tb_band", title + "\n" + ctx.includes() + body)
            folder = ctx.dir
        for k, v in analyse(folder).items():
            print(f"{k} = {v:.6g}")
    except (wk.BenchError, OSError, ValueError) as e:
        wk.fail(str(e))


if __name__ == "__main__":
    main()
