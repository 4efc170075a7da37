#!/usr/bin/env python3
"""Builds the real-number model around the logic and runs its scenarios (figures as `name = number`)."""
import argparse
import concurrent.futures
import os
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import params  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
JOBS = 1
RJ_UI = 0.05
RING_JITTER_S = 1.0e-12
LOCK_WINDOW_UI = 8192
COLD_STARTS = 8
# CK45 and CK225 also at both ends of wk_pi's budget (0.25 +- 0.06 UI): four cold starts each and
# the two tones that bracket -3 dB at the nominal position, because every run starts cold and the
# acquisition is most of a run's cost
CLOCK_ENDS = (0.19, 0.31)
END_STARTS = 4
END_TONES = 2
HORIZON_UI = 1.5e6
TONES = 8
PEAK_TONES = (1 / 16000, 1 / 8000)
SJ_UI = 0.02
SETTLE_UI = 6000
JTF_SPAN_UI = 262144
LANE_SETTLE_BITS = 40
LANE_CHECK_BITS = 127

# register map of the logic
REG_CONTROL = 0x00
BIT_HOLD_FLL = 0x01
BIT_RESTART = 0x02
REG_LOOP = 0x04
KI_RESET = 1
REG_PRBS = 0x08
BIT_PRBS_ON = 0x01
BIT_PRBS31 = 0x02
BIT_PRBS_CLEAR = 0x10
REG_PRBS_ERRORS = 0x0C
REG_FLAGS = 0x10
REG_STATUS = 0x14
BIT_STATUS_PRBS_LOCKED = 0x40
BIT_STATUS_BAND = 0x80
REG_BAND = 0x18
BAND_MODES = {"auto": 0, "upper": 1, "lower": 2}

COLUMNS = ("t", "period", "phase", "sj", "state", "fcode", "icode", "pstep", "freq_lock",
           "tracking", "no_data", "over_range", "under_range", "ff_up", "ff_dn", "pd_en",
           "acq_en", "f_ring", "vdd", "fc_up", "band")


class ModelError(Exception):
    pass


def logic_sources(path):
    if not os.path.isfile(path):
        raise ModelError(f"logic source {path} not found")
    folder = os.path.dirname(os.path.abspath(path))
    files = sorted(f for f in os.listdir(folder) if f.endswith(".sv"))
    packages = [f for f in files if f.endswith("_pkg.sv")]
    return [os.path.join(folder, f) for f in packages + [f for f in files if f not in packages]]


BINARY = os.path.join(ROOT, "build", "model", "wk_model")
LOGIC = os.path.join(ROOT, "rtl", "wk_logic.sv")


def sources(logic=LOGIC):
    return ([os.path.join(ROOT, "model", "wk_model.sv")] + logic_sources(logic)
            + [os.path.join(ROOT, "model", "main.cpp")])


def compile_model(folder, logic=LOGIC):
    """Verilator build of the model and the logic as FOLDER/wk_model (make model-build)."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    files = sources(logic)
    obj = os.path.join(folder, "obj")
    cmd = ["verilator", "--cc", "--exe", "--build", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "--top-module", "wk_model", "-Mdir", obj,
           "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2", "-j", str(JOBS),
           "-o", "wk_model"] + files
    result = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "build.log"), "w") as log:
        log.write(" ".join(cmd) + "\n" + result.stdout + result.stderr)
    built = os.path.join(obj, "wk_model")
    if result.returncode != 0 or not os.path.isfile(built):
        raise ModelError(f"verilator build failed (see {folder}/build.log)")
    # the objects take about 140 MB, so only the binary is kept
    binary = os.path.join(folder, "wk_model")
    shutil.move(built, binary)
    shutil.rmtree(obj)
    return binary


def built_binary(path=BINARY, logic=LOGIC):
    """The model's binary from `make model-build`, refused when missing or older than a source."""
    if not os.path.isfile(path):
        raise ModelError(f"{path} is missing: run `make model-build`")
    made = os.path.getmtime(path)
    newer = [f for f in sources(logic) if os.path.getmtime(f) > made]
    if newer:
        raise ModelError(f"{path} is older than {newer[0]}: run `make model-build`")
    return path


def loop_word(up, down, ki, lag=0):
    """LOOP register: k_fi (step up) in [6:0], ki in [10:8], k_fi_down in [22:16], ramp_lag in
    [28:24]."""
    def weight(k):
        return min(127, max(1, int(round(k))))
    return weight(up) | ki << 8 | weight(down) << 16 | min(31, max(0, int(lag))) << 24


