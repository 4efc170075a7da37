#!/usr/bin/env python3
"""The model from cold start across the rates, above the ring's reach and below its floor
(architecture, section 5; review S4, S6, S7). Figures as `name = number`.

  python3 model/rate_sweep.py --params P.json [--work DIR] [--jobs 2]
  python3 model/rate_sweep.py --long --params tt.json ss.json ff.json --table T.md --plot P.png

failed_rates: rates of 0.5 to 1.25 Gb/s where a cold start did not lock error-free
overrange_flag, underrange_flag: 1 when every case counted in the figure ended as CASES expects
near_reach_failures: cases at 1.003 and 1.01 x the reach without over_range within 700k UI in
  every one of four starts
"""
import argparse
import concurrent.futures
import os
import sys
import tomllib
import zlib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import params  # noqa: E402
import run  # noqa: E402

ROOT = run.ROOT
LIMITS = os.path.join(ROOT, "signoff", "wavkeel.limits.toml")
JOBS = max(1, len(os.sched_getaffinity(0)))
ST_UNDER = 5
BIT_OVER, BIT_UNDER = 0x1, 0x2
HARMONIC = 0.10
PRBS_CLEAR_UI = 5000
PRBS_BITS = 65536
RANGE_HORIZON_UI = 1.5e6
# a sparse input's horizon is capped in time, which leaves every rate above 60 Mb/s at 1.5e6 UI
RANGE_HORIZON_S = 25e-3
FLAGS_READ_BEFORE_UI = 4096
WRAP_CODES = 8
# cold starts of a lock case and of a range case, and their patterns
STARTS = {"sweep": (4, 1, (7,)), "long": (6, 2, (7, 31))}

RATES_GBPS = [round(0.5 + 0.05 * k, 2) for k in range(16)]
OVERLAP = 1.1
LONG_RATES_GBPS = [round(0.2 + 0.025 * k, 3) for k in range(45)]

# Every case of the sweep and how it must end. A rate is a multiple of a base: Gb/s, the
# ring's reach (2 f at code 127), its floor (2 f at code 0) or the lower band's floor (f at
# code 0). A lock must end in its band; the figure column names the figure the case counts in.
# name, multiple, base, expected end, band of a lock, figure
CASES = (
    [(f"{r:.2f}G", r, "Gb/s", "lock", "upper", "failed_rates") for r in RATES_GBPS] + [
        ("1.15 x reach", 1.15, "reach", "over_range", None, "overrange_flag"),
        ("1.003 x reach", 1.003, "reach", "over_range", None, "near_reach_failures"),
        ("1.01 x reach", 1.01, "reach", "over_range", None, "near_reach_failures"),
        ("0.85 x floor", 0.85, "floor", "lock", "lower", "lower_failed_rates"),
        ("0.55 x floor", 0.55, "floor", "lock", "lower", "lower_failed_rates"),
        ("0.30G", 0.30, "Gb/s", "lock", "lower", "lower_failed_rates"),
        ("0.25G", 0.25, "Gb/s", "lock", "lower", "lower_failed_rates"),
        ("0.20G", 0.20, "Gb/s", "lock", "lower", "lower_failed_rates"),
        ("0.40 x floor", 0.40, "floor", "under_range", None, "underrange_flag"),
        ("0.40 x lower floor", 0.40, "lower floor", "under_range", None, "underrange_flag"),
        ("0.040G", 0.04, "Gb/s", "under_range", None, "underrange_flag"),
        ("0.005G", 0.005, "Gb/s", "under_range", None, "underrange_flag"),
    ])
FIGURES = ("failed_rates", "overrange_flag", "underrange_flag", "lower_failed_rates", "near_reach_failures")
COUNTED = ("failed_rates", "lower_failed_rates", "near_reach_failures")
# just above the reach the search must flag within the re-acquisition time, in four starts (review V3)
NEAR_REACH_STARTS = 4
NEAR_REACH_HORIZON_UI = 700e3


class SweepError(Exception):
    pass


