"""Closed-loop cases of the logic around the model: rate changes, drift, range, no data, lock monitor."""
import os

import numpy as np

import measure
import params
import run

REACQUIRE_UI = 700e3
SETTLE_UI = 20000
DRIFT_UI = 400e3
SLOW_DRIFT_UI = 1.6e6
MONITOR_UI = 1e6
STEP_UI = 1024 * 16
FINAL_TOLERANCE = 0.01
SPARSE_S = 1e-3
LOST_WATCH_S = 200e-6
# the coarse detector's window against a ring period, about the stated accuracy of +-1 %
FIRE_RATIOS = (0.98, 0.99, 1.00, 1.01, 1.02)


def first(mask):
    hits = np.flatnonzero(mask)
    return hits[0] if len(hits) else None


def final_ratio(log, rate):
    return 2 * measure.final_frequency(log, rate) / rate


def prbs_bus(poly, read_after_ui):
    on = run.BIT_PRBS_ON | (run.BIT_PRBS31 if poly == 31 else 0)
    return [run.bus_write(0, run.REG_PRBS, on),
            run.bus_write(5000, run.REG_PRBS, on | run.BIT_PRBS_CLEAR, relative=True),
            run.bus_read(read_after_ui, run.REG_PRBS_ERRORS, relative=True),
            run.bus_read(read_after_ui + 10, run.REG_STATUS, relative=True)]


def prbs_errors(log):
    """Checker errors at the last read, or None when the checker was not locked then."""
    errors = [data for _, addr, data in log["reads"] if addr == run.REG_PRBS_ERRORS]
    status = [data for _, addr, data in log["reads"] if addr == run.REG_STATUS]
    if not errors or not status or not status[-1] & run.BIT_STATUS_PRBS_LOCKED:
        return None
    return errors[-1]


def band_at(log, index):
    return int(log["band"][index])


def rate_change(runner, name, rate0, rate1, bands=None):
    """Tracking at rate0, then rate1 with no gap: a restart, tracking again within the
    re-acquisition time, at rate1/2 (no harmonic lock); bands (before, after) are checked too."""
    plus = {"rate": rate0, "rate1": rate1, "relative": 1, "t_rate": SETTLE_UI, "seed": 21,
            "poly": 7, "rj": run.RJ_UI, "max_ui": 4e6, "stop_track_ui": 3 * SETTLE_UI}
    log = runner.run(name, plus)
    t = log["t"]
    track = first(log["tracking"] > 0)
    if track is None:
        return [("tracks before the change", False, "never tracked at the first rate")]
    band_checks = []
    if bands is not None:
        band_checks = [(f"tracking in band {bands[0]} at the first rate", band_at(log, track) == bands[0],
                        f"band {band_at(log, track)}"),
                       (f"tracking in band {bands[1]} at the second rate",
                        log["tracking"][-1] > 0 and log["end_band"] == bands[1], f"band {log['end_band']}")]
    t_change = t[track] + SETTLE_UI / rate0
    after = t > t_change
    restart = first(after & (log["state"] <= 1))
    checks = [("restart after the change", restart is not None, "")]
    again = first(after & (t > t[restart]) & (log["tracking"] > 0)) if restart is not None else None
    took = (t[again] - t_change) * rate1 if again is not None else float("inf")
    checks.append(("tracking again within 700k UI", took <= REACQUIRE_UI, f"{took:.0f} UI"))
    ratio = final_ratio(log, rate1)
    checks.append(("at rate/2, no harmonic lock", abs(ratio - 1) < FINAL_TOLERANCE,
                   f"f/(rate/2) = {ratio:.4f}"))
    return band_checks + checks


