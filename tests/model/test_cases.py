import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "model"))
import cases  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402

COLUMNS = ("state", "fcode", "icode", "pstep", "freq_lock", "tracking", "no_data", "over_range",
           "under_range", "phase", "band")


class Log(dict):
    """A run log on a word grid: every column 0, the ring at freq, set piece by piece in seconds."""

    def __init__(self, seconds, word_s=16 / 1.25e9, freq=625e6):
        super().__init__()
        t = np.arange(0, seconds, word_s)
        self["t"] = t
        for name in COLUMNS:
            self[name] = np.zeros(len(t))
        self["reads"], self["end_band"], self["host_writes"] = [], 0, []
        self.freq = np.full(len(t), float(freq))
        self.ring(0, seconds, freq)

    def set(self, name, value, start=0.0, stop=None):
        t = self["t"]
        self[name][(t >= start) & (t < (t[-1] + 1 if stop is None else stop))] = value
        return self

    def ring(self, start, stop, freq):
        """The ring at freq from start to stop; the period count integrates it."""
        t = self["t"]
        self.freq[(t >= start) & (t < stop)] = freq
        self["period"] = np.concatenate([[0.0], np.cumsum(np.diff(t) * self.freq[:-1])])
        return self


class Runner:
    """Hands out prepared logs by run name, in the order asked, and records every request."""

    def __init__(self, logs):
        self.logs, self.calls = logs, []

    def run(self, name, plus, bus=(), dlog=False, band="auto"):
        self.calls.append((name, dict(plus), list(bus), band))
        log = self.logs[name]
        return log(plus) if callable(log) else log

    def many(self, jobs):
        return [self.run(*job) for job in jobs]


def verdicts(results):
    return {check: ok for check, ok, _ in results}


# ---- helpers ----

def test_first():
    assert cases.first(np.array([0, 0, 1, 1])) == 2
    assert cases.first(np.array([False, False])) is None


@pytest.mark.parametrize("status, expected", [(run.BIT_STATUS_PRBS_LOCKED, 7), (0, None)])
def test_prbs_errors_takes_the_last_read(status, expected):
    log = {"reads": [(10.0, run.REG_PRBS_ERRORS, 3), (20.0, run.REG_STATUS, 0),
                     (30.0, run.REG_PRBS_ERRORS, 7), (40.0, run.REG_STATUS, status)]}
    assert cases.prbs_errors(log) == expected


def test_prbs_errors_without_reads_is_none():
    assert cases.prbs_errors({"reads": []}) is None
    assert cases.prbs_errors({"reads": [(1.0, run.REG_PRBS_ERRORS, 0)]}) is None


# ---- rate dropped during the coarse search (T1) ----

def drop_log(t_drop, track_at, final_freq, rate1=0.5e9, state_at_drop=1):
    log = Log(track_at + 40e-6, freq=300e6)
    log.set("state", state_at_drop, 0, t_drop + 1e-6).set("state", 2, t_drop + 1e-6)
    log.set("state", 4, track_at).set("tracking", 1, track_at).set("freq_lock", 1, track_at)
    log.ring(track_at - 10e-6, track_at + 41e-6, final_freq)
    return log


def test_coarse_drop_pass():
    runner = Runner({"drop": drop_log(50e-6, 50e-6 + 300e3 / 0.5e9, 250e6)})
    results = cases.coarse_drop(runner, "drop", 1.25e9, 0.5e9, 50e-6)
    assert all(verdicts(results).values())
    name, plus, _, _ = runner.calls[0]
    assert plus["rate1"] == 0.5e9 and plus["t_rate"] == 50e-6


@pytest.mark.parametrize("log, failed", [
    (drop_log(50e-6, 50e-6 + 800e3 / 0.5e9, 250e6), "tracking at the new rate within 700k UI"),
    (drop_log(50e-6, 50e-6 + 300e3 / 0.5e9, 500e6), "at rate/2, no harmonic lock"),
    (drop_log(50e-6, 50e-6 + 300e3 / 0.5e9, 250e6, state_at_drop=2), "the drop comes during the coarse search"),
])
def test_coarse_drop_failures(log, failed):
    results = verdicts(cases.coarse_drop(Runner({"drop": log}), "drop", 1.25e9, 0.5e9, 50e-6))
    assert not results[failed]
    assert sum(not ok for ok in results.values()) == 1


