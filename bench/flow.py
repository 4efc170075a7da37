#!/usr/bin/env python3
"""The logic's OpenROAD flow as a bench: flow/run.sh, then its sign-off figures.

  python3 bench/flow.py [--reports-only]

setup_slack_ns (slow corner), hold_slack_ns (fast corner), violations and its parts
"""
import argparse
import math
import os
import re
import resource
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
REPORTS = os.path.join(WORK, "reports", "sky130hd", "wk_logic", "base")
RUN_MINUTES = 60

CORNER_FIGURES = ("unannotated_drivers", "unclocked_registers", "setup_slack_ns", "hold_slack_ns",
                  "slew_violations", "capacitance_violations", "fanout_violations",
                  "antenna_violations", "cells", "cell_area_um2", "die_width_um", "die_height_um")
PARTS = ("drc_violations", "antenna_violations", "slew_violations", "capacitance_violations",
         "fanout_violations")


class BenchError(Exception):
    pass


def read_figures(text, names, source):
    """`name = number` lines of a report; every name exactly once, every value a finite number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{source}: {name} given twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{source}: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{source}: {name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    return found


def read_corner(text, corner, source):
    match = re.search(r"^corner = (\w+)$", text, re.M)
    if not match or match.group(1) != corner:
        raise BenchError(f"{source}: not a report of the {corner} corner")
    figures = read_figures(text, CORNER_FIGURES, source)
    if figures["unannotated_drivers"] != 0:
        raise BenchError(f"{source}: {figures['unannotated_drivers']:.0f} drivers without parasitics")
    if figures["unclocked_registers"] != 0:
        raise BenchError(f"{source}: {figures['unclocked_registers']:.0f} registers on no clock")
    return figures


def count_drc(text, source):
    """Violations in the detailed router's report: one 'violation type:' line each."""
    if text is None:
        raise BenchError(f"{source}: missing")
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        raise BenchError(f"{source}: text but no violation read")
    return count


def count_klayout_drc(text, source):
    """Markers in a KLayout report database, each item counted by its multiplicity."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"{source}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise BenchError(f"{source}: not a report database")
    count = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise BenchError(f"{source}: marker multiplicity {multiplicity!r}")
        count += int(multiplicity)
    return count


def combine(slow, fast, router_drc, klayout_drc):
    """Setup at the slow corner, hold at the fast one; each electrical count at its worse corner."""
    figures = {"setup_slack_ns": slow["setup_slack_ns"], "hold_slack_ns": fast["hold_slack_ns"],
               "router_drc_violations": router_drc, "klayout_drc_violations": klayout_drc,
               "drc_violations": router_drc + klayout_drc}
    for name in PARTS[1:]:
        figures[name] = max(slow[name], fast[name])
    figures["violations"] = sum(figures[name] for name in PARTS)
    return figures


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise BenchError(f"{path}: missing") from None


def run_flow():
    """flow/run.sh in a process group of its own, which a time-out or SIGTERM ends whole."""
    log = os.path.join(ROOT, "build", "flow.log")
    os.makedirs(os.path.dirname(log), exist_ok=True)
    start = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen([os.path.join(ROOT, "flow", "run.sh")], cwd=ROOT, stdout=handle,
                                   stderr=subprocess.STDOUT, start_new_session=True)

        def stop(signum, frame):
            os.killpg(process.pid, signal.SIGKILL)
            sys.exit(f"flow: stopped by signal {signum}")

        signal.signal(signal.SIGTERM, stop)
        try:
            code = process.wait(timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"flow/run.sh: no end within {RUN_MINUTES} minutes (see {log})") from None
    if code != 0:
        raise BenchError(f"flow/run.sh exited with {code} (see {log})")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.time() - start, usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run without running the flow")
    args = parser.parse_args()
    try:
        run = None if args.reports_only else run_flow()
        slow_path = os.path.join(REPORTS, "signoff_slow.txt")
        fast_path = os.path.join(REPORTS, "signoff_fast.txt")
        drc_path = os.path.join(REPORTS, "5_route_drc.rpt")
        klayout_path = os.path.join(REPORTS, "6_drc.lyrdb")
        slow = read_corner(read_text(slow_path), "slow", slow_path)
        fast = read_corner(read_text(fast_path), "fast", fast_path)
        figures = combine(slow, fast, count_drc(read_text(drc_path), drc_path),
                          count_klayout_drc(read_text(klayout_path), klayout_path))
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in ("setup_slack_ns", "hold_slack_ns", "violations") + PARTS + (
            "router_drc_violations", "klayout_drc_violations"):
        value = figures[name]
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value:.0f}")
    timing = f", flow {run[0] / 60:.1f} min, {run[1] / 60:.1f} CPU-min" if run else ""
    print(f"flow: {slow['cells']:.0f} cells, {slow['cell_area_um2']:.0f} um2 of cells, die "
          f"{slow['die_width_um']:.1f} x {slow['die_height_um']:.1f} um{timing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
