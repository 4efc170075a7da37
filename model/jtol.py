#!/usr/bin/env python3
"""Jitter tolerance of the model at 1.25 Gb/s: the mask's points for the model bench (--mask), the
scan of every tone (--scan), and the table and plot of the scans at tt, ss and ff (--report)."""
import argparse
import concurrent.futures
import json
import math
import os
import sys
from collections import namedtuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import params  # noqa: E402
import run  # noqa: E402

RATE = 1.25e9
SPAN_UI = 200000
GRID_UIPP = 0.02
# tones as rate/N, three a decade
DIVISORS = (20000, 10000, 4000, 2000, 1000, 400, 200, 100, 40, 20)
POLYS = (7, 31)
SEED = 31
CLEAR_UI = 0
LOCKED_UI = 320
END_READ_UI = SPAN_UI
STOP_UI = SPAN_UI + 256
# a start tracks within 700k UI, restart included
HORIZON_UI = 700e3 + STOP_UI
# coarse climb: grid points near 0.1 x sqrt(2)^k up to 12.8 UIpp
LADDER_FIRST_UIPP = 0.1
LADDER_RATIO = math.sqrt(2)
LADDER_TOP_UIPP = 12.8
# the applied tone's peak-to-peak over the window, logged once a word: at rate/20 a word sees
# the sine at five phases only, which reads 0.951 of the amplitude
SJ_SEEN_MIN = 0.9
LOOKAHEAD_MARGIN_UI = 0.5

MASK_LOW_DIVISOR = 20000
MASK_HIGH_DIVISOR = 2000
MASK_LOW_UIPP = 3.0
MASK_HIGH_UIPP = 0.3
MASK_POINTS = ((2000, 7), (2000, 31), (20, 7), (20, 31))

Point = namedtuple("Point", "passed errors reason")


class JtolError(Exception):
    pass


def mask_uipp(divisor):
    """The mask at rate/divisor: 3 UIpp up to rate/20000, 0.3 UIpp from rate/2000, falling 20 dB a
    decade between."""
    if divisor >= MASK_LOW_DIVISOR:
        return MASK_LOW_UIPP
    if divisor <= MASK_HIGH_DIVISOR:
        return MASK_HIGH_UIPP
    return MASK_LOW_UIPP * divisor / MASK_LOW_DIVISOR


def uipp(steps):
    return round(steps * GRID_UIPP, 6)


def grid_steps(value):
    return int(round(value / GRID_UIPP))


def ladder(first=LADDER_FIRST_UIPP, ratio=LADDER_RATIO, top=LADDER_TOP_UIPP):
    """Rungs of the coarse climb, in grid steps, rising."""
    rungs, value = [], first
    while value <= top * (1 + 1e-9):
        k = grid_steps(value)
        if k >= 1 and (not rungs or k > rungs[-1]):
            rungs.append(k)
        value *= ratio
    if not rungs:
        raise JtolError("the coarse climb has no rung on the grid")
    return rungs


def search(passes, rungs):
    """Largest amplitude in grid steps that passes, and whether the top rung passed (capped).
    The climb stops at the first rung that fails; the grid between it and the last rung that
    passed is then bisected, which takes no amplitude above a failure within one rung to pass."""
    low = 0
    for high in rungs:
        if passes(high):
            low = high
            continue
        while high - low > 1:
            middle = (low + high) // 2
            if passes(middle):
                low = middle
            else:
                high = middle
        return low, False
    return low, True


def lookahead_ui(p):
    """How far the model's input runs ahead of its samplers: 2.5 ring periods and the step
    response. A larger negative excursion of the tone would drop edges."""
    return 5.0 + len(p["step_v"]) * p["step_dt"] * RATE


def check_reach(p, top_uipp):
    if top_uipp / 2 + LOOKAHEAD_MARGIN_UI > lookahead_ui(p):
        raise JtolError(f"{top_uipp:g} UIpp reaches past the model's look-ahead of "
                        f"{lookahead_ui(p):.1f} UI")