def drift(runner, name, vdd, temp, p, span_ui=DRIFT_UI):
    """Supply and temperature move while tracking: no restart, no error."""
    # The model and lane benches leave both slopes at 0 (not measured there): such figures must
    # not pass a drift case by moving nothing.
    if p["df_dvdd"] == 0 or p["df_dtemp"] == 0:
        raise run.ModelError("the block figures carry no drift slopes, so no drift case can run on them")
    span = SETTLE_UI + span_ui + SETTLE_UI
    plus = {"rate": 1.25e9, "relative": 1, "vdd0": vdd[0], "vdd1": vdd[1], "temp0": temp[0],
            "temp1": temp[1], "t_drift0": SETTLE_UI, "t_drift1": SETTLE_UI + span_ui,
            "seed": 31, "poly": 7, "rj": run.RJ_UI, "max_ui": 4e6, "stop_track_ui": span}
    log = runner.run(name, plus, prbs_bus(7, span - 2000))
    track = first(log["tracking"] > 0)
    if track is None:
        return [("tracks before the drift", False, "never tracked")]
    held = log["tracking"][track:]
    moved = (p["df_dvdd"] * (vdd[1] - vdd[0]) + p["df_dtemp"] * (temp[1] - temp[0])) * 100
    errors = prbs_errors(log)
    reached = (log["t"][-1] - log["t"][track]) * 1.25e9 >= span - 1000
    codes = log["fcode"][track:]
    path = [int(codes[0])] + [int(c) for c, b in zip(codes[1:], codes[:-1]) if c != b]
    swing = float(np.ptp(log["phase"][track:]))
    return [("ran through the drift", reached, f"ring moved {moved:+.2f} % at a fixed current"),
            ("no restart", bool(np.all(held > 0)), f"fcode {path[0]} -> {path[-1]}, "
             f"{len(log['host_writes'])} host writes of LOOP"),
            ("no phase slip", swing < measure.SLIP_UI,
             f"phase p-p {swing:.3f} UI against {measure.SLIP_UI} UI"),
            ("no bit error", errors == 0, f"prbs errors {errors}")]


def under(runner, name, rate, band="auto"):
    """Below the floor of the last band allowed: under_range set in that band, the re-testing
    hold, no lock, for 2 ms."""
    plus = {"rate": rate, "seed": 41, "poly": 7, "rj": run.RJ_UI, "max_ui": 2e-3 * rate}
    log = runner.run(name, plus, band=band)
    held = 1 if band != "upper" else 0
    return [("under_range set", log["under_range"][-1] > 0, f"{rate / 1e9:.4f} Gb/s"),
            (f"held in band {held}", log["state"][-1] == 5 and log["end_band"] == held,
             f"state {int(log['state'][-1])}, band {log['end_band']}"),
            ("no lock declared at the end", log["freq_lock"][-1] == 0, "")]


def lower(runner, name, rate, band="auto"):
    """In the lower band's reach: tracking in band 1 with the ring at the rate, no range flag."""
    plus = {"rate": rate, "seed": 45, "poly": 7, "rj": run.RJ_UI, "max_ui": 1.5e6,
            "stop_track_ui": 8192}
    log = runner.run(name, plus, band=band)
    ratio = final_ratio(log, rate)
    ring = float(np.mean(log["f_ring"][-16:])) / rate
    lock = measure.lock_ui(log, rate)
    return [("tracking in band 1", log["tracking"][-1] > 0 and log["end_band"] == 1,
             f"band {log['end_band']}, tracking after {lock:.0f} UI, fcode {int(log['fcode'][-1])}"),
            ("at rate/2, ring at the rate", abs(ratio - 1) < FINAL_TOLERANCE and abs(ring - 1) < FINAL_TOLERANCE,
             f"f/(rate/2) = {ratio:.4f}, ring/rate = {ring:.4f}"),
            ("no range flag", log["under_range"][-1] == 0 and log["over_range"][-1] == 0, "")]


def under_then_valid(runner):
    """0.1 Gb/s for 1 ms from power-on, then 1.25 Gb/s: the hold re-tests and acquires."""
    plus = {"rate": 0.1e9, "rate1": 1.25e9, "t_rate": 1e-3, "seed": 43, "poly": 7,
            "rj": run.RJ_UI, "max_ui": 1.25e6 + 1.5e6, "stop_track_ui": 8192}
    log = runner.run("under_then_valid", plus)
    before = log["t"] < 1e-3
    flagged = first(log["under_range"] > 0)
    return [("under_range set at 0.1 Gb/s", bool(np.any(log["under_range"][before] > 0)),
             f"band {band_at(log, flagged)}" if flagged is not None else ""),
            ("tracking at 1.25 Gb/s in band 0", log["tracking"][-1] > 0 and log["end_band"] == 0,
             f"band {log['end_band']}"),
            ("under_range still sticky", log["under_range"][-1] > 0, ""),
            ("at rate/2", abs(final_ratio(log, 1.25e9) - 1) < FINAL_TOLERANCE,
             f"f/(rate/2) = {final_ratio(log, 1.25e9):.4f}")]


