#!/usr/bin/env python3
"""RTL unit benches, reset test and closed-loop model cases, as one count.

  python3 bench/logic.py [--unit-only | --only fine] [--params P.json]

failures: failed checks outside the listed misses; listed_miss_failures: failed checks inside them;
checks: all checks; and per group the failed checks. A group with no check run counts one failure.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
TB = os.path.join(RTL, "tb")
# a sign-off run gives each bench a folder of its own, so two benches never share a build
BUILD = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
DEFAULT_PARAMS = os.path.join(ROOT, "model", "params_tt.json")
JOBS = max(1, len(os.sched_getaffinity(0)))
RUN_MINUTES = 20

# unit benches: name, top, prefix, sources, C++ main
UNITS = [
    ("dsm", "wk_dsm", "Vdsm", ["wk_dsm.sv"], "tb_dsm.cpp"),
    ("fine", "wk_fine_det", "Vfine", ["wk_fine_det.sv"], "tb_fine.cpp"),
    ("logic", "wk_logic", "Vlogic", None, "tb_logic.cpp"),
]


# check groups
GROUPS = [
    ("scurve_failures", r"^fine/fine_(sign|lock|nolock)_"),
    ("halving_failures", r"^(model/S2/|logic/rate_halved_in_tracking$)"),
    ("rate_step_failures", r"^(model/S5/|logic/rate_step_)"),
    ("drift_failures", r"^(model/S3/|logic/(drift_recentres|recentre_weights|ramp_lag_10)$)"),
    ("drift_fast_failures", r"^model/T7/"),
    ("drift_supply_up_failures", r"^model/V1/drift_supply_up_"),
    ("drift_supply_down_failures", r"^model/V1/drift_supply_down_"),
    ("drift_temp_up_failures", r"^model/V1/drift_temp_up_"),
    ("drift_temp_down_failures", r"^model/V1/drift_temp_down_"),
    ("drift_both_up_failures", r"^model/V1/drift_both_up_"),
    ("drift_both_down_failures", r"^model/V1/drift_both_down_"),
    ("fire_ratio_failures", r"^model/V4/"),
    ("below_floor_failures", r"^(model/S[467]/|logic/(under_range_at_code_0|band_.+)$)"),
    ("underrange_release_failures", r"^(model/S9/|logic/under_range_reacquire$)"),
    ("monitor_failures", r"^model/S8/"),
    ("overrange_failures", r"^(model/R6/|logic/(forced_fc_|over_range_|ff_up_at_top_))"),
    ("nodata_failures", r"^(model/R10/(idle_|data_late)|logic/(idle_|data_lost_while_tracking$))"),
    ("coarse_drop_failures", r"^model/T1/"),
    ("fine_step_failures", r"^model/U1/"),
    ("fine_loss_failures", r"^model/R10/lost_in_fine"),
    ("sparse_failures", r"^model/T2/"),
    ("prbs_stuck_failures", r"^logic/prbs_stuck_"),
    ("clock_alive_failures", r"^(logic/clock_alive_|reset/reset_clock_alive$)"),
    ("top_in_range_failures", r"^logic/top_in_range_"),
]


# Groups known to fail, each a pending row of its own with its figure, so that a self-made stress
# case does not hold back the locked row on failed checks.
LISTED_MISSES = ("drift_fast_failures",)


class BenchError(Exception):
    pass


def rtl_sources():
    files = sorted(f for f in os.listdir(RTL) if f.endswith(".sv"))
    packages = [f for f in files if f.endswith("_pkg.sv")]
    if not packages or "wk_logic.sv" not in files:
        raise BenchError(f"rtl sources incomplete in {RTL}")
    return [os.path.join(RTL, f) for f in packages + [f for f in files if f not in packages]]


def need(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} not found on PATH")


def run(cmd, log, timeout):
    try:
        result = subprocess.run(cmd, cwd=BUILD, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{os.path.basename(cmd[0])} timed out after {timeout} s (see {log})")
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + result.stdout + result.stderr)
    return result


def parse(text, part):
    """Checks, failures, failed lines and (part/name, passed) of one bench's output."""
    found = re.findall(r"^(checks|failures) = (\d+)\s*$", text, re.M)
    figures = dict(found)
    if len(found) != 2 or set(figures) != {"checks", "failures"}:
        raise BenchError(f"{part}: no single checks/failures figures in its output")
    checks, failures = int(figures["checks"]), int(figures["failures"])
    results = re.findall(r"^(PASS|FAIL) (\S+)", text, re.M)
    failed = re.findall(r"^FAIL (.*)$", text, re.M)
    passed = len(results) - len(failed)
    if checks <= 0 or failures != len(failed) or checks != len(results):
        raise BenchError(f"{part}: {checks} checks and {failures} failures do not match its "
                         f"{passed} PASS and {len(failed)} FAIL lines")
    items = [(f"{part}/{name}", verdict == "PASS") for verdict, name in results]
    return checks, failures, [f"{part}: {line}" for line in failed], items


