import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "model"))
import measure  # noqa: E402
import params  # noqa: E402
import rate_sweep  # noqa: E402
import run  # noqa: E402

RATE = 1.0e9
WORD_UI = 16
LIMIT = 2000.0
STAND_IN = os.path.join(os.path.dirname(__file__), "..", "cases", "model_params_tt.json")


def log_of(ui, ratio, lock_at, track_at=None, state_after_lock=2, reads=()):
    """A ring at ratio x rate/2, frequency lock from lock_at UI, tracking from track_at."""
    t = np.arange(0, ui, WORD_UI) / RATE
    at = t * RATE
    n = len(t)
    state = np.where(at >= lock_at, state_after_lock, 1.0)
    tracking = np.zeros(n) if track_at is None else (at >= track_at).astype(float)
    if track_at is not None:
        state[at >= track_at] = 4
    return {"t": t, "period": t * ratio * RATE / 2, "state": state, "fcode": np.full(n, 60.0),
            "freq_lock": (at >= lock_at).astype(float), "tracking": tracking,
            "reads": [(0.0, run.REG_LOOP, 0x181818)] + list(reads)}


def hold_log(ppm=300.0, lock_at=40e3):
    return log_of(40e3 + run.LOCK_WINDOW_UI + 2048, 1 + ppm * 1e-6, lock_at)


def track_log(ratio=1.0, errors=0, locked=True, read=True, track_at=60e3):
    end = 60e3 + rate_sweep.PRBS_CLEAR_UI + rate_sweep.PRBS_BITS + 200
    at = end - 200
    reads = [(at, run.REG_PRBS_ERRORS, errors),
             (at + 10, run.REG_STATUS, run.BIT_STATUS_PRBS_LOCKED if locked else 0)] if read else []
    return log_of(end, ratio, 40e3, track_at, state_after_lock=3, reads=reads)


def range_log(flags, state, code=0, ui=200e3, ratio=1.3, tracking=False):
    log = log_of(ui, ratio, lock_at=1e12, reads=[(ui - 4096, run.REG_FLAGS, flags)])
    log["state"][:] = state
    log["fcode"][:] = code
    if tracking:
        log["tracking"][-10:] = 1
        log["freq_lock"][-10:] = 1
    return log


def test_clean_start_is_a_lock_with_its_figures():
    result = rate_sweep.judge_lock(hold_log(300.0), track_log(), RATE, "upper", LIMIT)
    assert result["ok"], result["reasons"]
    assert result["freq_err_ppm"] == pytest.approx(300.0, rel=1e-3)
    assert result["lock_ui"] == pytest.approx(60e3, abs=WORD_UI)
    assert result["bits"] == rate_sweep.PRBS_BITS


@pytest.mark.parametrize("hold, track, reason", [
    (hold_log(2500.0), track_log(), "frequency error 2500 ppm"),
    (hold_log(lock_at=1e12), track_log(), "no frequency lock"),
    (hold_log(), track_log(errors=3), "3 PRBS errors"),
    (hold_log(), track_log(locked=False), "PRBS checker not locked"),
    (hold_log(), track_log(read=False), "PRBS not read"),
    (hold_log(), track_log(ratio=0.5), "harmonic lock"),
    (hold_log(), track_log(track_at=1e12), "never tracked"),
])
def test_failed_starts_say_why(hold, track, reason):
    result = rate_sweep.judge_lock(hold, track, RATE, "upper", LIMIT)
    assert not result["ok"]
    assert any(reason in r for r in result["reasons"]), result["reasons"]


def test_restart_after_lock_fails():
    track = track_log()
    at = track["t"] * RATE
    track["state"][(at > 50e3) & (at < 50.1e3)] = 0
    result = rate_sweep.judge_lock(hold_log(), track, RATE, "upper", LIMIT)
    assert "restart after lock" in result["reasons"]


def test_lock_in_the_wrong_band_fails():
    track = track_log()
    track["band"] = np.ones(len(track["t"]))
    result = rate_sweep.judge_lock(hold_log(), track, RATE, "upper", LIMIT)
    assert "ended in the lower band" in result["reasons"]
    assert rate_sweep.judge_lock(hold_log(), track, RATE, "lower", LIMIT)["ok"]


@pytest.mark.parametrize("log, outcome", [
    (range_log(rate_sweep.BIT_UNDER, rate_sweep.ST_UNDER), "under_range"),
    (range_log(rate_sweep.BIT_OVER, 1, code=127), "over_range"),
    (range_log(0, 1), "hang"),
    (range_log(rate_sweep.BIT_UNDER, 1, tracking=True), "harmonic lock"),
    (range_log(rate_sweep.BIT_UNDER, 1, ratio=1.0, tracking=True), "lock"),
])
def test_range_endings(log, outcome):
    assert rate_sweep.ending(log, RATE)[0] == outcome