def test_coarse_drop_never_tracking_fails():
    log = Log(1.5e-3, freq=600e6).set("state", 1)
    results = verdicts(cases.coarse_drop(Runner({"drop": log}), "drop", 1.25e9, 0.5e9, 90e-6))
    assert results["the drop comes during the coarse search"]
    assert not results["tracking at the new rate within 700k UI"]


def test_coarse_drop_after_the_run_fails():
    log = Log(40e-6).set("state", 1)
    results = verdicts(cases.coarse_drop(Runner({"drop": log}), "drop", 1.25e9, 0.5e9, 90e-6))
    assert results == {"the drop comes inside the run": False}


def test_coarse_drop_garbled_log_fails():
    log = drop_log(50e-6, 50e-6 + 300e3 / 0.5e9, 250e6)
    log["period"][-3] = np.nan
    results = verdicts(cases.coarse_drop(Runner({"drop": log}), "drop", 1.25e9, 0.5e9, 50e-6))
    assert not results["at rate/2, no harmonic lock"]


# ---- rate stepped during the fine search (U1) ----

def probe_log(fine_at, lock_at):
    return Log(lock_at + 1e-6).set("state", 1).set("state", 2, fine_at).set("freq_lock", 1, lock_at)


def step_log(t_step, back_to, track_at, final_freq, restart=False):
    log = Log(track_at + 40e-6, freq=250e6).set("state", 1, 0, 20e-6).set("state", 2, 20e-6)
    if restart:
        log.set("state", 0, back_to, back_to + 1e-6).set("state", 1, back_to + 1e-6)
    else:
        log.set("state", 1, back_to)
    log.set("state", 4, track_at).set("tracking", 1, track_at).set("freq_lock", 1, track_at)
    log.ring(track_at - 10e-6, track_at + 41e-6, final_freq)
    return log


def test_fine_step_up_pass_and_its_schedule():
    runner = Runner({"up_probe": probe_log(20e-6, 60e-6),
                     "up": step_log(40e-6, 55e-6, 40e-6 + 200e3 / 1.25e9, 625e6)})
    results = cases.fine_step(runner, "up", 0.5e9, 1.25e9, 83)
    assert all(verdicts(results).values())
    assert [c[0] for c in runner.calls] == ["up_probe", "up"]
    assert runner.calls[1][1]["t_rate"] == pytest.approx(40e-6, abs=2e-8)


def test_fine_step_up_through_a_restart_fails():
    runner = Runner({"up_probe": probe_log(20e-6, 60e-6),
                     "up": step_log(40e-6, 55e-6, 40e-6 + 200e3 / 1.25e9, 625e6, restart=True)})
    results = verdicts(cases.fine_step(runner, "up", 0.5e9, 1.25e9, 83))
    assert not results["back to the coarse search with no restart"]
    assert results["tracking at the new rate within 700k UI"]


def test_fine_step_down_has_no_coarse_check():
    runner = Runner({"down_probe": probe_log(20e-6, 60e-6),
                     "down": step_log(40e-6, 300e-6, 40e-6 + 400e3 / 0.5e9, 250e6, restart=True)})
    results = verdicts(cases.fine_step(runner, "down", 1.25e9, 0.5e9, 85))
    assert "back to the coarse search with no restart" not in results
    assert all(results.values())


# ---- data lost during the fine search (R10) ----

def lost_log(t_lost, lock_after=None, no_data_after=3e-6):
    log = Log(t_lost + cases.LOST_WATCH_S).set("state", 1, 0, 20e-6).set("state", 2, 20e-6)
    log.set("no_data", 1, t_lost + no_data_after)
    if lock_after is not None:
        log.set("freq_lock", 1, t_lost + lock_after)
    return log


def test_lost_in_fine_pass():
    runner = Runner({"lost_in_fine_probe": probe_log(20e-6, 60e-6), "lost_in_fine": lost_log(40e-6)})
    results = cases.lost_in_fine(runner, 1.25e9, 87)
    assert all(verdicts(results).values())
    assert runner.calls[1][1]["idle_from"] == pytest.approx(40e-6, abs=2e-8)


@pytest.mark.parametrize("log, failed", [(lost_log(40e-6, lock_after=1e-6), "no frequency lock after the data stop"),
                                         (lost_log(40e-6, no_data_after=1.0), "no_data set")])
def test_lost_in_fine_failures(log, failed):
    runner = Runner({"lost_in_fine_probe": probe_log(20e-6, 60e-6), "lost_in_fine": log})
    results = verdicts(cases.lost_in_fine(runner, 1.25e9, 87))
    assert not results[failed] and sum(not ok for ok in results.values()) == 1