def over(runner, p):
    """Above the ring's reach: sticky over_range, never tracking."""
    rate = 1.15 * 2 * p["f_code"][-1]
    plus = {"rate": rate, "seed": 47, "poly": 7, "rj": run.RJ_UI, "max_ui": 1.5e6}
    log = runner.run("over_range", plus)
    return [("over_range set", log["over_range"][-1] > 0, f"{rate / 1e9:.3f} Gb/s"),
            ("never tracking", not np.any(log["tracking"] > 0), "")]


def no_input(runner, level):
    plus = {"rate": 1.25e9, "idle_until": 1.0, "idle_level": level, "seed": 51, "max_ui": 300e3}
    log = runner.run(f"no_data_{'ones' if level > 0 else 'zeros'}", plus)
    return [("no_data set", log["no_data"][-1] > 0, ""),
            ("no lock", not np.any(log["freq_lock"] > 0), "")]


def data_late(runner):
    idle = 100e-6
    plus = {"rate": 1.25e9, "idle_until": idle, "seed": 53, "poly": 31, "rj": run.RJ_UI,
            "max_ui": 125e3 + 1.5e6, "stop_track_ui": 8192}
    log = runner.run("data_late", plus)
    before = log["t"] < idle
    track = first(log["tracking"] > 0)
    took = (log["t"][track] - idle) * 1.25e9 if track is not None else float("inf")
    return [("no lock while idle", not np.any(log["freq_lock"][before] > 0), ""),
            ("no_data while idle", bool(np.any(log["no_data"][before] > 0)), ""),
            ("tracking within 700k UI of the data", took <= REACQUIRE_UI, f"{took:.0f} UI")]


def monitor(runner):
    """Tracking for 1e6 UI with CK45 and CK225 at 0.31 UI: no restart, fcode constant, no error."""
    plus = {"rate": 1.25e9, "x45": 0.31, "x225": 0.31, "relative": 1, "seed": 61, "poly": 31,
            "rj": run.RJ_UI, "max_ui": 4e6, "stop_track_ui": MONITOR_UI}
    log = runner.run("ck45_late", plus, prbs_bus(31, MONITOR_UI - 2000))
    track = first(log["tracking"] > 0)
    if track is None:
        return [("tracks", False, "never tracked")]
    span = (log["t"][-1] - log["t"][track]) * 1.25e9
    errors = prbs_errors(log)
    return [("tracked 1e6 UI", span >= MONITOR_UI - 1000, f"{span:.0f} UI"),
            ("no restart", bool(np.all(log["tracking"][track:] > 0)), ""),
            ("fcode constant while tracking", len(np.unique(log["fcode"][track:])) == 1,
             f"codes {np.unique(log['fcode'][track:]).astype(int).tolist()}"),
            ("no bit error", errors == 0, f"prbs errors {errors}")]


def halvings(runner, rate):
    """From frequency lock through the four halvings of the proportional step, 8 seeds:
    no restart, no slip of 1 UI and no PRBS error from pstep 1 on."""
    jobs = []
    for j in range(8):
        poly = 7 if j % 2 == 0 else 31
        on = run.BIT_PRBS_ON | (run.BIT_PRBS31 if poly == 31 else 0)
        bus = [run.bus_write(0, run.REG_PRBS, on),
               run.bus_write(STEP_UI + 512, run.REG_PRBS, on | run.BIT_PRBS_CLEAR, from_lock=True),
               run.bus_read(4000, run.REG_PRBS_ERRORS, relative=True),
               run.bus_read(4010, run.REG_STATUS, relative=True)]
        plus = {"rate": rate, "seed": 71 + 5 * j, "poly": poly, "phase": j / 8, "rj": run.RJ_UI,
                "max_ui": 1.5e6, "stop_track_ui": 4096}
        jobs.append((f"halvings_{rate / 1e9:g}_{j}", plus, bus))
    restarts = slips = errors = untracked = 0
    for log in runner.many(jobs):
        lock = first(log["freq_lock"] > 0)
        if lock is None or log["tracking"][-1] == 0:
            untracked += 1
            continue
        restarts += bool(np.any(log["state"][lock:] <= 1))
        stepped = first(log["pstep"] >= 1)
        slips += np.ptp(log["phase"][stepped:]) >= 1.0
        errors += prbs_errors(log) != 0
    return [("all 8 starts tracking", untracked == 0, f"{untracked} not"),
            ("no restart after lock", restarts == 0, f"{restarts} restarted"),
            ("no slip of 1 UI from pstep 1", slips == 0, f"{slips} slipped"),
            ("clean PRBS from pstep 1", errors == 0, f"{errors} with errors")]


