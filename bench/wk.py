"""Common code of the benches: run folder, model header, ngspice runs and their figures.

Usage: python3 bench/wk.py --header CORNER DIR
"""
import concurrent.futures
import os
import re
import resource
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = {
    # name: (process, res/cap, parameter files, vdd, temp)
    "tt": ("tt", "res_typical__cap_typical", "nom", 1.8, 27),
    "ss": ("ss", "res_high__cap_high", "high", 1.71, 85),
    "ff": ("ff", "res_low__cap_low", "low", 1.89, -40),
    # crossed corners, for runs by hand
    "ss_cold": ("ss", "res_typical__cap_typical", "nom", 1.71, -40),
    "ff_hot_low": ("ff", "res_typical__cap_typical", "nom", 1.71, 85),
    "ss_rclow": ("ss", "res_low__cap_low", "low", 1.71, 85),
    "ff_rchigh": ("ff", "res_high__cap_high", "high", 1.89, -40),
    # the crossed configuration (signoff/wk_crossed.toml): each process with its own passives,
    # at the other end of the temperature range
    "tt_cold_1v71": ("tt", "res_typical__cap_typical", "nom", 1.71, -40),
    "ss_cold_1v71": ("ss", "res_high__cap_high", "high", 1.71, -40),
    "ff_hot_1v89": ("ff", "res_low__cap_low", "low", 1.89, 85),
}
LEAVES = ["wk_bias", "wk_term", "wk_ctle", "wk_sampler", "wk_alexpd", "wk_demux",
          "wk_idac_f", "wk_idac_i", "wk_iprop", "wk_ring_core", "wk_ckbuf", "wk_cfd", "wk_pi", "wk_band"]


class BenchError(RuntimeError):
    """A simulation or a measure failed."""


def fail(msg):
    print("bench error: " + msg, file=sys.stderr)
    sys.exit(1)


class Context:
    """One bench run's corner, folder, header and cells."""

    def __init__(self, corner=None, rundir=None, behavioural=()):
        env = os.environ
        self.signoff = "SIGNOFF_HEADER" in env
        self.corner = env.get("SIGNOFF_CORNER") or corner or "tt"
        if self.corner not in CORNERS:
            raise BenchError("unknown corner " + self.corner)
        proc, rc, pr, vdd, temp = CORNERS[self.corner]
        self.vdd = float(env.get("SIGNOFF_VDD", vdd))
        self.temp = float(env.get("SIGNOFF_TEMP", temp))
        self.dir = env.get("SIGNOFF_DIR") or rundir or os.path.join(ROOT, "build", "sim", "bench", self.corner)
        os.makedirs(self.dir, exist_ok=True)
        if self.signoff:
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = os.path.join(self.dir, "cells_merged.spice")
            with open(env["SIGNOFF_NETLIST"]) as f:
                text = f.read()
            with open(self.netlist, "w") as f:
                f.write(merge_parallel(text))
            if behavioural:
                raise BenchError("behavioural stand-ins are for development runs, not sign-off")
        else:
            self.header = os.path.join(self.dir, "header.spice")
            self.netlist = os.path.join(self.dir, "cells.spice")
            self._write_header(proc, rc, pr)
            self._write_cells(behavioural)

    def _write_header(self, proc, rc, pr):
        write_header(self.header, self.corner, self.vdd, self.temp)

    def _write_cells(self, behavioural):
        beh = set(behavioural)
        unknown = beh - set(LEAVES)
        if unknown:
            raise BenchError("no behavioural stand-in for " + ", ".join(sorted(unknown)))
        out = ["* leaf cells: transistors from build/netlists, stand-ins for " + (", ".join(sorted(beh)) or "none")]
        for cell in LEAVES:
            if cell in beh:
                continue
            p = os.path.join(ROOT, "build", "netlists", cell + ".spice")
            if not os.path.exists(p):
                raise BenchError(f"{p} is missing: run `make netlists`")
            out.append(".include " + p)
        if beh:
            out.append(behavioural_cells(beh))
        with open(self.netlist, "w") as f:
            f.write("\n".join(out) + "\n")

    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


# An extracted layout lists every finger as a transistor of its own (the drawn ring core: 100
# transistors in 36 kinds).
KIT_FET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