def freq_limit_ppm(path=LIMITS):
    """The freq_error row's limit, read from the locked limits."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise SweepError(f"{path}: {err}") from err
    for row in rows:
        if row.get("name") == "freq_error" and isinstance(row.get("max"), (int, float)):
            return float(row["max"])
    raise SweepError(f"{path}: no freq_error row with a max")


def bases(p):
    return {"Gb/s": 1e9, "reach": 2 * p["f_code"][-1], "floor": 2 * p["f_code"][0],
            "lower floor": p["f_code"][0]}


def case_rate(p, multiple, base):
    try:
        return multiple * bases(p)[base]
    except KeyError:
        raise SweepError(f"no base {base!r} for a rate") from None


def long_cases(p):
    """Every 25 Mb/s from 0.2 to 1.3 Gb/s, each expected to end as the bands say."""
    lower, floor, reach = p["f_code"][0], 2 * p["f_code"][0], 2 * p["f_code"][-1]
    cases = []
    for r in LONG_RATES_GBPS:
        name, rate = f"{r:.3f}G", r * 1e9
        figure = "failed_rates" if 0.5 <= r <= 1.25 else "band_edge_failures"
        if rate < lower:
            cases.append((name, r, "Gb/s", "under_range", None, "underrange_flag"))
        elif rate > reach:
            cases.append((name, r, "Gb/s", "over_range", None, "overrange_flag"))
        elif rate < floor:
            cases.append((name, r, "Gb/s", "lock", "lower", figure))
        elif rate < OVERLAP * floor:
            # just above the upper floor the range test may see no fc_up, and either band holds the rate
            cases.append((name, r, "Gb/s", "lock", "either", figure))
        else:
            cases.append((name, r, "Gb/s", "lock", "upper", figure))
    return cases


def starts(name, count, polys):
    """Seed, start phase and pattern of each cold start, fixed by the case's name."""
    key = zlib.crc32(name.encode())
    return [(key % 100000 + 7 * j, round((key % 1009 / 1009 + j / count) % 1.0, 6),
             polys[j % len(polys)]) for j in range(count)]


# ---- the runs ----

def prbs_bus(poly):
    on = run.BIT_PRBS_ON | (run.BIT_PRBS31 if poly == 31 else 0)
    read_at = PRBS_CLEAR_UI + PRBS_BITS
    return [run.bus_write(0, run.REG_PRBS, on),
            run.bus_write(PRBS_CLEAR_UI, run.REG_PRBS, on | run.BIT_PRBS_CLEAR, relative=True),
            run.bus_read(read_at, run.REG_PRBS_ERRORS, relative=True),
            run.bus_read(read_at + 10, run.REG_STATUS, relative=True)]


def lock_jobs(rate, seed, phase, poly):
    """A run held at frequency lock for the FLL's error, and one to tracking and the PRBS check."""
    common = {"rate": rate, "seed": seed, "poly": poly, "phase": phase, "rj": run.RJ_UI,
              "max_ui": run.HORIZON_UI}
    hold = dict(common, stop_lock_ui=run.LOCK_WINDOW_UI + 2048)
    track = dict(common, stop_track_ui=PRBS_CLEAR_UI + PRBS_BITS + 200)
    return [("hold", hold, [run.bus_write(0, run.REG_CONTROL, run.BIT_HOLD_FLL)]),
            ("track", track, prbs_bus(poly))]


def range_horizon_ui(rate):
    return min(RANGE_HORIZON_UI, RANGE_HORIZON_S * rate)


def range_job(rate, seed, phase, poly, horizon=None):
    horizon = horizon or range_horizon_ui(rate)
    read = horizon - FLAGS_READ_BEFORE_UI
    plus = {"rate": rate, "seed": seed, "poly": poly, "phase": phase, "rj": run.RJ_UI,
            "max_ui": horizon}
    return [("range", plus, [run.bus_read(read, run.REG_FLAGS),
                             run.bus_read(read + 10, run.REG_STATUS)])]


# ---- decisions on the logs ----