# ---- sparse input and a line at 0 V (T2) ----

def sparse_log(flags, under_at=30e-6, state=5, band=1, lock=False):
    log = Log(1e-3, word_s=80e-9).set("under_range", 1, under_at).set("state", state)
    log["end_band"] = band
    log["reads"] = [] if flags is None else [(0.99e-3 * 40e6, run.REG_FLAGS, flags)]
    if lock:
        log.set("freq_lock", 1, 500e-6)
    return log


def test_sparse_pass_and_its_horizon():
    runner = Runner({"sparse": sparse_log(2)})
    results = cases.sparse(runner, "sparse", 40e6)
    assert all(verdicts(results).values())
    _, plus, bus, _ = runner.calls[0]
    assert plus["max_ui"] == pytest.approx(40e3)
    assert bus == [run.bus_read(0.99 * cases.SPARSE_S * 40e6, run.REG_FLAGS)]


@pytest.mark.parametrize("log, failed", [(sparse_log(0), "under_range within 1 ms"),
                                         (sparse_log(None), "under_range within 1 ms"),
                                         (sparse_log(2, lock=True), "no lock"),
                                         (sparse_log(2, state=1, band=0), "held in band 1")])
def test_sparse_failures(log, failed):
    results = verdicts(cases.sparse(Runner({"sparse": log}), "sparse", 5e6))
    assert not results[failed] and sum(not ok for ok in results.values()) == 1


@pytest.mark.parametrize("flags, ok", [(2, True), (4, True), (6, True), (1, False), (0, False), (None, False)])
def test_idle_0v_flags(flags, ok):
    log = sparse_log(flags)
    results = verdicts(cases.idle_0v(Runner({"idle": log}), "idle", np.full(6, 0.005)))
    assert results["a sticky flag within 1 ms"] is ok and results["no lock"]


def test_idle_0v_lock_fails():
    results = verdicts(cases.idle_0v(Runner({"idle": sparse_log(2, lock=True)}), "idle", np.zeros(6)))
    assert not results["no lock"]


# ---- the judges that were there before ----

def rate_change_log(rate0, rate1, restart=True, again_ui=200e3, final=None):
    word = 16 / rate0
    track0 = 100e-6
    change = track0 + cases.SETTLE_UI / rate0
    again = change + again_ui / rate1
    log = Log(again + 40e-6, word_s=word, freq=rate0 / 2)
    log.set("state", 4, track0).set("tracking", 1, track0).set("freq_lock", 1, track0)
    if restart:
        log.set("state", 1, change + 2e-6, again).set("tracking", 0, change + 2e-6, again)
        log.set("freq_lock", 0, change + 2e-6, again)
    log.ring(change, again + 41e-6, rate1 / 2 if final is None else final)
    return log


def test_rate_change_pass():
    results = cases.rate_change(Runner({"rc": rate_change_log(0.8e9, 1.0e9)}), "rc", 0.8e9, 1.0e9)
    assert all(verdicts(results).values())


@pytest.mark.parametrize("log, failed", [
    (rate_change_log(0.8e9, 1.0e9, restart=False), "restart after the change"),
    (rate_change_log(0.8e9, 1.0e9, again_ui=800e3), "tracking again within 700k UI"),
    (rate_change_log(0.8e9, 1.0e9, final=1.0e9), "at rate/2, no harmonic lock"),
])
def test_rate_change_failures(log, failed):
    results = verdicts(cases.rate_change(Runner({"rc": log}), "rc", 0.8e9, 1.0e9))
    assert not results[failed]


def test_rate_change_never_tracking():
    log = Log(100e-6)
    assert verdicts(cases.rate_change(Runner({"rc": log}), "rc", 0.8e9, 1.0e9)) == {
        "tracks before the change": False}


def test_rate_change_garbled_fails():
    log = rate_change_log(0.8e9, 1.0e9)
    del log["period"]
    with pytest.raises(measure.MeasureError):
        cases.rate_change(Runner({"rc": log}), "rc", 0.8e9, 1.0e9)


def test_drift_refuses_figures_without_slopes():
    with pytest.raises(run.ModelError):
        cases.drift(Runner({}), "d", (1.71, 1.89), (27, 27), {"df_dvdd": 0.0, "df_dtemp": -2e-4})