def merge_parallel(text):
    """The netlist with the identical parallel kit transistors of each subcircuit as one instance
    of multiplicity m (and mult, their mismatch area): the same equations, evaluated once."""
    lines = text.split("\n")
    out, groups, inside = [], {}, False
    for k, line in enumerate(lines):
        words = line.split()
        if line.lower().startswith(".subckt"):
            inside, groups = True, {}
        elif line.lower().startswith(".ends"):
            inside = False
        elif (inside and len(words) > 5 and words[0][0] in "xX" and KIT_FET.match(words[5])
              and not any(w.split("=")[0].lower() in ("m", "mult") for w in words[6:])
              and not (k + 1 < len(lines) and lines[k + 1].startswith("+"))):
            key = " ".join(words[1:])
            if key in groups:
                groups[key][1] += 1
                continue
            groups[key] = [line, 1]
            out.append(groups[key])
            continue
        out.append(line)
    return "\n".join(x if isinstance(x, str) else x[0] + (f" m={x[1]} mult={x[1]}" if x[1] > 1 else "")
                     for x in out)


def behavioural_cells(cells):
    """Stand-ins for `cells`, with the shared primitives and parameters."""
    text = open(os.path.join(ROOT, "bench", "behavioural", "wk_behavioural.sp")).read()
    blocks = re.findall(r"(^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n)", text, flags=re.S | re.M)
    keep = [".param " + p for p in re.findall(r"^\.param\s+(.*)$", text, flags=re.M)]
    for body, name in blocks:
        if name in cells or name.startswith("bk_"):
            keep.append(body)
    return "\n".join(keep)


# The kit's transistors carry their model cards inside each instance; ngspice's skywaterpdk
# switch expands them about three times faster, with the same results (build/cost, tt).
NGSPICE = ["ngspice", "-D", "skywaterpdk", "-b"]


# The lanes are the longest path of a whole sign-off run. The benches that run beside them lower
# their own priority, which their simulators inherit, so that the lanes keep whole cores whenever
# more runs than cores are busy. No figure depends on it.
BESIDE_LANES = 10


def defer():
    """Lower this process's priority (and its children's) below the lanes'."""
    os.nice(BESIDE_LANES)


def clock():
    """CPU seconds of every waited-for child so far, and a wall time."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime, time.monotonic()


def spent(ctx, name, start):
    """Append a step's CPU and wall seconds since `start` to the run folder's cpu.txt."""
    cpu, wall = clock()
    record(ctx, name, cpu - start[0], wall - start[1])


_record_lock = threading.Lock()


def record(ctx, name, cpu, wall, note=""):
    with _record_lock, open(os.path.join(ctx.dir, "cpu.txt"), "a") as f:
        f.write(f"{name} {cpu:.1f} {wall:.1f}{' ' + note if note else ''}\n")


def wait_child(proc):
    """Wait for `proc`; its exit code and its own CPU seconds (threads may run several at once)."""
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, usage.ru_utime + usage.ru_stime


def run(ctx, name, deck, progress=None):
    """Run `deck` as NAME.sp and return the log. A missing 'bench-done' marker is a failure.
    progress is (label, tstop) for reports on stderr."""
    path = os.path.join(ctx.dir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log = os.path.join(ctx.dir, name + ".log")
    err = os.path.join(ctx.dir, name + ".err")
    _simulate(ctx, name, path, log, err, progress)
    return _checked(path, log, err)


def _simulate(ctx, name, path, log, err, progress):
    """ngspice on the deck; the log and stderr apart, because ngspice's notes would split echoed
    figure lines. A non-zero exit is a failure."""
    start = time.monotonic()
    with open(log, "w") as lf, open(err, "w") as ef:
        if progress is None:
            proc = subprocess.Popen(NGSPICE + [path], cwd=ctx.dir, stdout=lf, stderr=ef)
        else:
            label, tstop = progress
            proc = subprocess.Popen(NGSPICE + [path], cwd=ctx.dir, stdout=subprocess.PIPE, stderr=ef)
            shown = 0.0
            for chunk in iter(lambda: proc.stdout.read1(65536), b""):
                lf.write(chunk.decode(errors="replace"))
                ref = re.findall(rb"Reference value :\s*([-+0-9.eE]+)", chunk)
                t = float(ref[-1]) if ref else 0.0
                if t >= shown + 0.1 * tstop:
                    shown = t
                    print(f"#   {label}: {t * 1e9:.0f} of {tstop * 1e9:.0f} ns", file=sys.stderr, flush=True)
        r, cpu = wait_child(proc)
    record(ctx, name, cpu, time.monotonic() - start)
    if r != 0:
        raise BenchError(f"ngspice exited {r} on {path} (log {log}, {err})")


def _checked(path, log, err):
    text = open(log, errors="replace").read()
    errtext = open(err, errors="replace").read()
    # A singular matrix in the first Newton attempt of an operating point is recovered by gmin
    # stepping, which then reports its completion; anywhere else it is a failure.
    lines = (text + "\n" + errtext).splitlines()
    bad = [l for k, l in enumerate(lines)
           if re.search(r"(?i)\berror\b|simulation interrupted|timestep too small|singular matrix", l)
           and "no error" not in l.lower()
           and not (l.startswith("Warning: singular matrix")
                    and any("gmin stepping completed" in x for x in lines[k + 1:k + 6]))]
    if bad:
        raise BenchError(f"ngspice reported '{bad[0].strip()}' on {path} (log {log})")
    if "bench-done" not in text:
        raise BenchError(f"{path} did not reach its end (log {log})")
    return text


# Decks of one step that do not depend on each other run side by side, each ngspice on one
# thread, as many as the cores this run was given.
JOBS = max(1, len(os.sched_getaffinity(0)))


def run_all(ctx, decks):
    """run() on each (name, deck), up to JOBS at once; the logs in the same order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run, ctx, name, deck) for name, deck in decks]
        return [f.result() for f in futures]