def need(log, names):
    for name in names:
        if name not in log:
            raise SweepError(f"run log without {name}")
        if name != "reads" and (len(log[name]) == 0 or not np.all(np.isfinite(log[name]))):
            raise SweepError(f"run log with an empty or unreadable {name} column")


COLUMNS = ("t", "period", "state", "fcode", "freq_lock", "tracking", "reads")


def last_read(log, addr):
    values = [data for _, a, data in log["reads"] if a == addr]
    return values[-1] if values else None


def ended_band(log):
    """The band the run ended in; a model with no lower band reports none and is upper."""
    band = log.get("band")
    if band is None:
        return "upper"
    if isinstance(band, str):
        return band
    return "lower" if int(np.asarray(band)[-1]) else "upper"


def clock_ratio(log, rate):
    """Final samplers' clock over rate/2."""
    return 2 * measure.final_frequency(log, rate) / rate


def where(log):
    return f"state {int(log['state'][-1])} at code {int(log['fcode'][-1])}"


def ending(log, rate):
    """How a range run ended: (outcome, detail)."""
    need(log, COLUMNS)
    flags = last_read(log, run.REG_FLAGS)
    if flags is None:
        raise SweepError("range run without its FLAGS read (ended early?)")
    over, under = bool(flags & BIT_OVER), bool(flags & BIT_UNDER)
    if log["tracking"][-1] > 0 or log["freq_lock"][-1] > 0:
        ratio = clock_ratio(log, rate)
        kind = "tracking" if log["tracking"][-1] > 0 else "frequency lock"
        if abs(ratio - 1) > HARMONIC:
            return "harmonic lock", f"{kind} at {ratio:.3f} x rate/2, {where(log)}"
        return "lock", f"{kind} in the {ended_band(log)} band, {where(log)}"
    if over and under:
        return "both flags", where(log)
    if under:
        hold = "hold" if int(log["state"][-1]) == ST_UNDER else "flag set, searching again"
        return "under_range", f"{hold}, {where(log)}"
    if over:
        wrapped = wraps(log)
        if wrapped:
            return "wrap", f"over_range set, fcode wrapped {wrapped} times"
        tracked = " after tracking" if np.any(log["tracking"] > 0) else ""
        return "over_range", f"flag set{tracked}, {where(log)}"
    return "hang", f"no flag, {where(log)}"


def wraps(log):
    """Falls of fcode by more than WRAP_CODES with no restart between the two log lines."""
    code, state = log["fcode"], log["state"]
    fall = np.flatnonzero(np.diff(code) < -WRAP_CODES)
    return int(sum(state[k] > 0 and state[k + 1] > 0 for k in fall))


def judge_range(log, rate, expect):
    outcome, detail = ending(log, rate)
    ok = outcome == expect
    if expect == "over_range" and np.any(log["tracking"] > 0):
        ok, detail = False, detail + ", tracked at some point"
    return {"ok": ok, "outcome": outcome, "detail": detail}


def judge_lock(hold, track, rate, band, limit_ppm):
    """One cold start: tracking, no restart after lock, at rate/2 in its band, the FLL's error
    within the limit and the PRBS check clean."""
    need(hold, COLUMNS)
    need(track, COLUMNS)
    reasons = []
    error = measure.freq_error_ppm(hold, rate, run.LOCK_WINDOW_UI)
    if error >= measure.FAILED:
        reasons.append(f"no frequency lock held for {run.LOCK_WINDOW_UI} UI ({where(hold)})")
    elif error > limit_ppm:
        reasons.append(f"frequency error {error:.0f} ppm")
    lock = measure.lock_ui(track, rate)
    bits = 0
    if lock >= measure.FAILED:
        reasons.append(f"never tracked ({where(track)})")
    else:
        first_lock = np.flatnonzero(track["freq_lock"] > 0)[0]
        if np.any(track["state"][first_lock:] <= 1):
            reasons.append("restart after lock")
        if track["tracking"][-1] == 0:
            reasons.append(f"not tracking at the end ({where(track)})")
        for name, log in (("hold", hold), ("track", track)):
            ratio = clock_ratio(log, rate)
            if abs(ratio - 1) > HARMONIC:
                reasons.append(f"harmonic lock ({name} run at {ratio:.3f} x rate/2)")
        if band != "either" and ended_band(track) != band:
            reasons.append(f"ended in the {ended_band(track)} band")
        errors = last_read(track, run.REG_PRBS_ERRORS)
        status = last_read(track, run.REG_STATUS)
        if errors is None or status is None:
            reasons.append("PRBS not read (tracking came too late)")
        elif not status & run.BIT_STATUS_PRBS_LOCKED:
            reasons.append("PRBS checker not locked")
        else:
            bits = PRBS_BITS
            if errors:
                reasons.append(f"{errors} PRBS errors")
    return {"ok": not reasons, "freq_err_ppm": error, "lock_ui": lock, "bits": bits,
            "reasons": reasons}