def ratio_or_none(log, rate):
    try:
        return final_ratio(log, rate)
    except measure.MeasureError:
        return None


def reacquired(log, t_change, rate1):
    """Checks of a run whose rate changed at t_change: tracking at rate1/2 within 700k UI of it,
    with no harmonic lock."""
    t = log["t"]
    again = first((t > t_change) & (log["tracking"] > 0))
    took = (t[again] - t_change) * rate1 if again is not None else float("inf")
    ratio = ratio_or_none(log, rate1)
    return [("tracking at the new rate within 700k UI", took <= REACQUIRE_UI, f"{took:.0f} UI"),
            ("at rate/2, no harmonic lock", ratio is not None and abs(ratio - 1) < FINAL_TOLERANCE,
             f"f/(rate/2) = {ratio:.4f}" if ratio is not None else "run too short")]


def coarse_drop(runner, name, rate0, rate1, t_drop):
    """Cold start at rate0, the rate drops to rate1 at t_drop while the coarse search climbs: the
    ring is left far too fast, so only the search's time-out brings it back (review T1)."""
    plus = {"rate": rate0, "rate1": rate1, "t_rate": t_drop, "seed": 81, "poly": 7, "rj": run.RJ_UI,
            "max_ui": rate0 * t_drop + REACQUIRE_UI + 20000, "stop_track_ui": 4096}
    log = runner.run(name, plus)
    t = log["t"]
    at = first(t >= t_drop)
    if at is None:
        return [("the drop comes inside the run", False, "the run ended first")]
    searching = int(log["state"][at]) == 1 and first(log["freq_lock"][:at] > 0) is None
    return [("the drop comes during the coarse search", searching,
             f"state {int(log['state'][at])} at code {int(log['fcode'][at])}")] + reacquired(log, t_drop, rate1)


def fine_window(runner, name, rate, seed):
    """Start and end (s) of the first fine search of a cold start, from a run that stops at lock."""
    plus = {"rate": rate, "seed": seed, "poly": 7, "rj": run.RJ_UI, "max_ui": 1.5e6, "stop_lock_ui": 16}
    log = runner.run(name, plus)
    fine = first(log["state"] == 2)
    lock = first(log["freq_lock"] > 0)
    if fine is None or lock is None:
        return None
    return log["t"][fine], log["t"][lock]


def no_window(rate):
    return [("a fine search ends in lock from cold start without the step", False,
             f"none at {rate / 1e9:g} Gb/s")]


def fine_step(runner, name, rate0, rate1, seed):
    """The rate steps in the middle of the first fine search: up, the coarse detector sends the
    search back to the coarse climb (review U1); down, the fine search's time-out restarts it."""
    window = fine_window(runner, name + "_probe", rate0, seed)
    if window is None:
        return no_window(rate0)
    start, lock = window
    t_step = 0.5 * (start + lock)
    plus = {"rate": rate0, "rate1": rate1, "t_rate": t_step, "seed": seed, "poly": 7, "rj": run.RJ_UI,
            "max_ui": rate0 * t_step + 1.5 * REACQUIRE_UI, "stop_track_ui": 4096}
    log = runner.run(name, plus)
    t = log["t"]
    at = first(t >= t_step)
    searching = at is not None and int(log["state"][at]) == 2 and log["freq_lock"][at] == 0
    locked_before = first(log["freq_lock"][:at] > 0) if at is not None else None
    step = (f"at {t_step * 1e6:.1f} us, fine search from {start * 1e6:.1f} to {lock * 1e6:.1f} us "
            f"without the step")
    checks = [("the step comes during the fine search", searching and locked_before is None, step)]
    if rate1 > rate0:
        after = t > t_step
        coarse = first(after & (log["state"] == 1))
        reset = first(after & (log["state"] == 0))
        back = coarse is not None and (reset is None or coarse < reset)
        code = f"at code {int(log['fcode'][coarse])}, " if coarse is not None else ""
        checks.append(("back to the coarse search with no restart", back,
                       f"{code}{(t[coarse] - t_step) * 1e6:.1f} us after the step" if coarse is not None else ""))
    return checks + reacquired(log, t_step, rate1)