def figures(text, prefix=""):
    """name = number lines that a deck echoed, as a dict."""
    out = {}
    for m in re.finditer(r"^[ \t]*" + re.escape(prefix) + r"([A-Za-z_][A-Za-z0-9_\.]*)[ \t]*=[ \t]*([-+0-9.eE]+|nan|inf)[ \t]*$",
                         text, flags=re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def read_wrdata(path, ncols):
    """Time and ncols value columns of a wrdata table."""
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 2 * ncols:
        raise BenchError(f"{path}: expected {2 * ncols} columns, got {d.shape}")
    return d[:, 0], d[:, 1::2]


def crossings(t, v, level, rising=True):
    """Interpolated crossing times of `level`."""
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    frac = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def bits_source(bits, name, node_p, node_n, vdd):
    """Static logic sources for a bus, MSB first in `bits`."""
    return "".join(f"v{name}{i} {node_p}{i} 0 {vdd if b else 0}\n" for i, b in enumerate(bits))


def code_bits(code, width):
    return [(code >> i) & 1 for i in range(width)]


def write_header(path, corner, vdd=None, temp=None, seed=1, mismatch=0):
    """Model header of a corner for runs by hand."""
    if corner not in CORNERS:
        raise BenchError("unknown corner " + corner)
    proc, rc, pr, vdd0, temp0 = CORNERS[corner]
    vdd = vdd0 if vdd is None else vdd
    temp = temp0 if temp is None else temp
    m = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    lines = [f"* {corner}", f".param MC_MM_SWITCH={mismatch:d}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {m}/continuous/parameters_fet_{proc}.spice",
             f".include {m}/continuous/parameters_res_{pr}.spice",
             f".include {m}/continuous/parameters_cap_{pr}.spice"]
    for f in ("models_global", "models_fet", "models_bjt", "models_diodes",
              "models_resistors", "models_capacitors"):
        lines.append(f".include {m}/continuous/{f}.spice")
    lines += [f".include {m}/corners/{proc}.spice",
              f".include {m}/corners/{proc}/specialized_cells.spice",
              f".include {m}/rescap/{rc}.spice", f".include {m}/rescap/{rc}__lin.spice",
              f".option seed={seed:d}", f".temp {temp:g}", f".param vdd={vdd:g}",
              ".include " + os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref",
                                         "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="write a corner's model header as DIR/header.spice")
    ap.add_argument("--header", nargs=2, metavar=("CORNER", "DIR"), required=True)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--mismatch", type=int, choices=(0, 1), default=0)
    a = ap.parse_args(argv)
    corner, folder = a.header
    if corner not in CORNERS:
        fail(f"unknown corner {corner} (known: {', '.join(CORNERS)})")
    os.makedirs(folder, exist_ok=True)
    write_header(os.path.join(folder, "header.spice"), corner, seed=a.seed, mismatch=a.mismatch)


if __name__ == "__main__":
    main()