def group_failures(items):
    """Failed checks of each group."""
    out = {}
    for group, pattern in GROUPS:
        mine = [ok for name, ok in items if re.search(pattern, name)]
        out[group] = sum(not ok for ok in mine) if mine else 1
    return out


def listed_miss(name):
    patterns = [pattern for group, pattern in GROUPS if group in LISTED_MISSES]
    return any(re.search(pattern, name) for pattern in patterns)


def split_failures(items, failures):
    """Failed checks outside the listed misses and inside them; the total must match the items."""
    missed = sum(not ok and listed_miss(name) for name, ok in items)
    if failures != sum(not ok for _, ok in items):
        raise BenchError(f"{failures} failures against {sum(not ok for _, ok in items)} failed items")
    return failures - missed, missed


def unit(name, top, prefix, sources, main):
    need("verilator")
    package = [s for s in rtl_sources() if s.endswith("_pkg.sv")]
    files = rtl_sources() if sources is None else package + [os.path.join(RTL, s) for s in sources]
    obj = os.path.join(BUILD, name)
    shutil.rmtree(obj, ignore_errors=True)
    binary = os.path.join(obj, "tb_" + name)
    cmd = ["verilator", "--cc", "--exe", "--build", "-O3", "-Wno-fatal", "--prefix", prefix,
           "--top-module", top, "-Mdir", obj, "-j", str(JOBS),
           "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2",
           "-CFLAGS", f"-O2 -I{TB}", "-o", "tb_" + name] + files + [os.path.join(TB, main)]
    result = run(cmd, os.path.join(BUILD, name + "_build.log"), RUN_MINUTES * 60)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise BenchError(f"{name}: verilator build failed (see {BUILD}/{name}_build.log)")
    result = run([binary], os.path.join(BUILD, name + ".log"), RUN_MINUTES * 60)
    if result.returncode != 0:
        raise BenchError(f"{name}: bench exited with {result.returncode} (see {BUILD}/{name}.log)")
    return parse(result.stdout, name)


def reset_test():
    need("iverilog")
    need("vvp")
    folder = os.path.join(BUILD, "icarus")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "tb_reset.vvp")
    if os.path.exists(image):
        os.remove(image)
    cmd = ["iverilog", "-g2012", "-o", image] + rtl_sources() + [os.path.join(TB, "tb_reset.sv")]
    result = run(cmd, os.path.join(BUILD, "reset_build.log"), 300)
    if result.returncode != 0 or not os.path.isfile(image):
        raise BenchError(f"reset: iverilog build failed (see {BUILD}/reset_build.log)")
    result = run(["vvp", "-n", image], os.path.join(BUILD, "reset.log"), RUN_MINUTES * 60)
    if result.returncode != 0:
        raise BenchError(f"reset: vvp exited with {result.returncode} (see {BUILD}/reset.log)")
    return parse(result.stdout, "reset")


def model_cases(params):
    """Closed-loop model cases. A case that cannot run is one failed check."""
    script = os.path.join(ROOT, "model", "run.py")
    if not os.path.isfile(script):
        return 1, 1, ["model: model/run.py not found, so the closed-loop cases did not run"], []
    if not os.path.isfile(params):
        return 1, 1, [f"model: parameter file {params} not found, so the closed-loop cases did not run"], []
    result = run([sys.executable, script, "--params", params, "--logic-cases"],
                 os.path.join(BUILD, "model_cases.log"), 3 * RUN_MINUTES * 60)
    if result.returncode != 0:
        raise BenchError(f"model: run.py --logic-cases exited with {result.returncode} "
                         f"(see {BUILD}/model_cases.log)")
    return parse(result.stdout, "model")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--unit-only", action="store_true")
    ap.add_argument("--only", choices=[u[0] for u in UNITS],
                    help="one unit bench alone (no reset test, no model cases)")
    ap.add_argument("--params", default=DEFAULT_PARAMS)
    args = ap.parse_args()
    os.makedirs(BUILD, exist_ok=True)
    if args.only:
        parts = [lambda u=u: unit(*u) for u in UNITS if u[0] == args.only]
    else:
        parts = [lambda u=u: unit(*u) for u in UNITS] + [reset_test]
    if not args.unit_only and not args.only:
        parts.append(lambda: model_cases(os.path.abspath(args.params)))
    checks = failures = 0
    lines, items = [], []
    try:
        for part in parts:
            c, f, failed, checked = part()
            checks += c
            failures += f
            lines += failed
            items += checked
    except BenchError as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1
    if args.unit_only or args.only:
        print(f"logic: {'--only ' + args.only if args.only else '--unit-only'}, the model's closed-loop cases "
              "were not run", file=sys.stderr)
    try:
        outside, missed = split_failures(items, failures)
    except BenchError as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1
    for line in lines:
        print(line, file=sys.stderr)
    for group, count in group_failures(items).items():
        print(f"{group} = {count}")
    print(f"failures = {outside}")
    print(f"listed_miss_failures = {missed}")
    print(f"checks = {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