def lost_in_fine(runner, rate, seed):
    """The input stops at a static level in the middle of the first fine search: no frequency
    lock on the quiet windows that follow, and no_data set (review R10)."""
    window = fine_window(runner, "lost_in_fine_probe", rate, seed)
    if window is None:
        return no_window(rate)
    start, lock = window
    t_lost = 0.5 * (start + lock)
    plus = {"rate": rate, "idle_from": t_lost, "seed": seed, "poly": 7, "rj": run.RJ_UI,
            "max_ui": (t_lost + LOST_WATCH_S) * rate}
    log = runner.run("lost_in_fine", plus)
    t = log["t"]
    at = first(t >= t_lost)
    if at is None:
        return [("the data stop inside the run", False, "the run ended first")]
    searching = int(log["state"][at]) == 2 and log["freq_lock"][at] == 0
    after = t >= t_lost
    locked = bool(np.any(log["freq_lock"][after] > 0))
    flagged = first(after & (log["no_data"] > 0))
    return [("the data stop during the fine search", searching,
             f"at {t_lost * 1e6:.1f} us, state {int(log['state'][at])}"),
            ("no frequency lock after the data stop", not locked,
             f"over {LOST_WATCH_S * 1e6:.0f} us"),
            ("no_data set", flagged is not None,
             f"{(t[flagged] - t_lost) * 1e6:.2f} us after the stop" if flagged is not None else "")]


def flags_at(log):
    values = [data for _, addr, data in log["reads"] if addr == run.REG_FLAGS]
    return values[-1] if values else None


def sparse(runner, name, rate):
    """A sparse PRBS7 far below the floor from cold start: under_range within 1 ms, never a lock
    (review T2)."""
    read_ui = 0.99 * SPARSE_S * rate
    plus = {"rate": rate, "seed": 91, "poly": 7, "rj": run.RJ_UI, "max_ui": SPARSE_S * rate}
    log = runner.run(name, plus, [run.bus_read(read_ui, run.REG_FLAGS)])
    flags = flags_at(log)
    flagged = first(log["under_range"] > 0)
    when = f"at {log['t'][flagged] * 1e6:.1f} us" if flagged is not None else "never"
    return [("under_range within 1 ms", flags is not None and bool(flags & 2), f"{when}, FLAGS {flags}"),
            ("no lock", not np.any(log["freq_lock"] > 0), ""),
            ("held in band 1", int(log["state"][-1]) == 5 and log["end_band"] == 1,
             f"state {int(log['state'][-1])}, band {log['end_band']}")]


def idle_0v(runner, name, offsets):
    """An input idling at 0 V differential from power-on, the data samplers deciding on their own
    offsets and noise: no lock and a sticky flag within 1 ms (review T2)."""
    rate = 1.25e9
    plus = {"rate": rate, "idle_until": 1.0, "idle_level": 0.0, "seed": 93, "max_ui": SPARSE_S * rate}
    log = runner.run(name, plus, [run.bus_read(0.99 * SPARSE_S * rate, run.REG_FLAGS)])
    flags = flags_at(log)
    mv = " ".join(f"{1000 * v:+.0f}" for v in offsets)
    return [("no lock", not np.any(log["freq_lock"] > 0), f"offsets {mv} mV"),
            ("a sticky flag within 1 ms", flags is not None and bool(flags & 6), f"FLAGS {flags}")]


def changed_runner(runner, p, tag, count, **changes):
    """A runner on a copy of the block figures with the named entries changed."""
    q = dict(p, **changes)
    text = os.path.join(runner.work, f"params_{tag}.txt")
    params.write_model_text(q, text)
    other = run.Runner(runner.work, runner.binary, text, q, runner.ki, runner.ring_jitter,
                       runner.keep_logs)
    other.count = count
    return other


def offset_runner(runner, p, offset):
    """A runner on the same block figures with all six sampler offsets set to one value."""
    return changed_runner(runner, p, f"offsets_{offset * 1000:.0f}mv", 500, offset_v=np.full(6, offset))