def test_wrap_at_the_top_is_not_over_range():
    log = range_log(rate_sweep.BIT_OVER, 1, code=127)
    log["fcode"][len(log["fcode"]) // 2:] = 0
    assert rate_sweep.ending(log, RATE)[0] == "wrap"
    log["state"][len(log["fcode"]) // 2] = 0
    assert rate_sweep.ending(log, RATE)[0] == "over_range"


def test_over_range_after_tracking_fails():
    log = range_log(rate_sweep.BIT_OVER, 1, code=127)
    log["tracking"][5] = 1
    assert not rate_sweep.judge_range(log, RATE, "over_range")["ok"]


@pytest.mark.parametrize("spoil", [
    lambda log: log.pop("state"),
    lambda log: log.pop("reads"),
    lambda log: log.update(t=np.array([])),
    lambda log: log["period"].__setitem__(3, np.nan),
])
def test_garbled_logs_fail(spoil):
    log = range_log(rate_sweep.BIT_UNDER, rate_sweep.ST_UNDER)
    spoil(log)
    with pytest.raises(rate_sweep.SweepError):
        rate_sweep.ending(log, RATE)


def test_range_run_without_its_flags_read_fails():
    log = range_log(rate_sweep.BIT_UNDER, rate_sweep.ST_UNDER)
    log["reads"] = log["reads"][:0]
    with pytest.raises(rate_sweep.SweepError):
        rate_sweep.ending(log, RATE)


LOCK_CASE = ("1.00G", 1.0, "Gb/s", "lock", "upper", "failed_rates")


@pytest.mark.parametrize("starts", [[], [{"hold": hold_log()}], [{"track": track_log()}],
                                    [{"hold": hold_log(), "track": None}]])
def test_missing_run_results_fail(starts):
    with pytest.raises(rate_sweep.SweepError):
        rate_sweep.judge_case(LOCK_CASE, RATE, starts, LIMIT)


def judged(name, ok, figure, err=300.0, lock=60e3, expect="lock"):
    start = {"ok": ok, "freq_err_ppm": err, "lock_ui": lock, "bits": rate_sweep.PRBS_BITS, "reasons": []}
    return {"name": name, "rate": RATE, "expect": expect, "figure": figure, "ok": ok, "starts": [start]}


def full_sweep(**bad):
    cases = [judged("a", True, "failed_rates", 300.0, 90e3), judged("b", True, "failed_rates", 900.0, 40e3),
             judged("over", True, "overrange_flag", expect="over_range"),
             judged("under", True, "underrange_flag", expect="under_range"),
             judged("hang", True, "underrange_flag", expect="under_range"),
             judged("low", True, "lower_failed_rates", 500.0, 120e3),
             judged("near", True, "near_reach_failures", expect="over_range"),
             judged("nearer", True, "near_reach_failures", expect="over_range")]
    for case in cases:
        if case["name"] in bad:
            case["ok"] = False
    return cases


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_in_both_orders(reverse):
    cases = full_sweep()
    figures = rate_sweep.summarise(cases[::-1] if reverse else cases)
    assert figures["worst_freq_err_ppm"] == 900.0
    assert figures["worst_lock_ui"] == 120e3
    assert (figures["failed_rates"], figures["overrange_flag"], figures["underrange_flag"],
            figures["lower_failed_rates"], figures["near_reach_failures"]) == (0, 1, 1, 0, 0)


@pytest.mark.parametrize("reverse", [False, True])
def test_one_failed_case_clears_its_flag_in_either_order(reverse):
    cases = full_sweep(hang=True, a=True, low=True, near=True)
    figures = rate_sweep.summarise(cases[::-1] if reverse else cases)
    assert figures["underrange_flag"] == 0
    assert figures["overrange_flag"] == 1
    assert figures["failed_rates"] == 1
    assert figures["lower_failed_rates"] == 1
    assert figures["near_reach_failures"] == 1
    assert figures["unexpected_cases"] == 4


def test_a_figure_with_no_case_fails():
    with pytest.raises(rate_sweep.SweepError):
        rate_sweep.summarise([c for c in full_sweep() if c["figure"] != "overrange_flag"])


def test_case_table():
    locks = [c for c in rate_sweep.CASES if c[3] == "lock" and c[4] == "upper"]
    rates = [c[1] for c in locks]
    assert len(rates) == 16 and rates[0] == 0.5 and rates[-1] == 1.25
    assert np.allclose(np.diff(rates), 0.05)
    assert all(c[2] == "Gb/s" and c[5] == "failed_rates" for c in locks)
    others = {(c[1], c[2]): (c[3], c[4], c[5]) for c in rate_sweep.CASES if c[4] != "upper"}
    assert others == {(1.15, "reach"): ("over_range", None, "overrange_flag"),
                      (1.003, "reach"): ("over_range", None, "near_reach_failures"),
                      (1.01, "reach"): ("over_range", None, "near_reach_failures"),
                      (0.85, "floor"): ("lock", "lower", "lower_failed_rates"),
                      (0.55, "floor"): ("lock", "lower", "lower_failed_rates"),
                      (0.30, "Gb/s"): ("lock", "lower", "lower_failed_rates"),
                      (0.25, "Gb/s"): ("lock", "lower", "lower_failed_rates"),
                      (0.20, "Gb/s"): ("lock", "lower", "lower_failed_rates"),
                      (0.40, "floor"): ("under_range", None, "underrange_flag"),
                      (0.40, "lower floor"): ("under_range", None, "underrange_flag"),
                      (0.04, "Gb/s"): ("under_range", None, "underrange_flag"),
                      (0.005, "Gb/s"): ("under_range", None, "underrange_flag")}


@pytest.mark.parametrize("rate, horizon", [(1.6e9, 1.5e6), (75e6, 1.5e6), (40e6, 1e6), (5e6, 125e3)])
def test_range_horizon_capped_in_time(rate, horizon):
    [(kind, plus, bus)] = rate_sweep.range_job(rate, 1, 0.0, 7)
    assert kind == "range" and plus["max_ui"] == pytest.approx(horizon)
    ui, addr = bus[0].removeprefix("+apbr=").split(":")
    assert float(ui) == pytest.approx(horizon - 4096) and int(addr, 16) == run.REG_FLAGS


def test_case_rates_from_the_ring_table():
    p = params.load(STAND_IN)
    assert rate_sweep.case_rate(p, 1.15, "reach") == pytest.approx(1.15 * 2 * p["f_code"][127])
    assert rate_sweep.case_rate(p, 0.4, "floor") == pytest.approx(0.8 * p["f_code"][0])
    assert rate_sweep.case_rate(p, 0.4, "lower floor") == pytest.approx(0.4 * p["f_code"][0])
    with pytest.raises(rate_sweep.SweepError):
        rate_sweep.case_rate(p, 1.0, "ceiling")


def test_starts_fixed_and_distinct():
    assert rate_sweep.starts("0.80G", 2, (7,)) == rate_sweep.starts("0.80G", 2, (7,))
    every = [s for case in rate_sweep.CASES for s in rate_sweep.starts(case[0], 4, (7, 31))]
    assert len({s[0] for s in every}) == len(every)
    assert all(0 <= s[1] < 1 for s in every)
    assert [s[2] for s in rate_sweep.starts("0.80G", 4, (7, 31))] == [7, 31, 7, 31]


def test_freq_limit_from_the_locked_row(tmp_path):
    assert rate_sweep.freq_limit_ppm() == 2000.0
    other = tmp_path / "limits.toml"
    other.write_text('[[spec]]\nname = "harmonic_locks"\nmax = 0\n')
    with pytest.raises(rate_sweep.SweepError):
        rate_sweep.freq_limit_ppm(str(other))
    other.write_text("[[spec]\n")
    with pytest.raises(rate_sweep.SweepError):
        rate_sweep.freq_limit_ppm(str(other))



@pytest.mark.parametrize("args", [
    ["--params", "/nonexistent/params.json"],
    ["--params", STAND_IN, "--binary", "/nonexistent/wk_model"],
    ["--params", STAND_IN, STAND_IN],
])
def test_command_fails_without_inputs(args, tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "..", "model", "rate_sweep.py")
    result = subprocess.run([sys.executable, script, "--work", str(tmp_path)] + args,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_long_cases_follow_the_bands():
    p = {"f_code": [200e6] + [0.0] * 126 + [700e6]}
    ends = {c[1]: (c[3], c[4]) for c in rate_sweep.long_cases(p)}
    assert ends[0.2] == ("lock", "lower")
    assert ends[0.375] == ("lock", "lower")
    assert ends[0.425] == ("lock", "either")
    assert ends[0.45] == ("lock", "upper")
    assert ends[1.3] == ("lock", "upper")
    p["f_code"][0] = 210e6
    assert {c[1]: c[3] for c in rate_sweep.long_cases(p)}[0.2] == "under_range"


def test_near_reach_cases_run_four_starts_on_the_shorter_horizon():
    assert rate_sweep.NEAR_REACH_STARTS == 4 and rate_sweep.NEAR_REACH_HORIZON_UI == 700e3
    [(kind, plus, bus)] = rate_sweep.range_job(1.4e9, 1, 0.0, 7, rate_sweep.NEAR_REACH_HORIZON_UI)
    assert plus["max_ui"] == pytest.approx(700e3)
    ui, addr = bus[0].removeprefix("+apbr=").split(":")
    assert float(ui) == pytest.approx(700e3 - 4096) and int(addr, 16) == run.REG_FLAGS
