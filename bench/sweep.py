#!/usr/bin/env python3
"""The model's rate sweep from cold start on the blocks measured at the corner (architecture,
section 5; review S4, S6, S7).

  python3 bench/sweep.py [--corner tt] [--params P.json]

failed_rates: rates of 0.5 to 1.25 Gb/s, 0.05 Gb/s apart, where a cold start did not lock
  error-free (tracking, no restart after lock, at rate/2, frequency error within the freq_error
  row, PRBS7 clean over prbs_bits)
overrange_flag: 1 when 1.15 x the ring's reach ends with the sticky over_range read set and no lock
underrange_flag: 1 when 0.4 x the ring's floor ends with the sticky under_range read set, and
  0.85 x and 0.55 x the floor end as the model's case table expects (no hang)
near_reach_failures: of 1.003 x and 1.01 x the reach, the cases whose four starts did not all set
  over_range within 700k UI without tracking (review V3)
worst_freq_err_ppm, worst_lock_ui, prbs_bits, unexpected_cases, runs: supporting figures
"""
import argparse
import math
import os
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wk  # noqa: E402
import blocks  # noqa: E402

FIGURES = ("failed_rates", "overrange_flag", "underrange_flag", "lower_failed_rates", "near_reach_failures",
           "worst_freq_err_ppm",
           "worst_lock_ui", "prbs_bits", "unexpected_cases", "runs")
JOBS = max(1, len(os.sched_getaffinity(0)))


def read_figures(text):
    """The sweep's figures, each printed exactly once with a finite value."""
    found = {}
    for line in text.splitlines():
        if line.startswith("#") or "=" not in line:
            continue
        name, _, value = (part.strip() for part in line.partition("="))
        if name in found:
            raise wk.BenchError(f"the sweep printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise wk.BenchError(f"the sweep printed an unreadable line: {line.strip()}") from None
    for name in FIGURES:
        if name not in found:
            raise wk.BenchError(f"the sweep printed no {name}")
        if not math.isfinite(found[name]):
            raise wk.BenchError(f"the sweep printed {name} = {found[name]}")
    if found["runs"] < 1:
        raise wk.BenchError("the sweep ran no model run")
    return found


def cpu_minutes():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def sweep(ctx, params_path, log):
    script = os.path.join(wk.ROOT, "model", "rate_sweep.py")
    if not os.path.exists(script):
        raise wk.BenchError(f"{script} is missing")
    cmd = [sys.executable, script, "--params", params_path, "--work", os.path.join(ctx.dir, "model"),
           "--jobs", str(JOBS)]
    result = subprocess.run(cmd, cwd=wk.ROOT, capture_output=True, text=True)
    with open(os.path.join(ctx.dir, "rate_sweep.log"), "w") as out:
        out.write(" ".join(cmd) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise wk.BenchError(f"the model sweep failed (exit {result.returncode}): {result.stderr.strip()[-300:]}")
    return result.stdout, read_figures(result.stdout)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--params", help="block figures already measured (runs by hand only)")
    a = ap.parse_args()
    log = lambda s: print(s, file=sys.stderr, flush=True)
    try:
        ctx = wk.Context(a.corner, os.path.join(wk.ROOT, "build", "sim", "sweep", a.corner))
        if a.params and ctx.signoff:
            raise wk.BenchError("a sign-off run measures its own blocks (--params is for runs by hand)")
        params_path = a.params
        if not params_path:
            log("# stage: blocks")
            params, _ = blocks.measure(ctx, log)
            params_path = os.path.join(ctx.dir, "params.json")
            blocks.write(params, params_path)
        spent = cpu_minutes()
        log(f"# stage: model sweep ({spent:.1f} CPU-minutes so far)")
        text, figures = sweep(ctx, params_path, log)
        for line in text.splitlines():
            if line.startswith("#"):
                print(line)
        for name in FIGURES:
            print(f"{name} = {figures[name]:g}")
        log(f"# CPU: {spent:.1f} minutes on the blocks, {cpu_minutes() - spent:.1f} on the model")
    except (wk.BenchError, ValueError, OSError) as e:
        wk.fail(str(e))


if __name__ == "__main__":
    main()