def judge_case(case, rate, logs, limit_ppm):
    """logs: one dict of runs a start ({"hold", "track"} or {"range"})."""
    name, _, _, expect, band, figure = case
    if not logs:
        raise SweepError(f"{name}: no runs")
    results = []
    for start in logs:
        kinds = ("hold", "track") if expect == "lock" else ("range",)
        if any(start.get(kind) is None for kind in kinds):
            raise SweepError(f"{name}: a run's result is missing")
        if expect == "lock":
            results.append(judge_lock(start["hold"], start["track"], rate, band, limit_ppm))
        else:
            results.append(judge_range(start["range"], rate, expect))
    return {"name": name, "rate": rate, "expect": expect, "band": band, "figure": figure,
            "ok": all(r["ok"] for r in results), "starts": results}


def worst_of(values):
    return measure.worst(values) if values else float("nan")


def summarise(cases):
    """The three figures and the supporting ones; a figure with no case fails."""
    figures = {}
    for figure in FIGURES:
        members = [c for c in cases if c["figure"] == figure]
        if not members:
            raise SweepError(f"no case counts in {figure}")
        if figure in COUNTED:
            figures[figure] = sum(not c["ok"] for c in members)
        else:
            figures[figure] = int(all(c["ok"] for c in members))
    locks = [s for c in cases if c["expect"] == "lock" for s in c["starts"]]
    figures["worst_freq_err_ppm"] = worst_of([s["freq_err_ppm"] for s in locks])
    figures["worst_lock_ui"] = worst_of([s["lock_ui"] for s in locks])
    figures["prbs_bits"] = min((s["bits"] for s in locks), default=0)
    figures["unexpected_cases"] = sum(not c["ok"] for c in cases)
    return figures


def describe(case):
    rate = f"{case['rate'] / 1e9:.4f} Gb/s"
    if case["expect"] == "lock":
        bad = [f"start {j}: {'; '.join(s['reasons'])}" for j, s in enumerate(case["starts"]) if not s["ok"]]
        good = [s for s in case["starts"] if s["ok"]]
        head = f"# {case['name']} ({rate}): {len(good)} of {len(case['starts'])} starts locked"
        if good:
            head += (f", worst {max(s['freq_err_ppm'] for s in good):.0f} ppm, "
                     f"{max(s['lock_ui'] for s in good):.0f} UI to tracking")
        return [head] + [f"#   {b}" for b in bad]
    ends = "; ".join(f"{s['outcome']} ({s['detail']})" for s in case["starts"])
    verdict = "as expected" if case["ok"] else f"FAIL, expected {case['expect']}"
    return [f"# {case['name']} ({rate}): {ends}: {verdict}"]


# ---- one corner ----