class Runner:
    def __init__(self, work, binary, model_text, p, ki=KI_RESET, ring_jitter=RING_JITTER_S,
                 keep_logs=False):
        self.work, self.binary, self.model_text = work, binary, model_text
        self.keep_logs = keep_logs
        self.ki = ki
        up, down = params.recentre_weights(p)
        lags = params.ramp_lags(p)
        self.loops = [loop_word(u, d, ki, g) for u, d, g in zip(up, down, lags)]
        self.loop_table = os.path.join(work, "loop_table.txt")
        with open(self.loop_table, "w") as out:
            out.write("".join(f"{w:08x}\n" for w in self.loops))
        self.ring_jitter = ring_jitter
        self.count = 0

    def run(self, name, plus, bus=(), dlog=False, band="auto"):
        """One scenario; returns the log as a dict of columns, the bus reads and end_band. A band
        other than auto is written to BAND at the start; a forced run (force=1) samples on the
        divided ring when band is lower."""
        if band not in BAND_MODES:
            raise ModelError(f"band {band!r}: auto, upper or lower expected")
        self.count += 1
        base = os.path.join(self.work, f"{self.count:03d}_{name}")
        args = [self.binary, f"+params={self.model_text}", f"+log={base}.log",
                f"+ring_jitter={self.ring_jitter}", f"+host_loop={self.loop_table}"]
        args += [f"+{k}={v}" for k, v in plus.items()]
        if plus.get("force"):
            args.append(f"+fband={int(band == 'lower')}")

        # the host knows no rate, so it starts from the word of code 0, where the search starts;
        # the main replaces it from the codes it reads during the fine search
        loop = self.loops[0]
        args += [bus_write(0, REG_LOOP, loop), bus_read(0, REG_LOOP)]
        if band != "auto":
            args.append(bus_write(0, REG_BAND, BAND_MODES[band]))
        args += list(bus)
        if dlog:
            args += ["+dlog=1", f"+dlogfile={base}.dsamples"]
        result = subprocess.run(args, capture_output=True, text=True)
        with open(base + ".out", "w") as out:
            out.write(" ".join(args) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0 or "end_ui" not in result.stdout:
            raise ModelError(f"model run {name} failed (see {base}.out)")
        reads = []
        for line in result.stdout.splitlines():
            if line.startswith("apb_read"):
                _, ui, addr, data = line.split()
                reads.append((float(ui), int(addr, 16), int(data, 16)))
        # the loop register read back guards the register map
        if not reads or reads[0][1:] != (REG_LOOP, loop):
            raise ModelError(f"model run {name}: loop register did not read back {loop:#x} "
                             f"(register map of the logic changed?)")
        data = np.loadtxt(base + ".log", ndmin=2) if os.path.getsize(base + ".log") else np.zeros((0, len(COLUMNS)))
        if data.shape[0] == 0:
            raise ModelError(f"model run {name} logged nothing (see {base}.out)")
        log = {c: data[:, i] for i, c in enumerate(COLUMNS)}
        if dlog:
            log["dsamples"] = np.loadtxt(base + ".dsamples", ndmin=2)
        log["reads"] = reads
        log["end_band"] = int(end_band(result.stdout))
        log["host_writes"] = [line.split()[1:] for line in result.stdout.splitlines()
                              if line.startswith("host_loop")]
        log["host_search"] = [line.split()[1:] for line in result.stdout.splitlines()
                              if line.startswith("host_search")]
        if not self.keep_logs:
            os.remove(base + ".log")
            if dlog:
                os.remove(base + ".dsamples")
        return log

    def many(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = [pool.submit(self.run, *job) for job in jobs]
            return [f.result() for f in futures]


def end_band(text):
    for line in text.splitlines():
        if line.startswith("end_band"):
            return int(line.split()[1])
    raise ModelError("model printed no end_band")


def bus_write(ui, addr, data, relative=False, from_lock=False):
    return f"+apb{'l' if from_lock else 't' if relative else ''}={ui}:{addr:x}:{data:x}"


def bus_read(ui, addr, relative=False, from_lock=False):
    return f"+apbr{'l' if from_lock else 't' if relative else ''}={ui}:{addr:x}"


def cold_starts(runner, p, rate, hold, band="auto", count=COLD_STARTS, clocks=None, horizon=HORIZON_UI):
    """Cold starts whose rates cover one code step about rate, PRBS7 and PRBS31, varied phases and
    seeds; each log's end_band (and band column) tells the band it ended in. clocks = (x45, x225)
    in UI, or the parameters' own; a start that has not stopped by horizon UI ends there."""
    target = params.expected_band(p["f_code"], rate, band)
    step = params.step_pct(p, params.code_for_rate(p["f_code"], rate, target))
    jobs, rates = [], []
    for j in range(count):
        r = rate * (1 + (j - (count - 1) / 2) / count * step)
        rates.append(r)
        plus = {"rate": r, "seed": 11 + 7 * j, "poly": 7 if j % 2 == 0 else 31,
                "phase": j / count, "rj": RJ_UI, "max_ui": horizon}
        if clocks:
            plus["x45"], plus["x225"] = clocks
        bus = []
        if hold:
            bus.append(bus_write(0, REG_CONTROL, BIT_HOLD_FLL))
            plus["stop_lock_ui"] = LOCK_WINDOW_UI + 2048
        else:
            plus["stop_track_ui"] = 4096
        tag = f"_x{clocks[0]:g}" if clocks else ""
        jobs.append((f"start{j}_{'hold' if hold else 'track'}{tag}", plus, bus, False, band))
    return rates, runner.many(jobs)


def lane_eye(runner, p, rate, code, band=params.UPPER):
    """Eye at the lane's conditions: code fixed, DSM off, icode 64, pstep 0, aligned, no RJ."""
    nbits = LANE_SETTLE_BITS + LANE_CHECK_BITS + 8
    plus = {"rate": rate, "poly": 7, "seed": 1, "rj": 0.0, "force": 1, "fcode": code,
            "icode": 64, "pstep": 0, "pd_en": 1, "acq_en": 0, "phase": 0.5,
            "max_ui": nbits}
    log = runner.run("lane_eye", plus, dlog=True, band="lower" if band == params.LOWER else "auto")
    samples = log["dsamples"]
    times = np.concatenate([samples[:, 0], samples[:, 3]])
    volts = np.concatenate([samples[:, 1], samples[:, 4]])
    return measure.eye_height(times, volts, rate, measure.t50(p), prbs7_bits(nbits + 16),
                              LANE_SETTLE_BITS, LANE_CHECK_BITS)


def prbs7_bits(n, seed=0x7F):
    state, out = seed, []
    for _ in range(n):
        b = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | b) & 0x7F
        out.append(b)
    return out


def majority_band(logs):
    bands = [log["end_band"] for log in logs]
    return int(2 * sum(bands) > len(bands))


def starts_at(runner, p, rate, band, count, clocks):
    """freq_err_ppm, harmonic_locks, failed_starts and lock_ui of count cold starts (each held and
    each tracking) at one position of the acquisition clocks; with the rates, errors, lock times
    and tracking logs."""
    rates, hold_logs = cold_starts(runner, p, rate, True, band, count, clocks)
    errors = [measure.freq_error_ppm(log, r, LOCK_WINDOW_UI) for r, log in zip(rates, hold_logs)]
    rates_t, track_logs = cold_starts(runner, p, rate, False, band, count, clocks)
    harmonic = sum(measure.harmonic(a, r) or measure.harmonic(b, r)
                   for a, b, r in zip(hold_logs, track_logs, rates))
    lock = [measure.lock_ui(log, r) for log, r in zip(track_logs, rates_t)]
    figures = {"freq_err_ppm": measure.worst(errors), "harmonic_locks": harmonic,
               "failed_starts": sum(e >= measure.FAILED for e in errors), "lock_ui": measure.worst(lock)}
    return figures, rates, errors, lock, track_logs


def tones_at(runner, rate, band, tones, clocks, tag):
    """|H| at each tone from its own cold start, tracking at IF/1280."""
    jobs = []
    for k, f in enumerate(tones):
        periods = max(8, int(np.ceil(JTF_SPAN_UI * f / rate)))
        span_ui = periods * rate / f
        plus = {"rate": rate, "seed": 5, "poly": 7, "rj": RJ_UI, "sj": SJ_UI, "sj_hz": f,
                "relative": 1, "sj_delay": SETTLE_UI, "max_ui": HORIZON_UI,
                "stop_track_ui": SETTLE_UI + span_ui + 64}
        if clocks:
            plus["x45"], plus["x225"] = clocks
        jobs.append((f"jtf{k}{tag}", plus, (), False, band))
    return [measure.jtf_gain(log, rate, f, SETTLE_UI) for f, log in zip(tones, runner.many(jobs))]


def end_tones(tones, gains, rate):
    """The END_TONES tones about the pair that brackets -3 dB at the nominal position (every tone
    when none does)."""
    ratio = measure.bandwidth_ratio(tones, gains, rate)
    if ratio <= 0:
        return list(tones)
    below = int(np.flatnonzero(np.asarray(tones) <= ratio * rate / 1000)[-1])
    first = min(max(0, below - (END_TONES - 2) // 2), len(tones) - END_TONES)
    return list(tones[first:first + END_TONES])


def jtf_distance(ratio):
    """How far a jtf_bw_ratio lies from 1, as a ratio (0, a slip or no bracket, is the furthest)."""
    return float("inf") if ratio <= 0 else abs(np.log(ratio))


def mode_model(runner, p, rate, trace, band="auto"):
    nominal = (p["x45_ui"], p["x225_ui"])
    figures, rates, errors, lock, track_logs = starts_at(runner, p, rate, band, COLD_STARTS, None)
    ended = majority_band(track_logs)
    worst_at = {k: nominal[0] for k in ("freq_err_ppm", "harmonic_locks", "failed_starts", "lock_ui",
                                        "jtf_bw_ratio")}

    # the bandwidth comes from the eight tones; the integral zero lies near rate/10000, so the
    # peak is looked for over two lower tones as well
    tones = rate / 4000 * 16.0 ** (np.arange(TONES) / (TONES - 1))
    low = rate * np.array(PEAK_TONES)
    every = np.concatenate([low, tones])
    gains_all = tones_at(runner, rate, band, every, None, "")
    gains = gains_all[len(low):]
    figures["jtf_bw_ratio"] = measure.bandwidth_ratio(tones, gains, rate)
    figures["jtf_peak_db"] = measure.peak_db(gains_all)
    for j, (r, e) in enumerate(zip(rates, errors)):
        print(f"# start {j}: rate {r / 1e9:.5f} Gb/s, error {e:.0f} ppm, lock {lock[j]:.0f} UI, "
              f"band {track_logs[j]['end_band']}")
    for f, g in zip(every, gains_all):
        print(f"# tone {f / rate * 1000:.3f} x rate/1000: |H| = {g if g is not None else float('nan'):.4f}")

    # CK45 and CK225 at the ends of their budget: the worst of each figure over the positions
    for x in CLOCK_ENDS:
        near = end_tones(tones, gains, rate)
        at, rates_x, errors_x, lock_x, _ = starts_at(runner, p, rate, band, END_STARTS, (x, x))
        gains_x = tones_at(runner, rate, band, near, (x, x), f"_x{x:g}")
        at["jtf_bw_ratio"] = measure.bandwidth_ratio(near, gains_x, rate)
        if at["jtf_bw_ratio"] <= 0 and all(g is not None for g in gains_x):
            # -3 dB left the nominal pair: the other tones too
            rest = [f for f in tones if f not in near]
            gains_x = gains_x + tones_at(runner, rate, band, rest, (x, x), f"_x{x:g}_rest")
            near = near + rest
            at["jtf_bw_ratio"] = measure.bandwidth_ratio(near, gains_x, rate)
        for key in ("freq_err_ppm", "harmonic_locks", "failed_starts", "lock_ui"):
            if at[key] > figures[key]:
                figures[key], worst_at[key] = at[key], x
        if jtf_distance(at["jtf_bw_ratio"]) > jtf_distance(figures["jtf_bw_ratio"]):
            figures["jtf_bw_ratio"], worst_at["jtf_bw_ratio"] = at["jtf_bw_ratio"], x
        print(f"# CK45 at {x:g} UI: " + ", ".join(f"{k} {v:.6g}" for k, v in at.items()))
        for j, (r, e) in enumerate(zip(rates_x, errors_x)):
            print(f"#   start {j}: rate {r / 1e9:.5f} Gb/s, error {e:.0f} ppm, lock {lock_x[j]:.0f} UI")
        for f, g in zip(near, gains_x):
            print(f"#   tone {f / rate * 1000:.3f} x rate/1000: |H| = {g if g is not None else float('nan'):.4f}")

    figures["eye_mvppd"] = lane_eye(runner, p, rate, params.code_for_rate(p["f_code"], rate, ended),
                                    ended)
    figures["band"] = ended
    for key, x in worst_at.items():
        figures[f"{key}_x45_ui"] = x
    if trace:
        plot_trace(track_logs[COLD_STARTS // 2], rate, trace)
    return figures


def mode_lane(runner, p, rate, band="auto"):
    """locked_freq_hz is the ring's own frequency, so lane_code is the code for rate/2 in the upper
    band and for rate in the lower."""
    plus = {"rate": rate, "seed": 3, "poly": 7, "rj": RJ_UI, "max_ui": HORIZON_UI,
            "stop_track_ui": LOCK_WINDOW_UI + 1024}
    log = runner.run("lane_lock", plus, band=band)
    window = measure.tracking_window(log, rate, LOCK_WINDOW_UI)
    if window is None:
        raise ModelError("lane: the model never tracked for the window at this rate")
    codes = np.unique(log["fcode"][window])
    if len(codes) != 1:
        raise ModelError(f"lane: fcode moved while tracking ({codes})")
    fcode = int(codes[0])
    icode = float(np.mean(log["icode"][window]))
    ki = params.ki_table(p)[fcode]
    locked = p["f_code"][fcode] * np.exp(ki * (icode - 64))
    code = params.nearest_code(p, locked)
    up, down = params.recentre_weights(p)
    weight = up[fcode] if icode >= 64 else down[fcode]
    ended = log["end_band"]
    return {"locked_freq_hz": locked, "fcode_frozen": fcode,
            "frac_codes": (icode - 64) / weight, "lane_code": code, "band": ended,
            "eye_mvppd": lane_eye(runner, p, rate, code, ended)}


def plot_trace(log, rate, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ui = log["t"] * rate
    fig, axes = plt.subplots(4, 1, figsize=(8, 7), sharex=True)
    axes[0].plot(ui, log["fcode"], lw=0.8)
    axes[0].set_ylabel("fcode")
    axes[1].plot(ui, log["ff_up"], lw=0.8, label="ff_up")
    axes[1].plot(ui, log["ff_dn"], lw=0.8, label="ff_dn")
    axes[1].set_ylabel("fine events (sum)")
    axes[1].legend(loc="upper left", fontsize=8)
    axes[2].plot(ui, log["freq_lock"], lw=0.8, label="freq_lock")
    axes[2].plot(ui, log["tracking"] * 0.9, lw=0.8, label="tracking")
    axes[2].set_ylabel("flags")
    axes[2].legend(loc="upper left", fontsize=8)
    axes[3].step(ui, log["pstep"], lw=0.8, where="post")
    axes[3].set_ylabel("pstep")
    axes[3].set_xlabel("UI")
    axes[0].set_title(f"training trace, {rate / 1e9:g} Gb/s, "
                      f"{'lower' if log['end_band'] else 'upper'} band")
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def rate_value(text):
    scale = {"g": 1e9, "m": 1e6, "k": 1e3}
    text = text.strip().lower()
    try:
        if text and text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a rate: {text}") from None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--params")
    ap.add_argument("--rate", type=rate_value, default=1.25e9)
    ap.add_argument("--mode", choices=("model", "lane"), default="model")
    ap.add_argument("--logic-cases", action="store_true")
    ap.add_argument("--trace")
    ap.add_argument("--binary", default=BINARY, help="the model built by `make model-build`")
    ap.add_argument("--build", metavar="DIR", help="build the model as DIR/wk_model and stop")
    ap.add_argument("--ki", type=int, default=KI_RESET, help="integral shift written at start")
    ap.add_argument("--band", choices=tuple(BAND_MODES), default="auto",
                    help="band mode written to BAND at start")
    ap.add_argument("--keep-logs", action="store_true", help="keep each run's word log")
    args = ap.parse_args()
    if args.build:
        try:
            compile_model(args.build)
        except ModelError as err:
            print(f"model: {err}", file=sys.stderr)
            return 1
        return 0
    if not args.params:
        ap.error("--params is required")
    if args.trace and (args.mode != "model" or args.logic_cases):
        ap.error("--trace goes with --mode model")
    if args.band != "auto" and args.logic_cases:
        ap.error("--band goes with --mode model or lane")
    try:
        p = params.load(args.params)
        work = os.path.join(ROOT, "build", "model", f"run_{os.getpid()}_{int(time.time())}")
        os.makedirs(work)
        text = os.path.join(work, "params.txt")
        params.write_model_text(p, text)
        runner = Runner(work, built_binary(args.binary), text, p, args.ki,
                        keep_logs=args.keep_logs)
        if args.logic_cases:
            import cases
            failures, checks = cases.run_all(runner, p)
            print(f"failures = {failures}")
            print(f"checks = {checks}")
            return 0
        if args.mode == "lane":
            figures = mode_lane(runner, p, args.rate, args.band)
        else:
            figures = mode_model(runner, p, args.rate, args.trace, args.band)
    except (params.ParamsError, ModelError, measure.MeasureError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