def under_log(under=1, state=5, band=1, lock=0):
    log = Log(2e-3, word_s=80e-9).set("under_range", under).set("state", state).set("freq_lock", lock)
    log["end_band"] = band
    return log


@pytest.mark.parametrize("log, mode, expected", [
    (under_log(), "auto", {"under_range set": True, "held in band 1": True, "no lock declared at the end": True}),
    (under_log(under=0), "auto", {"under_range set": False, "held in band 1": True, "no lock declared at the end": True}),
    (under_log(band=0), "auto", {"under_range set": True, "held in band 1": False, "no lock declared at the end": True}),
    (under_log(band=0), "upper", {"under_range set": True, "held in band 0": True, "no lock declared at the end": True}),
    (under_log(lock=1), "auto", {"under_range set": True, "held in band 1": True, "no lock declared at the end": False}),
])
def test_under(log, mode, expected):
    assert verdicts(cases.under(Runner({"u": log}), "u", 80e6, band=mode)) == expected


def test_over():
    p = {"f_code": np.linspace(200e6, 700e6, 128)}
    flagged = Log(1e-3).set("over_range", 1, 500e-6)
    assert all(verdicts(cases.over(Runner({"over_range": flagged}), p)).values())
    tracked = Log(1e-3).set("over_range", 1, 500e-6).set("tracking", 1, 100e-6, 200e-6)
    assert verdicts(cases.over(Runner({"over_range": tracked}), p)) == {"over_range set": True,
                                                                        "never tracking": False}
    silent = Log(1e-3)
    assert not verdicts(cases.over(Runner({"over_range": silent}), p))["over_range set"]


@pytest.mark.parametrize("level, name", [(-1, "no_data_zeros"), (1, "no_data_ones")])
def test_no_input(level, name):
    good = Log(200e-6).set("no_data", 1, 10e-6)
    assert all(verdicts(cases.no_input(Runner({name: good}), level)).values())
    bad = Log(200e-6).set("freq_lock", 1, 100e-6)
    assert verdicts(cases.no_input(Runner({name: bad}), level)) == {"no_data set": False, "no lock": False}


def halving_log(restart=False, slip=False, errors=0, tracking=True):
    log = Log(400e-6)
    log.set("freq_lock", 1, 100e-6).set("state", 3, 100e-6).set("pstep", 1, 150e-6)
    if tracking:
        log.set("tracking", 1, 300e-6).set("state", 4, 300e-6)
    if restart:
        log.set("state", 1, 200e-6, 210e-6)
    if slip:
        log.set("phase", 1.2, 250e-6)
    log["reads"] = [(1.0, run.REG_PRBS_ERRORS, errors), (2.0, run.REG_STATUS, run.BIT_STATUS_PRBS_LOCKED)]
    return log


@pytest.mark.parametrize("reverse", [False, True])
def test_halvings_counts_each_start_in_either_order(reverse):
    bad = [halving_log(restart=True), halving_log(slip=True), halving_log(errors=3), halving_log(tracking=False)]
    logs = bad + [halving_log()] * 4
    if reverse:
        logs = logs[::-1]
    names = [f"halvings_1.25_{j}" for j in range(8)]
    runner = Runner(dict(zip(names, logs)))
    results = {check: (ok, detail) for check, ok, detail in cases.halvings(runner, 1.25e9)}
    assert results["all 8 starts tracking"] == (False, "1 not")
    assert results["no restart after lock"] == (False, "1 restarted")
    assert results["no slip of 1 UI from pstep 1"] == (False, "1 slipped")
    assert results["clean PRBS from pstep 1"] == (False, "1 with errors")


def test_halvings_all_clean():
    runner = Runner({f"halvings_0.5_{j}": halving_log() for j in range(8)})
    assert all(verdicts(cases.halvings(runner, 0.5e9)).values())


@pytest.mark.parametrize("case", ["fine_step", "lost_in_fine"])
def test_fine_cases_without_a_fine_lock_fail_instead_of_stopping(case):
    # a cold start whose fine search never locks
    never = Log(200e-6).set("state", 1, 0, 20e-6).set("state", 2, 20e-6)
    if case == "fine_step":
        runner = Runner({"up_probe": never})
        results = cases.fine_step(runner, "up", 0.5e9, 1.25e9, 83)
    else:
        runner = Runner({"lost_in_fine_probe": never})
        results = cases.lost_in_fine(runner, 1.25e9, 87)
    assert [ok for _, ok, _ in results] == [False]
    assert len(runner.calls) == 1