def point_run(steps, divisor, poly, clocks=None):
    """Name, plusargs and bus of one point. PRBS from power-on, the checker cleared at the first
    tracking word, read locked at LOCKED_UI, errors and lock read at END_READ_UI after it. clocks
    places CK45 and CK225 (UI after their data clocks) instead of the block figures' own."""
    on = run.BIT_PRBS_ON | (run.BIT_PRBS31 if poly == 31 else 0)
    bus = [run.bus_write(0, run.REG_PRBS, on),
           run.bus_write(CLEAR_UI, run.REG_PRBS, on | run.BIT_PRBS_CLEAR, relative=True),
           run.bus_read(LOCKED_UI, run.REG_STATUS, relative=True),
           run.bus_read(END_READ_UI, run.REG_PRBS_ERRORS, relative=True),
           run.bus_read(END_READ_UI + 10, run.REG_STATUS, relative=True)]
    plus = {"rate": RATE, "seed": SEED, "poly": poly, "rj": run.RJ_UI, "sj": uipp(steps) / 2,
            "sj_hz": RATE / divisor, "relative": 1, "sj_delay": 0, "max_ui": HORIZON_UI,
            "stop_track_ui": STOP_UI}
    if clocks is not None:
        plus["x45"] = plus["x225"] = clocks
    return f"sj_r{divisor}_{uipp(steps):g}_prbs{poly}", plus, bus


def judge(log, amplitude_uipp, rate=RATE, span_ui=SPAN_UI):
    """A point passes when the run tracks from its first tracking word for span_ui with no
    restart, the tone was applied, the checker reads locked after its clear and at the end, and
    it counted no error. Anything that cannot be decided fails."""
    try:
        t, tracking, state, sj = measure.columns(log, ("t", "tracking", "state", "sj"))
    except measure.MeasureError as err:
        return Point(False, measure.FAILED, str(err))
    tracked = np.flatnonzero(tracking > 0)
    if len(tracked) == 0:
        return Point(False, measure.FAILED, "never tracked")
    first = tracked[0]
    if np.any(tracking[first:] == 0) or np.any(state[first:] <= 1):
        return Point(False, measure.FAILED, "restart")
    start_ui = t[first] * rate
    if t[-1] * rate - start_ui < span_ui:
        return Point(False, measure.FAILED, f"ended {t[-1] * rate - start_ui:.0f} UI after tracking")
    seen = float(np.ptp(sj[first:]))
    if not SJ_SEEN_MIN * amplitude_uipp <= seen <= amplitude_uipp * (1 + 1e-6) + 1e-9:
        return Point(False, measure.FAILED, f"tone seen at {seen:.3f} UIpp, not {amplitude_uipp:g}")
    reads = log.get("reads", [])
    status = [(ui, data) for ui, addr, data in reads if addr == run.REG_STATUS]
    errors = [(ui, data) for ui, addr, data in reads if addr == run.REG_PRBS_ERRORS]
    if len(status) != 2 or len(errors) != 1 or not status[0][0] < errors[0][0] < status[1][0]:
        return Point(False, measure.FAILED, "checker reads missing or out of order")
    if errors[0][0] < start_ui + span_ui - 16:
        return Point(False, measure.FAILED, "errors read before the end of the span")
    if not all(data & run.BIT_STATUS_PRBS_LOCKED for _, data in status):
        return Point(False, measure.FAILED, "checker not locked")
    count = errors[0][1]
    return Point(count == 0, count, "" if count == 0 else f"{count} error{'s' if count > 1 else ''}")


def worker_runner(work, name, p, binary):
    """A runner of its own for one thread, in its own folder (Runner counts its runs unlocked)."""
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    text = os.path.join(folder, "params.txt")
    params.write_model_text(p, text)
    return run.Runner(folder, binary, text, p)


def one_point(runner, steps, divisor, poly, clocks=None):
    name, plus, bus = point_run(steps, divisor, poly, clocks)
    return judge(runner.run(name, plus, bus), uipp(steps))


def scan_tone(runner, divisor, rungs, clocks=None):
    """Tolerance at rate/divisor over PRBS7 then PRBS31 at each amplitude, with every run."""
    runs = []

    def passes(steps):
        for poly in POLYS:
            point = one_point(runner, steps, divisor, poly, clocks)
            runs.append({"uipp": uipp(steps), "poly": poly, "passed": point.passed,
                         "errors": point.errors, "reason": point.reason})
            if not point.passed:
                return False
        return True

    steps, capped = search(passes, rungs)
    failed = [r for r in runs if not r["passed"] and r["uipp"] > uipp(steps)]
    first_fail = min(failed, key=lambda r: r["uipp"]) if failed else None
    return {"divisor": divisor, "uipp": uipp(steps), "capped": capped, "mask_uipp": mask_uipp(divisor),
            "first_fail": first_fail, "runs": runs}


def scan(p, work, binary, divisors=DIVISORS, jobs=1, clocks=None):
    rungs = ladder()
    check_reach(p, uipp(rungs[-1]))
    runners = {d: worker_runner(work, f"r{d}", p, binary) for d in divisors}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(scan_tone, runners[d], d, rungs, clocks) for d in divisors]
        return [f.result() for f in futures]