def fire_ratio_starts(runner, p, ratio, rate, index):
    """Eight cold starts with the coarse detector's window at ratio of a ring period, the rest of
    the block figures unchanged: every start tracks within 700k UI at rate/2 (review V4)."""
    other = changed_runner(runner, p, f"fire_{ratio:g}", 600 + 20 * index, fire_ratio=ratio)
    # a start still untracked at 700k UI has failed, so the runs end soon after
    rates, logs = run.cold_starts(other, p, rate, False, count=8, horizon=REACQUIRE_UI + 8192)
    locks = [measure.lock_ui(log, r) for log, r in zip(logs, rates)]
    late = sum(lock > REACQUIRE_UI for lock in locks)
    off = sum(ratio_or_none(log, r) is None or abs(ratio_or_none(log, r) - 1) >= FINAL_TOLERANCE
              for log, r in zip(logs, rates))
    returns = sum(int(np.sum((log["state"][1:] == 1) & (log["state"][:-1] == 2))) for log in logs)
    worst = max(locks)
    return [("8 starts tracking within 700k UI", late == 0,
             f"{late} late, worst {worst:.0f} UI, {returns} returns from the fine search to coarse"),
            ("every start at rate/2", off == 0, f"{off} not")]


def run_all(runner, p):
    """Every case, one PASS or FAIL line a check named TAG/case, then the totals."""
    floor = 2 * p["f_code"][0]
    lower_floor = p["f_code"][0]
    cases = [
        ("S2", "halved_1g25", lambda: rate_change(runner, "halved_1g25", 1.25e9, 0.625e9)),
        ("S2", "halved_0g8", lambda: rate_change(runner, "halved_0g8", 0.8e9, 0.4e9)),
        ("S5", "step_0g8_1g0", lambda: rate_change(runner, "step_0g8_1g0", 0.8e9, 1.0e9)),
        ("S5", "step_0g8_0g68", lambda: rate_change(runner, "step_0g8_0g68", 0.8e9, 0.68e9)),
        ("S3", "drift_vdd", lambda: drift(runner, "drift_vdd", (1.71, 1.89), (p["temp"],) * 2, p)),
        # At the measured slopes the whole temperature range in 400k UI asks more of the integral
        # path than it slews at ki = 1 (review T7); these two stay as listed misses.
        ("T7", "drift_temp_400k", lambda: drift(runner, "drift_temp", (p["vdd"],) * 2, (-40, 85), p)),
        ("T7", "drift_both_400k", lambda: drift(runner, "drift_both", (1.71, 1.89), (-40, 85), p)),
        ("S3", "drift_temp_1m6", lambda: drift(runner, "drift_temp_slow", (p["vdd"],) * 2, (-40, 85), p,
                                                SLOW_DRIFT_UI)),
        ("S3", "drift_both_1m6", lambda: drift(runner, "drift_both_slow", (1.71, 1.89), (-40, 85), p,
                                                SLOW_DRIFT_UI)),
        # both directions of each slow drift; a move up is where the two DACs' lags part (review V1)
        ("V1", "drift_supply_up_1m6", lambda: drift(runner, "v1_supply_up", (1.71, 1.89), (p["temp"],) * 2, p,
                                                    SLOW_DRIFT_UI)),
        ("V1", "drift_supply_down_1m6", lambda: drift(runner, "v1_supply_down", (1.89, 1.71), (p["temp"],) * 2,
                                                      p, SLOW_DRIFT_UI)),
        ("V1", "drift_temp_up_1m6", lambda: drift(runner, "v1_temp_up", (p["vdd"],) * 2, (-40, 85), p,
                                                  SLOW_DRIFT_UI)),
        ("V1", "drift_temp_down_1m6", lambda: drift(runner, "v1_temp_down", (p["vdd"],) * 2, (85, -40), p,
                                                    SLOW_DRIFT_UI)),
        ("V1", "drift_both_up_1m6", lambda: drift(runner, "v1_both_up", (1.71, 1.89), (-40, 85), p,
                                                  SLOW_DRIFT_UI)),
        ("V1", "drift_both_down_1m6", lambda: drift(runner, "v1_both_down", (1.89, 1.71), (85, -40), p,
                                                    SLOW_DRIFT_UI)),
        ("S5", "step_0g25_1g0", lambda: rate_change(runner, "step_0g25_1g0", 0.25e9, 1.0e9, (1, 0))),
        ("S4", "under_0p4_lower_floor", lambda: under(runner, "under_0p4_lower", 0.4 * lower_floor)),
        ("S7", "lower_0p55_floor", lambda: lower(runner, "lower_0p55", 0.55 * floor)),
        ("S7", "lower_0g25", lambda: lower(runner, "lower_0g25", 0.25e9)),
        ("S6", "forced_upper_0p55_floor",
         lambda: under(runner, "forced_upper_0p55", 0.55 * floor, band="upper")),
        ("S6", "forced_lower_0g5", lambda: lower(runner, "forced_lower_0g5", 0.5e9, band="lower")),
        ("S9", "under_then_1g25", lambda: under_then_valid(runner)),
        ("R6", "above_reach", lambda: over(runner, p)),
        ("R10", "idle_zeros", lambda: no_input(runner, -1)),
        ("R10", "idle_ones", lambda: no_input(runner, 1)),
        ("R10", "data_late", lambda: data_late(runner)),
        ("S8", "ck45_0p31", lambda: monitor(runner)),
        ("R2", "halvings_0g5", lambda: halvings(runner, 0.5e9)),
        ("R2", "halvings_0g8", lambda: halvings(runner, 0.8e9)),
        ("R2", "halvings_1g25", lambda: halvings(runner, 1.25e9)),
        ("T1", "drop_0g5_at_20us", lambda: coarse_drop(runner, "drop_0g5_20", 1.25e9, 0.5e9, 20e-6)),
        ("T1", "drop_0g5_at_45us", lambda: coarse_drop(runner, "drop_0g5_45", 1.25e9, 0.5e9, 45e-6)),
        ("T1", "drop_0g5_at_70us", lambda: coarse_drop(runner, "drop_0g5_70", 1.25e9, 0.5e9, 70e-6)),
        ("T1", "drop_0g5_at_90us", lambda: coarse_drop(runner, "drop_0g5_90", 1.25e9, 0.5e9, 90e-6)),
        ("T1", "drop_0g6_at_30us", lambda: coarse_drop(runner, "drop_0g6_30", 1.25e9, 0.6e9, 30e-6)),
        ("T1", "drop_0g6_at_60us", lambda: coarse_drop(runner, "drop_0g6_60", 1.25e9, 0.6e9, 60e-6)),
        ("T1", "drop_0g6_at_85us", lambda: coarse_drop(runner, "drop_0g6_85", 1.25e9, 0.6e9, 85e-6)),
        ("U1", "fine_up_0g5_1g25", lambda: fine_step(runner, "fine_up", 0.5e9, 1.25e9, 83)),
        ("U1", "fine_down_1g25_0g5", lambda: fine_step(runner, "fine_down", 1.25e9, 0.5e9, 85)),
        ("R10", "lost_in_fine_1g25", lambda: lost_in_fine(runner, 1.25e9, 87)),
        ("T2", "sparse_40m", lambda: sparse(runner, "sparse_40m", 40e6)),
        ("T2", "sparse_5m", lambda: sparse(runner, "sparse_5m", 5e6)),
        ("T2", "idle_0v", lambda: idle_0v(runner, "idle_0v", p["offset_v"])),
        ("T2", "idle_0v_offsets_5mv",
         lambda: idle_0v(offset_runner(runner, p, 0.005), "idle_0v_5mv", np.full(6, 0.005))),
    ]
    for k, (ratio, rate) in enumerate((r, g) for r in FIRE_RATIOS for g in (0.5e9, 1.25e9)):
        cases.append(("V4", f"fire_{ratio:g}_{rate / 1e9:g}g",
                      lambda ratio=ratio, rate=rate, k=k: fire_ratio_starts(runner, p, ratio, rate, k)))
    failures = checks = 0
    for tag, name, case in cases:
        results = case()
        for check, ok, detail in results:
            print(f"{'PASS' if ok else 'FAIL'} {tag}/{name} {check}" + (f" ({detail})" if detail else ""))
        bad = sum(not ok for _, ok, _ in results)
        checks += len(results)
        failures += bad
        print(f"# case {tag} {name}: {'pass' if not bad else 'FAIL'} {len(results) - bad}/{len(results)}")
    return failures, checks