class Sweep:
    def __init__(self, p, work, jobs=JOBS, binary=run.BINARY):
        self.p, self.work, self.jobs = p, os.path.abspath(work), jobs
        os.makedirs(self.work, exist_ok=True)
        self.text = os.path.join(self.work, "params.txt")
        params.write_model_text(p, self.text)
        self.binary = run.built_binary(binary)
        self.runs = 0

    def one(self, folder, label, plus, bus):
        # each run has its own folder and loop table, so parallel runs share no file
        os.makedirs(folder, exist_ok=True)
        runner = run.Runner(folder, self.binary, self.text, self.p)
        return runner.run(label, plus, bus)

    def cases(self, table, lock_starts, range_starts, polys):
        jobs = []
        for index, case in enumerate(table):
            name, multiple, base, expect, _, _ = case
            rate = case_rate(self.p, multiple, base)
            near = case[5] == "near_reach_failures"
            count = lock_starts if expect == "lock" else NEAR_REACH_STARTS if near else range_starts
            for j, (seed, phase, poly) in enumerate(starts(name, count, polys if not near else (7, 31))):
                runs = lock_jobs(rate, seed, phase, poly) if expect == "lock" else \
                    range_job(rate, seed, phase, poly, NEAR_REACH_HORIZON_UI if near else None)
                for kind, plus, bus in runs:
                    folder = os.path.join(self.work, f"case{index:02d}_start{j}_{kind}")
                    jobs.append((index, j, kind, folder, plus, bus))
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [(job, pool.submit(self.one, job[3], job[2], job[4], job[5])) for job in jobs]
            logs = {}
            for (index, j, kind, _, _, _), future in futures:
                logs.setdefault(index, {}).setdefault(j, {})[kind] = future.result()
        self.runs += len(jobs)
        limit = freq_limit_ppm()
        judged = []
        for index, case in enumerate(table):
            rate = case_rate(self.p, case[1], case[2])
            starts_logs = [logs.get(index, {}).get(j, {}) for j in sorted(logs.get(index, {}))]
            judged.append(judge_case(case, rate, starts_logs, limit))
        return judged


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


# ---- the long sweep's table and plot ----

def write_table(path, corners, command):
    lines = [f"# Rate sweep of the model",
             "",
             f"Generated by `{command}` (model/rate_sweep.py --long); do not edit by hand.",
             "",
             "Each rate is started cold on the model with the real logic, on the block figures "
             f"measured at the corner. A start is a run held at frequency lock ({run.LOCK_WINDOW_UI} UI "
             f"of frequency error) and a run to tracking with a PRBS check of {PRBS_BITS} bits; "
             "a lock is expected in the lower band from the ring's code-0 frequency to twice it, "
             "in either band up to 10 % above that, and in the upper band above; rates below the "
             "lower band's floor or above the upper band's reach run for "
             f"{RANGE_HORIZON_UI:.2g} UI (at most {RANGE_HORIZON_S * 1e3:.0f} ms) and must end "
             "with their range flag. Failures stay in "
             "the table.", ""]
    for corner, p, cases in corners:
        floor, reach = 2 * p["f_code"][0] / 1e9, 2 * p["f_code"][-1] / 1e9
        failed = [c for c in cases if not c["ok"]]
        lines += [f"## {corner}", "",
                  f"Lower band from {floor / 2:.4f} Gb/s, upper band from {floor:.4f} to {reach:.4f} Gb/s. "
                  f"{len(cases) - len(failed)} of {len(cases)} rates ended as expected.", "",
                  "| Rate (Gb/s) | Expected | Starts ok | Worst error (ppm) | Worst lock (kUI) | Outcome |",
                  "|---|---|---|---|---|---|"]
        for c in cases:
            ok = sum(s["ok"] for s in c["starts"])
            if c["expect"] == "lock":
                errs = [s["freq_err_ppm"] for s in c["starts"] if s["freq_err_ppm"] < measure.FAILED]
                locks = [s["lock_ui"] for s in c["starts"] if s["lock_ui"] < measure.FAILED]
                err = f"{max(errs):.0f}" if errs else "none"
                lock = f"{max(locks) / 1e3:.0f}" if locks else "none"
                out = "locked" if c["ok"] else "; ".join(
                    f"start {j}: {', '.join(s['reasons'])}" for j, s in enumerate(c["starts"]) if not s["ok"])
            else:
                err = lock = ""
                ends = [f"{s['outcome']} ({s['detail']})" for s in c["starts"]]
                out = "; ".join(e if ends.count(e) == 1 else f"{e} x{ends.count(e)}"
                                for e in dict.fromkeys(ends))
            mark = "" if c["ok"] else "**FAIL** "
            expect = f"{c['expect']} ({c['band']})" if c.get("band") else c["expect"]
            lines.append(f"| {c['rate'] / 1e9:.3f} | {expect} | {ok}/{len(c['starts'])} | "
                         f"{err} | {lock} | {mark}{out} |")
        lines.append("")
    with open(path, "w") as out:
        out.write("\n".join(lines))