def mask_points(p, work, binary):
    """The mask's amplitude at rate/2000 and rate/20, PRBS7 and PRBS31: (figures, failures)."""
    steps = grid_steps(MASK_HIGH_UIPP)
    check_reach(p, uipp(steps))
    runner = worker_runner(work, "mask", p, binary)
    figures, failures = {}, 0
    for divisor, poly in MASK_POINTS:
        point = one_point(runner, steps, divisor, poly)
        figures[f"jtol_mask_r{divisor}_prbs{poly}_errors"] = point.errors
        failures += not point.passed
        if point.reason:
            print(f"# rate/{divisor}, PRBS{poly}, {uipp(steps):g} UIpp: {point.reason}")
    figures["jtol_mask_failures"] = failures
    return figures


# the report of the three corners

def read_scan(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as err:
        raise JtolError(f"{path}: {err.strerror}") from err
    except json.JSONDecodeError as err:
        raise JtolError(f"{path}: not JSON ({err})") from err
    try:
        corner, tones = str(data["corner"]), data["tones"]
        float(data["x45_ui"])
        if data["rate"] != RATE or not tones:
            raise JtolError(f"{path}: not a scan at {RATE:g} b/s with tones")
        for tone in tones:
            int(tone["divisor"]), float(tone["uipp"]), bool(tone["capped"])
    except (KeyError, TypeError, ValueError) as err:
        raise JtolError(f"{path}: missing or malformed entry {err}") from err
    return corner, data


def cell(tone):
    text = f"{tone['uipp']:.2f}"
    if tone["capped"]:
        text = f"≥ {text}"
    if tone["uipp"] < mask_uipp(tone["divisor"]):
        text += " (below the mask)"
    return text


def failure_cell(tone):
    fail = tone.get("first_fail")
    if fail is None:
        return "none up to the top rung"
    return f"{fail['uipp']:.2f}, PRBS{fail['poly']} ({fail['reason']})"


def write_table(scans, label, path):
    corners = list(scans)
    divisors = [t["divisor"] for t in scans[corners[0]]["tones"]]
    for corner in corners[1:]:
        if [t["divisor"] for t in scans[corner]["tones"]] != divisors:
            raise JtolError(f"the {corner} scan has other tones than the {corners[0]} scan")
    clocks = {scans[c]["x45_ui"] for c in corners}
    if len(clocks) != 1:
        raise JtolError("the scans place CK45 and CK225 differently")
    rungs = ", ".join(f"{uipp(k):g}" for k in ladder())
    lines = [
        "# Jitter tolerance of the model", "",
        f"Generated by `make jtol` (model/jtol.py --report) from {label}; do not edit by hand.", "",
        f"Each point is a cold start of the model with the real logic at {RATE / 1e9:g} Gb/s, on the "
        "block figures that the jtol bench measured at the corner (extracted ring core). A sinusoidal "
        "phase tone starts at the first tracking word on top of "
        f"{run.RJ_UI:g} UI rms random jitter, and a point passes when the run keeps tracking for "
        f"{SPAN_UI // 1000}k UI from that word with no restart and no PRBS error, with PRBS7 and "
        f"then PRBS31 (seed {SEED}). CK45 and CK225 sit {clocks.pop():g} UI after their data clocks. The checker runs from power-on and is cleared by a bus write at "
        "the first tracking word, which reaches it within 10 words, so errors count from there to "
        f"the read {SPAN_UI // 1000}k UI after that word. The checker must also read locked "
        f"{LOCKED_UI} UI after that word and at the end.", "",
        f"The amplitude climbs the rungs {rungs} UIpp to the first failure, and the "
        f"{GRID_UIPP:g} UIpp grid between the last passing rung and that failure is then bisected. "
        "The search takes no amplitude above a failure within one rung to pass, and looks for none "
        "above the first failing rung. A figure marked ≥ passed at the top rung.", "",
        "| Tone | MHz | Mask (UIpp) | " + " | ".join(f"{c} (UIpp)" for c in corners) + " |",
        "|---|---|---|" + "---|" * len(corners),
    ]
    for k, divisor in enumerate(divisors):
        cells = [cell(scans[c]["tones"][k]) for c in corners]
        lines.append(f"| rate/{divisor} | {RATE / divisor / 1e6:.4g} | {mask_uipp(divisor):.2f} | "
                     + " | ".join(cells) + " |")
    lines += ["", "The first amplitude that failed at each tone, with its pattern and cause:", "",
              "| Tone | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for k, divisor in enumerate(divisors):
        lines.append(f"| rate/{divisor} | " + " | ".join(failure_cell(scans[c]["tones"][k]) for c in corners)
                     + " |")
    below = {c: [t["divisor"] for t in scans[c]["tones"] if t["uipp"] < mask_uipp(t["divisor"])]
             for c in corners}
    summary = "; ".join(f"{c}: " + (", ".join(f"rate/{d}" for d in below[c]) if below[c] else "none")
                        for c in corners)
    lines += ["", f"Tones below the mask: {summary}.", "", "![Jitter tolerance](jtol.png)", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def write_plot(scans, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.5))
    left, right = RATE / 50000 / 1e6, RATE / 10 / 1e6
    knee_low, knee_high = RATE / MASK_LOW_DIVISOR / 1e6, RATE / MASK_HIGH_DIVISOR / 1e6
    ax.plot([left, knee_low, knee_high, right],
            [MASK_LOW_UIPP, MASK_LOW_UIPP, MASK_HIGH_UIPP, MASK_HIGH_UIPP],
            color="k", lw=1.5, label="mask")
    for (corner, data), marker in zip(scans.items(), ("o", "s", "D")):
        f = np.array([RATE / t["divisor"] / 1e6 for t in data["tones"]])
        a = np.array([t["uipp"] for t in data["tones"]])
        capped = np.array([t["capped"] for t in data["tones"]])
        line = ax.plot(f, a, marker=marker, ms=4, lw=1, label=corner)[0]
        if capped.any():
            ax.plot(f[capped], a[capped], "^", ms=8, color=line.get_color())
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlim(left, right)
    top = max(t["uipp"] for data in scans.values() for t in data["tones"])
    ticks = [v for v in (0.2, 0.3, 0.5, 1, 2, 3, 5, 10, 20) if v <= 1.5 * max(top, MASK_LOW_UIPP)]
    ax.set_yticks(ticks, [f"{v:g}" for v in ticks])
    ax.minorticks_off()
    ax.set_ylim(0.2, 1.5 * max(top, MASK_LOW_UIPP))
    ax.set_xlabel("tone frequency (MHz) at 1.25 Gb/s")
    ax.set_ylabel("tolerated amplitude (UIpp)")
    ax.set_title("jitter tolerance, model, 0.05 UI rms RJ, PRBS7 and PRBS31")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


# entry

def scan_figures(tones):
    figures = {f"jtol_uipp_r{t['divisor']}": t["uipp"] for t in tones}
    figures["jtol_below_mask"] = sum(t["uipp"] < mask_uipp(t["divisor"]) for t in tones)
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    mode = ap.add_mutually_exclusive_group(required=True)
    mode.add_argument("--mask", action="store_true", help="the mask's four points (model bench)")
    mode.add_argument("--scan", metavar="JSON", help="scan every tone and write the result")
    mode.add_argument("--report", nargs="+", metavar="JSON", help="scans to tabulate and plot")
    ap.add_argument("--params")
    ap.add_argument("--work", help="folder of the model runs")
    ap.add_argument("--binary", default=run.BINARY, help="the model built by `make model-build`")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--divisors", type=int, nargs="+", default=list(DIVISORS),
                    help="tones of the scan, as rate/N")
    ap.add_argument("--clocks", type=float, help="CK45 and CK225 in UI (scan), instead of the block figures'")
    ap.add_argument("--table")
    ap.add_argument("--plot")
    ap.add_argument("--label", default="the scans named on its command line")
    args = ap.parse_args(argv)
    try:
        if args.report:
            if not args.table or not args.plot:
                ap.error("--report needs --table and --plot")
            scans = {}
            for path in args.report:
                corner, data = read_scan(path)
                if corner in scans:
                    raise JtolError(f"two scans at {corner}")
                scans[corner] = data
            write_table(scans, args.label, args.table)
            write_plot(scans, args.plot)
            return 0
        if not args.params or not args.work:
            ap.error("--mask and --scan need --params and --work")
        p = params.load(args.params)
        binary = run.built_binary(args.binary)
        os.makedirs(args.work, exist_ok=True)
        if args.mask:
            figures = mask_points(p, args.work, binary)
        else:
            tones = scan(p, args.work, binary, args.divisors, args.jobs, args.clocks)
            clocks = args.clocks if args.clocks is not None else p["x45_ui"]
            with open(args.scan, "w") as handle:
                json.dump({"corner": p["corner"], "rate": RATE, "span_ui": SPAN_UI, "seed": SEED,
                           "x45_ui": clocks, "tones": tones}, handle, indent=1)
            for tone in tones:
                print(f"# rate/{tone['divisor']}: {tone['uipp']:g} UIpp{' (top rung)' if tone['capped'] else ''}, "
                      f"first failure {failure_cell(tone)}")
            figures = scan_figures(tones)
    except (JtolError, params.ParamsError, run.ModelError, measure.MeasureError) as err:
        print(f"jtol: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
