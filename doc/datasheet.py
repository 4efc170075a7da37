#!/usr/bin/env python3
"""The datasheet, written from the last sign-off run and the sources it describes."""
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from collections import namedtuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import wk  # noqa: E402

CONFIG = "signoff/wavkeel.toml"
CORE_CONFIG = "signoff/wk_ring_core.toml"
CROSSED_CONFIG = "signoff/wk_crossed.toml"
PENDING = "signoff/pending"
PARALLEL_BENCHES = ("sweep", "flow")
RECORDS = (
    ("Rate sweep", "sweep.md", "`make sweep-long`"),
)
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*)(?: rate=(?P<rate>[0-9.eE+]+))?(?:, (?P<note>.+))?$")
VERDICTS = {
    "PASS": "ended SIGNOFF PASS",
    "OPEN": "ended SIGNOFF OPEN, every failing row standing in the pending list",
    "FAIL": "ended SIGNOFF FAIL",
}

Value = namedtuple("Value", "corner rate note value unit netlist")


class DatasheetError(Exception):
    pass


# reading the run

def read_values(path, corners):
    """values.csv of a run as {row: [Value, ...]}, every line checked."""
    try:
        handle = open(path, newline="")
    except OSError as err:
        raise DatasheetError(f"{path}: {err.strerror}") from err
    out = {}
    with handle:
        reader = csv.reader(handle)
        if next(reader, None) != HEADER:
            raise DatasheetError(f"{path}: the first line is not {','.join(HEADER)}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(HEADER):
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields, {len(HEADER)} expected")
            row, where, text, unit, netlist = fields
            match = WHERE.match(where)
            if not row or not unit or not netlist or not match or match["corner"] not in corners:
                raise DatasheetError(f"{path}:{line}: unreadable line {','.join(fields)!r}")
            try:
                number = float(text)
                rate = float(match["rate"]) if match["rate"] else None
            except ValueError as err:
                raise DatasheetError(f"{path}:{line}: {text!r} is not a number") from err
            if not math.isfinite(number):
                raise DatasheetError(f"{path}:{line}: {text} is not a finite figure")
            if row in out and out[row][0].unit != unit:
                raise DatasheetError(f"{path}:{line}: row {row} changes its unit")
            out.setdefault(row, []).append(Value(match["corner"], rate, match["note"], number, unit, netlist))
    if not out:
        raise DatasheetError(f"{path}: no figures")
    return out


def read_json(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as err:
        raise DatasheetError(f"{path}: {err.strerror}") from err
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{path}: not JSON ({err})") from err
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a JSON object")
    return data


def read_report(path):
    data = read_json(path)
    try:
        spec = data["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        return {"name": data["name"], "verdict": data["verdict"], "checks": data["checks"],
                "items": items, "notes": list(spec.get("notes", [])), "figures": data["figures"]}
    except (KeyError, TypeError) as err:
        raise DatasheetError(f"{path}: missing or malformed entry {err}") from err


def read_config(path):
    """Rows and corners of a configuration and the files it includes, in order."""
    rows, corners, locked = [], [], set()

    def load(name, from_limits):
        full = os.path.join(ROOT, name)
        try:
            with open(full, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as err:
            raise DatasheetError(f"{full}: {err.strerror}") from err
        except tomllib.TOMLDecodeError as err:
            raise DatasheetError(f"{full}: {err}") from err
        included = data.get("include", [])
        for inner in [included] if isinstance(included, str) else included:
            load(inner, inner.endswith(".limits.toml"))
        corners.extend(c["name"] for c in data.get("corner", []))
        for spec in data.get("spec", []):
            rows.append(dict(spec, bench=spec["figure"].split(".")[0]))
            if from_limits:
                locked.add(spec["name"])

    load(path, path.endswith(".limits.toml"))
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no rows")
    return {"rows": rows, "corners": corners, "locked": locked}


def read_pending(path):
    out = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise DatasheetError(f"{path}: {err.strerror}") from err
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition("  ")
        if not reason.strip():
            raise DatasheetError(f"{path}: a line without a reason: {line!r}")
        out[key.strip()] = reason.strip()
    return out


def bench_logs(rundir, bench):
    """{run folder: figures} from the command.log of every run of a command bench."""
    folder = os.path.join(rundir, "spec", bench)
    out = {}
    for name in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        path = os.path.join(folder, name, "command.log")
        if os.path.isfile(path):
            with open(path) as handle:
                out[name] = wk.figures(handle.read())
    if not out:
        raise DatasheetError(f"{folder}: no command.log of the {bench} bench")
    return out


def ring_netlist(rundir, bench):
    """How the runs of a bench carried the ring core: extracted, schematic or not at all."""
    folder = os.path.join(rundir, "spec", bench)
    kinds = set()
    for name in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        path = os.path.join(folder, name, "cells.spice")
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            text = handle.read()
        if "* wk_ring_core, extracted" in text:
            kinds.add("extracted")
        elif re.search(r"^\.subckt wk_ring_core ", text, flags=re.M):
            kinds.add("schematic")
        else:
            kinds.add(None)
    if len(kinds) > 1:
        raise DatasheetError(f"{folder}: the runs of {bench} carried the ring core differently")
    return kinds.pop() if kinds else None


# figures and cells

def fmt(value, unit=""):
    if unit in ("ppm", "ppm/K"):
        return f"{value:.0f}"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.1f}"
    return f"{value:.4g}"


def rate_text(rate):
    return f"{rate / 1e9:g}"


def corner_cell(values, unit):
    if not values:
        return ""
    if any(v.rate is not None for v in values):
        return " / ".join(fmt(v.value, unit) for v in sorted(values, key=lambda v: v.rate))
    if len(values) > 1:
        return f"{fmt(min(v.value for v in values), unit)} .. {fmt(max(v.value for v in values), unit)}"
    return fmt(values[0].value, unit)


def row_cells(values, corners):
    """Formatted figures of one row at each corner; a corner the row does not cover is n/a."""
    cells = {}
    for corner in corners:
        at = [v for v in values if v.corner == corner]
        cells[corner] = corner_cell(at, values[0].unit) if at else "n/a"
    return cells


def bound_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{fmt(low)} .. {fmt(high)}"
    elif low is not None:
        text = f"≥ {fmt(low)}"
    elif high is not None:
        text = f"≤ {fmt(high)}"
    else:
        raise DatasheetError(f"row {row['name']}: no bound")
    return f"{text} {unit}".strip()


def need(values, row, corner=None):
    found = [v for v in values.get(row, []) if corner is None or v.corner == corner]
    if not found:
        where = f" at {corner}" if corner else ""
        raise DatasheetError(f"the last run has no figure for row {row}{where}")
    return found


def one(values, row, corner):
    found = need(values, row, corner)
    if len(found) != 1:
        raise DatasheetError(f"row {row} has {len(found)} figures at {corner}, one expected")
    return found[0].value


def log_figure(logs, folder, name):
    if folder not in logs or name not in logs[folder]:
        raise DatasheetError(f"the last run's {folder} log has no {name}")
    return logs[folder][name]


def span(numbers, unit=""):
    low, high = min(numbers), max(numbers)
    return fmt(low, unit) if fmt(low, unit) == fmt(high, unit) else f"{fmt(low, unit)} to {fmt(high, unit)}"


# statuses and sources

def row_status(row, report, values, pending):
    """(status, reason) of a row in the last run, as the run judged it."""
    name = row["name"]
    key = f"{report['name']}:spec:{name}"
    item = report["items"].get(name)
    parallel = row["bench"] in PARALLEL_BENCHES
    if name not in values:
        if parallel:
            return "not in this run", pending.get(key) or (item or {}).get("pending", "")
        raise DatasheetError(f"the last run has no figure for row {name}")
    if item is None:
        for note in report["notes"]:
            match = re.match(rf"stretch row {re.escape(name)}, (met|missed)\b", note)
            if match:
                return ("met (stretch)" if match[1] == "met" else "unmet (stretch)"), ""
        raise DatasheetError(f"the last run's report judges no row {name}")
    if item["status"] == "pass":
        return "met", ""
    reason = pending.get(key) or item.get("pending")
    return "unmet", reason or "not on the pending list"


def source_text(bench, ring):
    extracted = {"extracted": ", extracted ring", "schematic": ", schematic ring", None: ""}[ring]
    texts = {
        "lane": "transistor lane" + extracted,
        "lane_low": "transistor lane in the lower band" + extracted,
        "ring": "ring bench" + extracted,
        "startup": "startup bench" + extracted,
        "sampler_offset": "sampler schematic, mismatch run",
        "channel": "channel model",
        "model": "model estimate" + (" on extracted-ring figures" if ring == "extracted" else ""),
        "logic": "RTL bench and model",
        "logic_fine": "RTL unit bench of the fine detector",
        "idac_carry": "integral and frequency DAC schematics",
        "sweep": "model",
        "flow": "OpenROAD flow",
        "dac": "frequency DAC schematic",
        "pi": "wk_pi schematic on the ring and its buffers" + extracted,
        "ring_core": "drawn ring core, extracted",
    }
    if bench not in texts:
        raise DatasheetError(f"no source description for bench {bench}")
    return texts[bench]


LABELS = {
    "lane_low_errors": "PRBS7 errors at 0.5 Gb/s in the lower band, through the channel",
    "lane_low_bits": "PRBS7 bits checked in the lower band, after 24 bits of settling",
    "lane_low_eye": "Eye height at the sampler inputs, lower band at 0.5 Gb/s",
    "prbs7_errors": "PRBS7 errors at 1.25 Gb/s through the channel",
    "prbs7_bits": "PRBS7 bits checked, after 40 bits of settling",
    "prbs7_typical_errors": "PRBS7 errors, typical corner alone",
    "prbs7_typical_bits": "PRBS7 bits checked, typical corner alone",
    "eye_height": "Eye height at the sampler inputs",
    "latency": "Latency, pad crossing of a word's first bit to dout",
    "energy": "Energy per bit, analog blocks and clock buffers",
    "model_agreement": "Model against lane, eye height",
    "ring_lowest": "Ring at the lowest frequency code",
    "ring_highest": "Ring at full frequency code",
    "ring_step": "Largest step between adjacent codes",
    "ring_monotonic": "Smallest step between adjacent codes (monotonic DAC)",
    "ring_startup": "Ring start-up at code 0 from any state within 200 ns",
    "sampler_offset": "Sampler offset before trim, mean ± 3σ",
    "channel_loss": "Channel loss at 625 MHz",
    "freq_error": "Frequency error after lock, cold starts",
    "freq_error_stretch": "Stretch frequency error after lock",
    "harmonic_locks": "Harmonic locks, cold starts",
    "jtf_bandwidth": "Jitter-transfer bandwidth over rate/1000, 0.05 UI rms RJ",
    "rate_sweep": "Rates from 0.5 to 1.25 Gb/s that fail to lock",
    "over_range": "Rate above the ring's reach sets over_range",
    "under_range": "Rate below the lower band's floor sets under_range",
    "logic_failures": "Failed checks of the logic bench",
    "flow_setup_slack": "Logic setup slack after routing, slow corner",
    "flow_hold_slack": "Logic hold slack after routing, fast corner",
    "flow_violations": "Routed logic violations",
    "lane_walk": "Phase walk over the checked bits",
    "ring_f00_spread": "Ring frequency at (E,L) = (0,0) across pstep 0..4",
    "ring_composite": "Composite ring table against direct transients",
    "logic_scurve": "Fine detector open loop",
    "logic_rate_halved": "Input rate halved while tracking",
    "logic_rate_step": "Rate steps while tracking",
    "logic_drift": "Supply and temperature drift after lock, slower than the loop",
    "logic_below_floor": "Rates below the upper and the lower band's floor",
    "logic_underrange_release": "Under-range, then a valid rate",
    "logic_lock_monitor": "Lock monitor with CK45 at 0.31 UI",
    "logic_over_range": "Rate above the reach and forced fc_up",
    "logic_no_data": "Idle input and data lost while tracking",
    "logic_drift_fast": "Whole temperature range in 400k UI after lock",
    "logic_coarse_drop": "Rate dropped during the coarse search",
    "logic_fine_step": "Rate stepped during the fine search",
    "logic_fine_loss": "Data lost during the fine search",
    "logic_sparse": "Sparse and idle inputs",
    "logic_prbs_stuck": "Data stuck with the PRBS checker on",
    "logic_clock_alive": "Clock-alive bit",
    "logic_top_in_range": "In-range rate at code 127",
    "pi_position": "CK45 and CK225 position, 0.5 to 1.25 Gb/s",
    "jtf_bandwidth_tt": "Jitter-transfer bandwidth, typical corner",
    "freq_error_tt": "Frequency error after lock, typical corner",
    "ring_core_start": "Four phases in order within 200 ns, from rest at both currents and from three "
                       "latched states at the code-0 current",
    "ring_core_lowest": "Frequency at the code-0 current",
    "ring_core_highest": "Frequency at the code-127 current",
    "ring_core_quadrature": "Quadrature error of the buffered phases",
    "dac_step_max": "Largest step of the frequency DAC's current",
    "dac_step_min": "Smallest step of the frequency DAC's current",
    "sweep_lower_band": "Lower-band rates that fail to lock",
    "jtol_mask": "Jitter-tolerance mask points failing, 0.3 UIpp at rate/2000 and rate/20",
    "idac_carry": "Integral DAC's extra deficit a major-carry crossing",
    "logic_fire_ratio": "Cold starts with the coarse detector's window 0.98 to 1.02 of a period",
    "logic_drift_supply_up": "Supply 1.71 -> 1.89 V in 1.6M UI after lock",
    "logic_drift_supply_down": "Supply 1.89 -> 1.71 V in 1.6M UI after lock",
    "logic_drift_temp_up": "Temperature -40 -> 85 °C in 1.6M UI after lock",
    "logic_drift_temp_down": "Temperature 85 -> -40 °C in 1.6M UI after lock",
    "logic_drift_both_up": "Supply and temperature rising in 1.6M UI after lock",
    "logic_drift_both_down": "Supply and temperature falling in 1.6M UI after lock",
    "sweep_near_reach": "1.003 and 1.01 x the reach: over_range within 700k UI",
}


def limits_table(config, report, values, pending, rundir, names):
    corners = config["corners"]
    rings = {}
    lines = ["| Limit | Bound | " + " | ".join(corners) + " | Source | Status |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    unmet = []
    for row in (r for r in config["rows"] if r["name"] in names):
        name = row["name"]
        status, reason = row_status(row, report, values, pending)
        label = LABELS.get(name, row.get("about", name))
        if name in values:
            rates = sorted({v.rate for v in values[name] if v.rate is not None})
            if rates:
                label += f" ({' / '.join(rate_text(r) for r in rates)} Gb/s)"
            notes = sorted({v.note.replace("3sigma", "3σ") for v in values[name] if v.note})
            if notes:
                label += f" ({', '.join(notes)})"
            cells = row_cells(values[name], corners)
        else:
            cells = {c: "not in this run" if c == corners[0] else "" for c in corners}
        if row["bench"] not in rings:
            rings[row["bench"]] = ring_netlist(rundir, row["bench"])
        source = source_text(row["bench"], rings[row["bench"]])
        shown = status if status in ("met", "met (stretch)", "not in this run") else f"{status}, see below"
        lines.append(f"| {label} | {bound_text(row)} | " + " | ".join(cells[c] for c in corners)
                     + f" | {source} | {shown} |")
        if status not in ("met", "met (stretch)"):
            unmet.append((name, status, cells, reason))
    return lines, unmet


def unmet_list(unmet, corners):
    lines = []
    for name, status, cells, reason in unmet:
        figures = ", ".join(f"{cells[c]} at {c}" for c in corners if cells[c] not in ("", "n/a", "not in this run"))
        figure = f" ({figures})" if figures else ""
        lines.append(f"- **{name}**, {status}{figure}: {reason or 'no pending entry'}.")
    return lines


# the sources the text describes

def macro_pins(path):
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+wavkeel_rx\s+(.*?)\n(?!\+)", text, flags=re.M | re.S)
    if not match:
        raise DatasheetError(f"{path}: no .subckt wavkeel_rx")
    pins = match[1].replace("\n+", " ").split()
    out = []
    for pin in pins:
        bus = re.match(r"^(\w+)\[(\d+)\]$", pin)
        if bus and out and out[-1][0] == bus[1]:
            out[-1] = (bus[1], out[-1][1], int(bus[2]))
        elif bus:
            out.append((bus[1], int(bus[2]), int(bus[2])))
        else:
            out.append((pin, None, None))
    return [name if high is None else f"{name}[{high}:{low}]" for name, high, low in out]


def logic_ports(path):
    with open(path) as handle:
        text = handle.read()
    header = re.search(r"module\s+wk_logic\b.*?\((.*?)\);", text, flags=re.S)
    if not header:
        raise DatasheetError(f"{path}: no module wk_logic")
    ports = re.findall(r"^\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", header[1], flags=re.M)
    if not ports:
        raise DatasheetError(f"{path}: no ports")
    return [(name, direction, width) for direction, width, name in ports]


def markdown_section(path, heading):
    with open(path) as handle:
        lines = handle.read().splitlines()
    level = len(heading) - len(heading.lstrip("#"))
    start = None
    for k, line in enumerate(lines):
        if line.strip() == heading:
            start = k + 1
        elif start is not None and line.startswith("#") and len(line) - len(line.lstrip("#")) <= level:
            return lines[start:k]
    if start is None:
        raise DatasheetError(f"{path}: no section {heading!r}")
    return lines[start:]


def first_table(lines, what):
    table, seen = [], False
    for line in lines:
        if line.startswith("|"):
            table.append(line)
            seen = True
        elif seen:
            break
    if len(table) < 3:
        raise DatasheetError(f"no table in {what}")
    return table


def registers(logic_md, regs_sv):
    table = first_table(markdown_section(logic_md, "## Registers"), "the logic's Registers section")
    listed = {int(cells.split("|")[1].strip(), 16) for cells in table[2:]}
    with open(regs_sv) as handle:
        found = re.findall(r"localparam\s+logic\s*\[7:0\]\s*A_\w+\s*=\s*8'h([0-9A-Fa-f]+)", handle.read())
    rtl = {int(a, 16) for a in found}
    if listed != rtl:
        raise DatasheetError(f"the register table of the logic's description ({sorted(listed)}) "
                             f"and {os.path.relpath(regs_sv, ROOT)} ({sorted(rtl)}) disagree")
    return table


def states(logic_md, pkg_sv):
    table = first_table(markdown_section(logic_md, "## Sequencer"), "the logic's Sequencer section")
    with open(pkg_sv) as handle:
        count = len(re.findall(r"ST_\w+\s*=\s*3'd\d", handle.read()))
    if len(table) - 2 != count:
        raise DatasheetError(f"the sequencer's state table has {len(table) - 2} states, the RTL {count}")
    return table


def design_note(path, pattern):
    """Heading and first paragraph of a design-notes section whose heading matches."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    for k, line in enumerate(lines):
        if re.match(r"^#{2,3} ", line) and re.search(pattern, line, flags=re.I):
            body = []
            for text in lines[k + 1:]:
                if text.startswith("#") or (body and not text.strip()):
                    break
                if text.strip():
                    body.append(text.strip())
            return line.lstrip("# ").strip(), " ".join(body)
    return None


def record(path):
    """A recorded result in doc/: its body with the headings moved two levels down."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    while lines and (not lines[0].strip() or lines[0].startswith("# ")):
        lines.pop(0)
    if not any(line.strip() for line in lines):
        raise DatasheetError(f"{path}: empty")
    return ["##" + line if line.startswith("#") else line for line in lines]


# the document

MACRO_PINS = {
    "vdd": ("supply", "1.8 V ± 5 %"),
    "vss": ("supply", "ground"),
    "rxp": ("input", "data input, positive side, 50 Ω to VTT (2/3 vdd) on the die"),
    "rxn": ("input", "data input, negative side, 50 Ω to VTT"),
    "iref": ("input", "bias reference, 20 µA into the pin"),
    "fcode": ("input", "frequency DAC code, banded, 0 is the lowest frequency"),
    "icode": ("input", "integral DAC code, 64 is mid-code (IF/32)"),
    "pstep": ("input", "proportional step k: IP0 = IF/80 · 2^-k, k = 0..4"),
    "pd_en": ("input", "1: early and late steer the proportional current"),
    "cfd_en": ("input", "1: coarse detector on; 0 powers it down and holds its flags"),
    "cfd_clr": ("input", "1: clears the coarse detector's flags"),
    "acq_en": ("input", "1: CK45 and CK225 run for the acquisition samplers; 0 stops them low"),
    "rstb": ("input", "demux dividers' reset, asynchronous, active low"),
    "band": ("input", "rate band: 0 the ring's phases clock the samplers, 1 the ring divided by two"),
    "dout": ("output", "data samples, dout[0] earliest, updated on the falling wclk edge"),
    "eout": ("output", "edge samples, eout[i] half a UI after dout[i]"),
    "xout": ("output", "acquisition samples, xout[i] a quarter UI after dout[i]"),
    "wclk": ("output", "word clock, ring/4 (rate/8)"),
    "fc_up": ("output", "coarse detector flags, one a phase, held until cfd_clr: the ring is below rate/2"),
}

LOGIC_PORTS = {
    "wclk": ("wclk", "word clock from the macro"),
    "rst_n": ("async", "reset, active low; released through synchronisers on wclk, wck and pclk"),
    "dout": ("wclk", "data samples from the macro"),
    "eout": ("wclk", "edge samples from the macro"),
    "xout": ("wclk", "acquisition samples from the macro"),
    "fc_up": ("async", "coarse detector flags, two-flop synchronised"),
    "fcode": ("wck", "frequency DAC code to the macro"),
    "icode": ("wck", "integral DAC code to the macro"),
    "pstep": ("wck", "proportional step to the macro"),
    "pd_en": ("wck", "phase detector enable to the macro"),
    "cfd_en": ("wck", "coarse detector enable to the macro"),
    "cfd_clr": ("wck", "coarse detector clear to the macro"),
    "acq_en": ("wck", "acquisition clock enable to the macro"),
    "wck": ("wck", "word clock, wclk/2 (rate/16)"),
    "rx_data": ("wck", "recovered word, bit 0 earliest"),
    "state": ("wck", "sequencer state (table in Normal operation)"),
    "freq_lock": ("wck", "frequency lock declared"),
    "tracking": ("wck", "phase loop at its tracking step"),
    "no_data": ("wck", "256 words without a data transition (live)"),
    "over_range": ("wck", "sticky: the rate is above the ring's reach"),
    "under_range": ("wck", "sticky: the rate is below the ring's floor"),
    "band": ("wck", "rate band in use: 0 upper, 1 lower (the ring divided by two)"),
    "ff_up": ("wck", "fine detector up move in this word"),
    "ff_dn": ("wck", "fine detector down move in this word"),
    "pclk": ("pclk", "register bus clock, asynchronous to wclk"),
    "presetn": ("pclk", "register bus reset, active low"),
    "psel": ("pclk", "APB select"),
    "penable": ("pclk", "APB enable"),
    "pwrite": ("pclk", "APB write"),
    "paddr": ("pclk", "APB address"),
    "pwdata": ("pclk", "APB write data"),
    "prdata": ("pclk", "APB read data"),
    "pready": ("pclk", "APB ready, always 1"),
    "pslverr": ("pclk", "APB error: an unlisted address"),
}

CHANGES_HEAD = ["| Change | Published design | wavkeel | Reason |", "|---|---|---|---|"]


class Sheet:
    def __init__(self, run_root, label=None):
        self.label = label
        self.rundir = os.path.join(run_root, "wavkeel")
        self.coredir = os.path.join(run_root, "wk_ring_core")
        self.crossdir = os.path.join(run_root, "wk_crossed")
        report_path = os.path.join(self.rundir, "report.json")
        if not os.path.isfile(report_path):
            raise DatasheetError(f"no last run: {report_path} not found (make check writes it)")
        self.config = read_config(CONFIG)
        self.core_config = read_config(CORE_CONFIG)
        self.report = read_report(report_path)
        self.values = read_values(os.path.join(self.rundir, "spec", "values.csv"), self.config["corners"])
        self.core_report = read_report(os.path.join(self.coredir, "report.json"))
        self.core_values = read_values(os.path.join(self.coredir, "spec", "values.csv"),
                                       self.core_config["corners"])
        self.cross_config = read_config(CROSSED_CONFIG)
        self.cross_report = read_report(os.path.join(self.crossdir, "report.json"))
        self.cross_values = read_values(os.path.join(self.crossdir, "spec", "values.csv"),
                                        self.cross_config["corners"])
        self.pending = read_pending(os.path.join(ROOT, PENDING))
        known = {r["name"] for r in self.config["rows"]}
        stray = sorted(set(self.values) - known)
        if stray:
            raise DatasheetError(f"the last run has rows that {CONFIG} lacks ({', '.join(stray)}): "
                                 "the run is older than the tree")
        self.lane = bench_logs(self.rundir, "lane")
        self.model = bench_logs(self.rundir, "model")
        self.ring = bench_logs(self.rundir, "ring")
        self.corners = self.config["corners"]

    # figures the text uses
    def ring_span(self):
        low = {c: one(self.values, "ring_lowest", c) for c in self.corners}
        high = {c: one(self.values, "ring_highest", c) for c in self.corners}
        return low, high

    def model_runs(self, name):
        return [log_figure(self.model, folder, name) for folder in self.model]

    def lane_figure(self, corner, name):
        return log_figure(self.lane, corner, name)

    def ring_figure(self, corner, name):
        return log_figure(self.ring, corner, name)

    def write(self):
        out = []
        out += self.title()
        out += self.description()
        out += self.operation()
        out += self.ports()
        out += self.register_map()
        out += self.limits()
        out += self.error_rate()
        out += self.jitter_tolerance()
        out += self.records()
        out += self.changes()
        out += self.plots()
        return "\n".join(out).rstrip() + "\n"

    def title(self):
        run = self.label or "the last sign-off run in build/signoff/"
        return ["# wavkeel datasheet", "",
                f"Generated by `make datasheet` (python3 doc/datasheet.py) from {run}. Edit the "
                "generator, not this file.", ""]

    def description(self):
        low, high = self.ring_span()
        c = self.corners
        energy = {k: self.lane_figure(k, "energy_pj_bit") for k in c}
        latency = [v.value for v in need(self.values, "latency")]
        eye = [v.value for v in need(self.values, "eye_height")]
        errors = need(self.values, "prbs7_errors")
        bits = need(self.values, "prbs7_bits")
        lock = self.model_runs("lock_ui")
        ppm = [v.value for v in need(self.values, "freq_error")]
        jtf = [v.value for v in need(self.values, "jtf_bandwidth")]
        peak = self.model_runs("jtf_peak_db")
        area = self.core_report["figures"].get("wk_ring_core.area_um2")
        if area is None:
            raise DatasheetError("the ring core's run has no wk_ring_core.area_um2")
        corner_text = ", ".join(self.corner_conditions())
        loss = one(self.values, "channel_loss", self.corners[0])
        core_checks = self.core_report["checks"]
        clean = all(core_checks.get(g, {}).get("status") == "pass" for g in ("drc", "lvs"))
        drawn = "drawn in Magic, DRC and LVS clean" if clean else "drawn in Magic, DRC or LVS failing"
        floor = 2 * max(low.values()) / 1e3
        reach = 2 * min(high.values()) / 1e3
        cross_floor, cross_reach, cross_short = self.crossed_range()
        cross_text = ", ".join(self.corner_conditions(CROSSED_CONFIG))
        rates = sorted({v.rate for v in need(self.values, "freq_error")})
        lines = [
            "## Description", "",
            "wavkeel is a continuous-rate clock-and-data recovery receiver for NRZ data from 0.5 to "
            "1.25 Gb/s with no reference clock, in SKY130 at 1.8 V. It is a referenceless half-rate "
            "digital CDR after Kwon, Lim, Kim, Sim and Park, \"An Adaptive-Bandwidth Referenceless CDR "
            "with Small-area Coarse and Fine Frequency Detectors\" (Journal of Semiconductor Technology "
            "and Science, vol. 15, no. 3, 2015). It takes NRZ from an optical module's limiting "
            "amplifier through a short flex and package channel, recovers the clock from the data and "
            "delivers the data as 8-bit words from the receiver macro and as 16-bit words from its logic.",
            "",
            "The IP has two parts. The receiver macro (wavkeel_rx) holds the termination, CTLE, six "
            "samplers, phase detector, current DACs, ring oscillator, clock buffers, phase interpolator, "
            "demuxes and coarse frequency detector, all at transistor level. The logic (wk_logic) is "
            "synthesisable SystemVerilog on the recovered word clock. It trains the lane from power-on, "
            "runs the frequency and phase loops, checks PRBS7 and PRBS31 and holds an APB register block.",
            "",
            "```",
            " CML driver (bench) -> channel (RLGC, 4 dB at 625 MHz) -> pads 200 fF a side",
            "   rxp/rxn -> wk_term -> wk_ctle -+-> wk_sampler x4 -> wk_alexpd -+-> wk_demux -> dout[7:0] eout[7:0] wclk",
            "                                   |  D0@0 E0@90 D1@180 E1@270    +-> early/late x2 -> wk_iprop",
            "                                   +-> wk_sampler x2 (acquisition) X0@45 X1@225 -> wk_demux -> xout[7:0]",
            "                                   +-> wk_cfd (slicer, 4 x two-FF, sticky) -> fc_up[3:0]",
            "   iref -> wk_bias -> wk_idac_f (7b banded, RC) -> IF --+",
            "                          +-- VF' -> wk_iprop ---> IP --+-> vring -> wk_ring_core -> wk_ckbuf -> ck0..ck270",
            "                          +-- VF' -> wk_idac_i -> II ---+                wk_pi (acq_en) -> ck45 ck225",
            "   wk_logic (wclk, wck, pclk): gearbox 8:16, sequencer, coarse and rotational fine loops,",
            "     integral path, DSMs -> fcode icode pstep pd_en cfd_en cfd_clr acq_en; PRBS; APB registers",
            "```",
            "",
            "| Parameter | Value | Conditions | Source |",
            "|---|---|---|---|",
            f"| Data rate | 0.5 to 1.25 Gb/s NRZ, no reference clock | the ring's codes 0 and 127 allow "
            f"{floor:.3f} to {reach:.3f} Gb/s at the corners {', '.join(c[:-1])} and {c[-1]}, and {cross_floor:.3f} to "
            f"{cross_reach:.3f} Gb/s at the crossed corners{cross_short} | ring bench |",
            f"| Supply, temperature | 1.8 V ± 5 %, -40 to 85 °C | corners {corner_text}; the clock "
            f"generator also at the crossed corners {cross_text} | specification |",
            "| Bias | 20 µA into iref | | specification |",
            "| Energy per bit at 1.25 Gb/s | "
            + ", ".join(f"{fmt(energy[k])} pJ/bit ({fmt(energy[k] * 1.25)} mW) at {k}" for k in c)
            + " | analog blocks and clock buffers, vdd·iref included | transistor lane |",
            f"| Latency | {span(latency)} UI | pad crossing of a word's first bit to dout, 1.25 Gb/s "
            "| transistor lane |",
            f"| Eye at the sampler inputs | {span(eye)} mVppd | 1.25 Gb/s PRBS7 through the channel "
            "| transistor lane |",
            f"| PRBS7 errors | {span([v.value for v in errors])} in {span([v.value for v in bits])} bits a corner "
            f"| 1.25 Gb/s through the channel | transistor lane |",
            f"| Lock from power-on to tracking | {span(lock)} UI | 8 cold starts at each of "
            f"{', '.join(rate_text(r) for r in rates)} Gb/s at each corner | model |",
            f"| Frequency error after lock | {span(ppm, 'ppm')} ppm | the same cold starts | model |",
            f"| Jitter-transfer bandwidth | {min(jtf):.2f} to {max(jtf):.2f} x rate/1000, "
            f"peaking at most {max(peak):.2f} dB "
            f"| 0.05 UI rms random input jitter | model |",
            "| Output words | dout[7:0] at rate/8, rx_data[15:0] at rate/16 | 156.25 and 78.125 MHz at 1.25 Gb/s | |",
            f"| Ring core area | {fmt(area)} µm² | {drawn} | ring core layout |",
            "",
            "The figures are from the last sign-off run. A source named \"transistor lane\" or \"ring bench\" "
            "is a simulation of the blocks' schematics with estimated wire loads, in which the ring core "
            "is the extraction of its drawn layout (capacitance only). \"Model\" figures are estimates of "
            "the real-number model on block figures simulated at the same corner, with the noise and "
            "jitter stated under Error-rate estimate.",
            "",
            "The channel is the project's own model of the flex and package trace, a coupled 100 Ω "
            "RLGC ladder with skin and dielectric loss and 200 fF of pad capacitance a side, with "
            f"{fmt(loss)} dB of loss at 625 MHz in the run. It is driven by a CML driver model with "
            "50 Ω a side, 80 ps edges and 400 mVppd into 100 Ω. No compliance with a standard is claimed.",
            "",
            "![Channel loss](channel_loss.png)",
            "",
        ]
        return lines

    def crossed_range(self):
        """Upper-band floor and reach in Gb/s at the crossed corners, and a sentence for every
        crossed row of the ring's range that the run did not meet."""
        lowest = need(self.cross_values, "crossed_ring_lowest")
        highest = need(self.cross_values, "crossed_ring_highest") + need(self.cross_values, "crossed_reach_lane")
        short = []
        for name in ("crossed_reach_lane", "crossed_ring_highest", "crossed_ring_lowest"):
            row = next(r for r in self.cross_config["rows"] if r["name"] == name)
            status, _ = row_status(row, self.cross_report, self.cross_values, self.pending)
            if status == "met":
                continue
            for v in need(self.cross_values, name):
                if name == "crossed_ring_lowest":
                    short.append(f"; at {v.corner} the ring runs at {fmt(v.value)} MHz at code 0, above the "
                                 f"237 MHz limit (signoff/pending wk_crossed:spec:{name})")
                else:
                    short.append(f"; at {v.corner} the ring reaches {fmt(v.value)} MHz at code 127"
                                 + (", under the 625 MHz that 1.25 Gb/s needs, so 1.25 Gb/s is not received there"
                                    if v.value < 625 else ", under the 660 MHz limit")
                                 + f" (signoff/pending wk_crossed:spec:{name})")
        return (2 * max(v.value for v in lowest) / 1e3, 2 * min(v.value for v in highest) / 1e3,
                "".join(short))

    def corner_conditions(self, config=os.path.join("signoff", "wavkeel.limits.toml")):
        path = os.path.join(ROOT, config)
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        out = []
        for corner in data.get("corner", []):
            passives = f", R and C {corner['res']}" if "res" in corner else ""
            out.append(f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']} °C{passives})")
        if not out:
            raise DatasheetError(f"{path}: no corners")
        return out

    def operation(self):
        low, high = self.ring_span()
        c = self.corners
        steps = [v.value for v in need(self.values, "ring_step")]
        smallest = [v.value for v in need(self.values, "ring_monotonic")]
        alpha = [self.ring_figure(k, n) for k in c for n in ("alpha_min", "alpha_max")]
        dvdd = [self.ring_figure(k, "df_dvdd_pct_per_v") for k in c]
        dtemp = [self.ring_figure(k, "df_dtemp_ppm_per_k") for k in c]
        codes = [self.lane_figure(k, "lane_code") for k in c]
        lock = self.model_runs("lock_ui")
        table = states(os.path.join(ROOT, "doc", "logic.md"), os.path.join(ROOT, "rtl", "wk_pkg.sv"))
        return [
            "## Normal operation", "",
            "### Signal path", "",
            "The input is terminated by 50 Ω a side to VTT and equalised by one source-degenerated CTLE "
            "stage. Four StrongARM samplers take the data at CK0 and CK180 and the edges at CK90 and "
            "CK270 of the ring, which runs at rate/2. An Alexander phase detector forms two early/late "
            "pairs a ring period, and these switch the proportional current directly. Two 1:4 demuxes "
            "deliver the data samples on dout[7:0] and the edge samples on eout[7:0], and a third stream "
            "carries the acquisition samples on xout[7:0]. All three change on the falling edge of wclk "
            "(ring/4), so the logic captures them on the rising edge with half a wclk period of setup and "
            "hold. The logic's gearbox makes 16-bit words on wck = wclk/2, and rx_data is the data word "
            "with bit 0 earliest.",
            "",
            "### Clock generation", "",
            "The ring is a two-stage pseudo-differential inverter ring with cross-coupled latches. Three "
            "currents meet at its diode node vring: IF from the banded 7-bit frequency DAC (fcode), II "
            "from the 7-bit integral DAC (icode, IF/32 at mid-code and ±3.1 % of frequency over its "
            "range) and IP, the proportional current. IP and II are mirrored from the frequency DAC's "
            "filtered gate, so the phase loop's gain, and with it the tracking bandwidth, follows the "
            "data rate. The ring spans "
            + ", ".join(f"{fmt(low[k])} to {fmt(high[k])} MHz at {k}" for k in c)
            + f" over the 128 codes. Its smallest step between adjacent codes is {span(smallest)} % over "
            f"the corners and its largest {span(steps)} %. Its frequency follows its current with "
            f"α = d ln f / d ln I of {span(alpha)}, and at the 1.25 Gb/s code it moves by "
            f"{span(dvdd)} %/V of supply and {span(dtemp, 'ppm/K')} ppm/K.",
            "",
            "### Training", "",
            "After reset the logic trains the lane with no help from the host beyond the re-centring "
            "weights below. The sequencer's states:",
            "",
            *table,
            "",
            "The coarse search starts at code 0, below any rate in range, and steps up one code for "
            "every 32-word dwell in which the coarse detector flags a ring below rate/2. Coarse lock "
            "needs eight dwells (256 words) in a row without a flag and at least 16 '0101' patterns in "
            "them. The fine loop then moves 1/128 of a code for each event of the rotational fine "
            "detector, and frequency lock needs 64 words (1024 UI) with no move, at least 128 "
            "transitions and at least 85 % of them in the detector's state bin. At frequency lock "
            "fcode freezes at its nearest integer and the remainder moves into the integral "
            "accumulator. The phase loop then starts at a proportional step of IF/80 and halves it "
            "every 1024 words to IF/1280, where the lane tracks. In the model the lane reached "
            f"tracking {span(lock)} UI after power-on, and at 1.25 Gb/s it froze at codes "
            + ", ".join(f"{fmt(codes[k])} ({c[k]})" for k in range(len(c))) + ".",
            "",
            "The training trace shows fcode, the fine detector's events, the lock flags and pstep "
            "against UI in a model run at 0.5 Gb/s:",
            "",
            "![Training trace](training_trace.png)",
            "",
            "### Tracking", "",
            "While tracking, the integral path alone follows the frequency. Each word adds the late "
            "minus early count times 2^ki to the integral accumulator, whose delta-sigma modulator "
            "drives icode. When the accumulator passes 96 icode codes (or falls below 32), fcode moves "
            "one code toward it and the accumulator moves back by k_fi for a move up or k_fi_down for a "
            "move down, both as 512-word ramps, the integral share LOOP.ramp_lag words after the "
            "frequency share so that both reach the ring together through the frequency DAC's filter. "
            "The banded DAC's steps differ from code to code, so the "
            "host must keep LOOP.k_fi and LOOP.k_fi_down at the weights of the steps up and down from "
            "the frozen code. These are ln(f[c+1]/f[c]) over the icode gain at c, from the corner's "
            "ring table. During the fine search the host reads fcode about every 500 UI, and when the "
            "last eight reads span two neighbouring codes c and c+1 it writes k_fi of c and k_fi_down "
            "of c+1. After lock, and after every re-centring, it writes the weights of the new code. "
            "None of this needs the data rate.",
            "",
            "### Loss of lock and flags", "",
            "In phase and tracking the sequencer restarts from code 0 when the integral accumulator "
            "reaches either end, when 256 or more transitions fall between the data and acquisition "
            "samples in 1024 words, or when 1024 words carry transitions but no isolated bit ('010' or "
            "'101'), which a halved input rate or a harmonic lock produces. 256 words without a data "
            "transition set no_data and hold the search at code 0. A rate above the ring's reach sets "
            "the sticky over_range after more than half of 64 dwells at code 127 carry a flag, or when the "
            "fine search at code 127 sees a flag in 28 of 32 dwells. At code "
            "0, eight dwells without a flag while at least 8 transitions arrive mean the ring's "
            "lowest frequency is above rate/2, so under_range is set and the sequencer holds. It "
            "re-tests every 1024 words and starts again once the detector flags. The sticky flags survive "
            "restarts and are cleared by rst_n or by writing a one to their bit in FLAGS.",
            "",
            "Note that an input idling at 0 V differential is not seen as no data. The untrimmed "
            "sampler offsets and noise keep the data samples toggling, and the logic sets under_range "
            "instead. Loss of signal must then come from the driving module, either as a squelched "
            "output at a static level, which sets no_data within 256 words, or as its own "
            "loss-of-signal output to the host.",
            "",
        ]

    def ports(self):
        pins = macro_pins(os.path.join(ROOT, "spice", "wavkeel_rx.sp"))
        lines = ["## Ports", "", "### Receiver macro (wavkeel_rx)", "",
                 "| Pin | Direction | Description |", "|---|---|---|"]
        for pin in pins:
            base = pin.split("[")[0]
            if base not in MACRO_PINS:
                raise DatasheetError(f"the macro's pin {pin} has no description in the generator")
            direction, text = MACRO_PINS[base]
            lines.append(f"| {pin} | {direction} | {text} |")
        lines += ["", "### Logic (wk_logic)", "",
                  "| Port | Direction | Width | Clock | Description |", "|---|---|---|---|---|"]
        for name, direction, width in logic_ports(os.path.join(ROOT, "rtl", "wk_logic.sv")):
            if name not in LOGIC_PORTS:
                raise DatasheetError(f"the logic's port {name} has no description in the generator")
            clock, text = LOGIC_PORTS[name]
            bits = 1 if not width else int(width[1:-1].split(":")[0]) + 1
            lines.append(f"| {name} | {direction} | {bits} | {clock} | {text} |")
        lines += ["",
                  "The logic's fcode, icode, pstep, pd_en, cfd_en, cfd_clr and acq_en drive the macro's "
                  "pins of the same names, and the macro's dout, eout, xout, wclk and fc_up feed the "
                  "logic. rstb starts the demux dividers from a known state, and the lane testbench "
                  "holds it low for the first 2 ns.", ""]
        return lines

    def register_map(self):
        table = registers(os.path.join(ROOT, "doc", "logic.md"), os.path.join(ROOT, "rtl", "wk_regs.sv"))
        return ["## Registers", "",
                "The registers are on an APB bus on pclk, 32 bits wide, with pready always 1. An access "
                "to an unlisted address returns 0 with pslverr, and unlisted fields read 0. Controls and "
                "status cross to the word clock by handshakes, so no access waits and a status read is a "
                "few word clocks old. More than three commands of one kind within one handshake can be "
                "lost. presetn resets the registers below to their reset values, and rst_n alone resets "
                "the sticky flags.", "", *table, ""]

    def limits(self):
        report, values = self.report, self.values
        spec_names = self.config["locked"]
        own = {r["name"] for r in self.config["rows"]} - spec_names
        spec_lines, spec_unmet = limits_table(self.config, report, values, self.pending, self.rundir, spec_names)
        own_lines, own_unmet = limits_table(self.config, report, values, self.pending, self.rundir, own)
        verdict = VERDICTS.get(report["verdict"], f"ended SIGNOFF {report['verdict']}")
        lines = ["## Limits", "",
                 f"Every row of the specification at each corner, as the last run judged it. That run "
                 f"{verdict}. The transistor lane carries {span([v.value for v in need(values, 'prbs7_bits')])} "
                 "bits of PRBS7 a corner, which proves no low error rate, and the model's estimate "
                 "follows under Error-rate estimate. Several figures at one corner are given for the rates in the "
                 "row's name, in that order, and n/a marks a corner that the row does not cover.", "",
                 *spec_lines, ""]
        lines += ["The project's own rows, from the design review and the logic bench:", "", *own_lines, ""]
        unmet = spec_unmet + own_unmet
        if unmet:
            lines += ["Rows not met or not in this run, with the reason on the pending list:", "",
                      *unmet_list(unmet, self.corners), ""]
        lines += [f"![Eye at the sampler inputs, {c}](eye_{c}.png)" for c in self.corners]
        lines += [""]
        lines += self.ring_core()
        return lines

    def ring_core(self):
        checks = self.core_report["checks"]
        core_rows, core_unmet = limits_table(self.core_config, self.core_report, self.core_values,
                                             self.pending, self.coredir,
                                             {r["name"] for r in self.core_config["rows"]})
        items = {}
        for group in ("drc", "lvs", "pex"):
            found = checks.get(group, {}).get("items", [])
            if not found:
                raise DatasheetError(f"the ring core's run has no {group} result")
            items[group] = found[0]
        area = self.core_report["figures"]["wk_ring_core.area_um2"]
        wiring = self.core_report["figures"].get("wk_ring_core.wiring_fF")
        if wiring is None:
            raise DatasheetError("the ring core's run has no wk_ring_core.wiring_fF")
        verdict = VERDICTS.get(self.core_report["verdict"], f"ended SIGNOFF {self.core_report['verdict']}")
        drc = "no violation" if items["drc"]["status"] == "pass" else items["drc"]["text"]
        lvs = items["lvs"]["text"] if items["lvs"]["status"] == "pass" else "LVS failed: " + items["lvs"]["text"]
        lines = ["### Drawn ring core", "",
                 f"The ring core is drawn in Magic from the kit's device generators. Its own run {verdict}: "
                 f"DRC {drc}, LVS {lvs}, {fmt(area)} µm², and {wiring:.1f} fF of extracted wiring. "
                 "Alone on its clock buffers, fed with the corner's code-0 and code-127 currents:", "",
                 *core_rows, ""]
        if core_unmet:
            lines += unmet_list(core_unmet, self.core_config["corners"]) + [""]
        lines += ["At ss the code-127 current holds the common-mode state ph0 = ph180 high, ph90 = ph270 low, "
                  "and the ring does not start from it (a copy of the ring core bench with that case, at ss); in "
                  "use the ring starts at code 0 and the code climbs while it runs, so a bench must start the "
                  "ring with a differential kick or from a lower code.", ""]
        lines += ["![Ring core layout](ring_core_layout.png)", ""]
        lines += self.crossed()
        return lines

    def crossed(self):
        rows, unmet = limits_table(self.cross_config, self.cross_report, self.cross_values, self.pending,
                                   self.crossdir, {r["name"] for r in self.cross_config["rows"]})
        verdict = VERDICTS.get(self.cross_report["verdict"], f"ended SIGNOFF {self.cross_report['verdict']}")
        lines = ["### Clock generator at the crossed corners", "",
                 "The locked corners pair slow transistors with heat and fast ones with cold. The "
                 "configuration signoff/wk_crossed.toml runs the ring bench, with the extracted ring core, "
                 "at the crossings where the clock generator's range binds: "
                 + ", ".join(self.corner_conditions(CROSSED_CONFIG))
                 + f". Its run {verdict}. The lane has not been run at these corners "
                 "(signoff/pending crossed_lane).", "", *rows, ""]
        if unmet:
            lines += unmet_list(unmet, self.cross_config["corners"]) + [""]
        return lines

    def error_rate(self):
        import bathtub
        import run as model_run
        try:
            results = {c: bathtub.bathtub(bathtub.corner_params(self.rundir, c)) for c in self.corners}
        except bathtub.BathtubError as err:
            raise DatasheetError(f"bathtub: {err}") from err
        first = results[self.corners[0]]
        widths = ", ".join(f"{r['width_ui']:.2f} UI ({r['width_ui'] / bathtub.RATE * 1e12:.0f} ps) at {c}"
                           for c, r in results.items())
        ring_ui = [r["ring_jitter_ui"] for r in results.values()]
        ring_ui = f"{min(ring_ui):.3f} to {max(ring_ui):.3f}"
        bits = span([v.value for v in need(self.values, "prbs7_bits")])
        return [
            "## Error-rate estimate", "",
            f"ngspice's devices are silent in transient and a lane run checks {bits} bits, so the "
            "error rate is an estimate of the model. It is a statistical eye of the channel and CTLE "
            "step response that the lane run measured at each corner, at 1.25 Gb/s with independent "
            "random bits, with the noise and jitter of the model's budget: "
            f"{model_run.RJ_UI:g} UI rms random jitter on the input, {first['noise_v'] * 1e3:g} mV rms "
            f"of sampler noise, and {model_run.RING_JITTER_S * 1e12:g} ps rms of ring jitter a period, "
            f"which amounts to {ring_ui} UI rms over the loop's time constant. The jitter is applied to "
            "the sampling instant as one Gaussian, and the sampler offset is left out (its 3σ from the "
            "mismatch run is in the limits). The eye is open below an error rate of 1e-12 over "
            f"{widths}.",
            "",
            "![Bathtub, model estimate](bathtub.png)",
            "",
        ]

    def jitter_tolerance(self):
        row = next((r for r in self.config["rows"] if r["name"] == "jtol_mask"), None)
        if row is None:
            raise DatasheetError(f"{CONFIG} has no row jtol_mask")
        status, reason = row_status(row, self.report, self.values, self.pending)
        cells = row_cells(need(self.values, "jtol_mask"), self.corners)
        failed = ", ".join(f"{cells[c]} at {c}" for c in self.corners)
        verdict = f"{status}, {reason}" if reason else status
        lines = ["## Jitter tolerance", "",
                 "The model's tolerance of sinusoidal jitter is judged in the last run at the mask's "
                 "amplitude of 0.3 UIpp, at rate/2000 and rate/20 at 1.25 Gb/s with PRBS7 and PRBS31 "
                 "on 0.05 UI rms random jitter. A point fails when it restarts or counts a PRBS error "
                 f"in 200k UI of tracking. Points failed: {failed}, of 4 a corner (row jtol_mask, "
                 f"{verdict}).", ""]
        path = os.path.join(ROOT, "doc", "jtol.md")
        if os.path.isfile(path):
            lines += ["The scan of every tone, from the recorded result of `make jtol`:", "", *record(path), ""]
        else:
            lines += ["The scan of every tone is not in this tree: `make jtol` has no recorded result.", ""]
        return lines

    def records(self):
        lines = []
        for title, name, maker in RECORDS:
            lines += [f"## {title}", ""]
            path = os.path.join(ROOT, "doc", name)
            if os.path.isfile(path):
                lines += [f"From the recorded result of {maker}:", "", *record(path), ""]
            else:
                lines += [f"Not in this run: {maker} has no recorded result in this tree.", ""]
        return lines

    def lower_band(self):
        note = design_note(os.path.join(ROOT, "doc", "design-notes.md"), r"lower band")
        pending = self.pending.get("lane_low")
        low, _ = self.ring_span()
        worst = max(low, key=low.get)
        floor = 2 * low[worst] / 1e3
        if note is None:
            built = "not in this run"
            reason = (f"rates below twice the ring's code-0 frequency ({floor:.3f} Gb/s at {worst}) "
                      "need it")
        else:
            heading, body = note
            built = f"{body} (design notes, \"{heading}\")"
            reason = f"rates below twice the ring's code-0 frequency ({floor:.3f} Gb/s at {worst})"
        if pending:
            reason += f". Pending: {pending}"
        return f"| Lower band | none | {built} | {reason} |"

    def changes(self):
        low, high = self.ring_span()
        tt = self.corners[0]
        ratio = high[tt] / low[tt]
        linear = (ratio - 1) / 127 * 100
        spread = span([v.value for v in need(self.values, "ring_f00_spread")])
        alpha = [self.ring_figure(k, n) for k in self.corners for n in ("alpha_min", "alpha_max")]
        startup = ", ".join(f"{fmt(v.value)} at {v.corner}" for v in need(self.values, "ring_startup"))
        core_start = ", ".join(f"{fmt(v.value)} at {v.corner}" for v in need(self.core_values, "ring_core_start"))
        rows = [
            "| Process and rate | 65 nm CMOS, 2 to 8 Gb/s at 1.2 V | SKY130 at 1.8 V, 0.5 to 1.25 Gb/s, "
            "ring at 250 to 625 MHz | the specification |",
            "| Fine frequency detector | events on '0101' patterns only, from the four half-rate phases "
            "| rotational detector on three sampling positions a UI (D, X and E), with two acquisition "
            "samplers on CK45 and CK225 from a phase interpolator, a three-transition debounce and a "
            "state bin. Frequency lock also needs 128 transitions and 85 % of them in the state bin "
            "| at half rate with four phases a slip of half a UI reads the same whether the ring is fast "
            "or slow on random data, so the published detector gave no net event below the target and "
            "declared lock 0.7 to 2 % off (design review R1, S1). Beyond about ±12 % a quiet window "
            "comes with the error unchanged, and the state-bin rule rejects it (S5) |",
            "| Coarse lock | the flag low for 1024 consecutive rising data transitions | one code a "
            "32-word dwell, with sticky detector flags cleared by cfd_clr, and coarse lock after eight "
            "dwells without a flag and at least 16 '0101' patterns | the DAC's filter settles within a "
            "dwell, and a quiet window counts only while data arrives. Otherwise a lost input at "
            "power-on reads as lock at code 0 (R10) |",
            "| Proportional current | IP = 0, IP0 or 2·IP0 with IP0 = IF/80 | a standing IF/80 at every "
            "step, with two slices steering ±IP0/2 about it, and IP0 halved four times from IF/80 to "
            "IF/1280 for tracking | switching the whole current moved the ring's centre frequency by "
            "1.1 % by the fourth halving, so the phase walked 10 UI or more (R2). The run gives "
            f"{spread} % across the steps (row ring_f00_spread) |",
            "| Frequency loop in tracking | the fine loop stays on beside the phase loop | fcode freezes "
            "at lock with its remainder moved into the integral accumulator, and the integral path "
            "alone tracks | a locked edge sits on the E sample, the boundary of two bins, where the "
            "rotational detector flickers, and a dithered 1.2 % code step would cut the bandwidth "
            "ratio to 0.68 (R4) |",
            "| Integral DAC re-centring | none | fcode moves one code and the integral accumulator moves "
            "back by k_fi or k_fi_down when it passes 3/4 of its range, as 512-word ramps with the integral "
            "share delayed by the frequency DAC filter's lag | supply and "
            "temperature drift after lock can exceed the integral DAC's ±3.1 % (S3). Two weights are "
            "needed because the banded DAC's steps differ, and one weight lost lock in the -40 to 85 °C "
            "drift case (design notes, Logic) |",
            "| Integral gain | not stated | reset ki = 1, with the integral zero at about 0.11 of the "
            "tracking bandwidth | with ki = 4 the jitter transfer peaked 6.9 dB at 1.25 Gb/s (design "
            "notes, Logic) |",
            f"| Frequency DAC | 7-bit R-2R DAC and RC filter | banded 7-bit DAC with nearly equal "
            f"relative steps | a linear DAC over the same span ({ratio:.2f} at {tt}) would step "
            f"{linear:.1f} % at code 0, over the 1.5 % limit |",
            "| Ring current node | three current sources into the ring | the currents meet at an NMOS "
            "diode node with about 12 Ω in its source, mirrored into each stage's tails, the bottom "
            "tail 1.25 times the top | a ring fed directly, whose supply node rises with its current, "
            "gives α of only 0.6 to 0.8, and the bandwidth scales with α. The run gives α of "
            f"{span(alpha)} |",
            "| Start-up and restart | the ring starts at its lowest frequency and steps up until it "
            "exceeds the target | every start and every loss of lock begins at code 0 after 16 words "
            "for the DAC to settle, with range tests at codes 0 and 127 that set sticky flags and "
            "accumulators that never wrap. The ring must start at code 0 from any state within 200 ns "
            "| the fine detector captures only about ±8 %, so only the coarse search from below brings "
            "the ring within it (S5), and a rate outside the ring's range must time out with a flag "
            "(R6, S4, S7, S9). The drawn ring core starts alone "
            f"(ring_core_start {core_start}), but with the current DACs it does not yet (ring_startup "
            f"{startup}, listed under Limits) |",
            "| Loss of lock | not described | restart on the integral accumulator at a clamp, on 256 "
            "transitions between D and X samples in 1024 words, or on 1024 words without an isolated "
            "bit | a halved input rate or a harmonic lock otherwise delivers doubled bits (S2), and "
            "CK45 at the edge of its budget sees a few D-X transitions from random jitter alone (S8) |",
            self.lower_band(),
        ]
        return ["## Changes from the published design", "",
                "Each change from the design of Kwon et al. and its reason. R and S numbers are findings "
                "of the design review.", "", *CHANGES_HEAD, *rows, ""]

    def plots(self):
        return [
            "## Plots", "",
            "Each plot is written by a committed script. `make datasheet` writes those that come from "
            "the last run.",
            "",
            "| Plot | Written by |",
            "|---|---|",
            "| channel_loss.png | bench/channel_bench.py --post --plot, from the last run's channel "
            "bench (`make datasheet`) |",
            "| eye_tt.png, eye_ss.png, eye_ff.png | bench/plot_eye.py, from the last run's lane "
            "waveforms (`make datasheet`) |",
            "| bathtub.png | model/bathtub.py, from the last run's step responses (`make datasheet`) |",
            "| training_trace.png | `make model RATE=0.5G` |",
            "| jtol.png | model/jtol.py --report, from the jtol bench at tt, ss and ff (`make jtol`) |",
            "| ring_core_layout.png | `make layout-png` |",
            "",
        ]


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "signoff"))
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    ap.add_argument("--label", help="the run named in the first lines (default: the last run in build/signoff/)")
    args = ap.parse_args(argv)
    try:
        text = Sheet(args.run, args.label).write()
    except (DatasheetError, OSError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