def plot(path, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True)
    for corner, p, cases in corners:
        locks = [c for c in cases if c["expect"] == "lock"]
        rates = [c["rate"] / 1e9 for c in locks]
        errs = [max([s["freq_err_ppm"] for s in c["starts"] if s["freq_err_ppm"] < measure.FAILED], default=np.nan)
                for c in locks]
        times = [max([s["lock_ui"] for s in c["starts"] if s["lock_ui"] < measure.FAILED], default=np.nan) / 1e3
                 for c in locks]
        line, = top.plot(rates, errs, ".-", lw=0.8, label=corner)
        bottom.plot(rates, times, ".-", lw=0.8, color=line.get_color())
        for edge in (2 * p["f_code"][0] / 1e9, 2 * p["f_code"][-1] / 1e9):
            for axis in (top, bottom):
                axis.axvline(edge, color=line.get_color(), lw=0.6, ls=":")
        bad = [c["rate"] / 1e9 for c in cases if not c["ok"]]
        top.plot(bad, [0] * len(bad), "x", color="red", ms=8)
        bottom.plot(bad, [0] * len(bad), "x", color="red", ms=8)
    limit = freq_limit_ppm()
    top.axhline(limit, color="grey", lw=0.8, ls="--")
    top.set_ylabel("worst frequency error (ppm)")
    top.legend(fontsize=8, loc="upper right")
    top.set_title("rate sweep from cold start (dotted: floor and reach, red x: failed rate)", fontsize=10)
    bottom.set_ylabel("worst lock time (kUI)")
    bottom.set_xlabel("rate (Gb/s)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--params", nargs="+", required=True, help="one corner's JSON, or one a corner with --long")
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "rate_sweep"))
    ap.add_argument("--jobs", type=int, default=JOBS)
    ap.add_argument("--binary", default=run.BINARY, help="the model built by `make model-build`")
    ap.add_argument("--long", action="store_true", help="every 25 Mb/s, PRBS7 and PRBS31, more starts")
    ap.add_argument("--table", help="markdown table (--long)")
    ap.add_argument("--plot", help="PNG (--long)")
    ap.add_argument("--command", default="make sweep-long", help="the command named in the table")
    args = ap.parse_args()
    if not args.long and (len(args.params) != 1 or args.table or args.plot):
        ap.error("one --params and no --table or --plot without --long")
    try:
        corners = []
        for path in args.params:
            p = params.load(path)
            sweep = Sweep(p, os.path.join(args.work, p["corner"]), args.jobs, args.binary)
            if args.long:
                cases = sweep.cases(long_cases(p), *STARTS["long"])
            else:
                cases = sweep.cases(CASES, *STARTS["sweep"])
            for case in cases:
                print("\n".join(describe(case)))
            figures = summarise(cases) if not args.long else {
                "failed_rates": sum(not c["ok"] for c in cases if c["figure"] == "failed_rates"),
                "unexpected_cases": sum(not c["ok"] for c in cases)}
            figures["runs"] = sweep.runs
            if args.long:
                print(f"# corner {p['corner']}")
            print_figures(figures)
            corners.append((p["corner"], p, cases))
        if args.table:
            write_table(args.table, corners, args.command)
        if args.plot:
            plot(args.plot, corners)
    except (params.ParamsError, run.ModelError, measure.MeasureError, SweepError) as err:
        print(f"rate sweep: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
