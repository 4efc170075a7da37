import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "model"))
import jtol  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402

RATE = jtol.RATE
WORD_UI = 16
LOCKED = run.BIT_STATUS_PRBS_LOCKED


def point_log(amplitude=0.3, track_ui=200e3, span_ui=jtol.SPAN_UI + 256, divisor=200, errors=0,
              status=(LOCKED, LOCKED)):
    """A run that tracks from track_ui for span_ui with the tone applied from there, and the
    checker's reads where the bus makes them."""
    ui = np.arange(0, track_ui + span_ui, WORD_UI, dtype=float)
    after = ui >= track_ui
    log = {"t": ui / RATE, "tracking": after.astype(float), "state": np.where(after, 4.0, 1.0),
           "sj": np.where(after, amplitude / 2 * np.sin(2 * np.pi * (ui - track_ui) / divisor), 0.0)}
    log["reads"] = [(100.0, run.REG_LOOP, 0),
                    (track_ui + jtol.LOCKED_UI, run.REG_STATUS, status[0]),
                    (track_ui + jtol.END_READ_UI, run.REG_PRBS_ERRORS, errors),
                    (track_ui + jtol.END_READ_UI + 10, run.REG_STATUS, status[1])]
    return log


def test_mask_is_a_staircase_with_a_20_db_per_decade_segment():
    assert jtol.mask_uipp(20000) == 3.0
    assert jtol.mask_uipp(40000) == 3.0
    assert jtol.mask_uipp(2000) == 0.3
    assert jtol.mask_uipp(20) == 0.3
    assert jtol.mask_uipp(4000) == pytest.approx(0.6)
    assert jtol.mask_uipp(10000) == pytest.approx(1.5)


def test_ladder_rises_on_the_grid_to_its_top():
    rungs = jtol.ladder()
    assert rungs[0] == 5 and jtol.uipp(rungs[-1]) == pytest.approx(12.8)
    assert all(b > a for a, b in zip(rungs, rungs[1:]))
    assert all(b / a <= 1.5 for a, b in zip(rungs, rungs[1:]))


def counted(limit):
    calls = []

    def passes(steps):
        calls.append(steps)
        return steps <= limit
    return passes, calls


@pytest.mark.parametrize("limit", [1, 4, 5, 19, 22, 27, 238, 639])
def test_search_finds_the_last_grid_point_that_passes(limit):
    passes, calls = counted(limit)
    steps, capped = jtol.search(passes, jtol.ladder())
    assert (steps, capped) == (limit, False)
    assert len(calls) == len(set(calls)) and len(calls) < 25


def test_nothing_passes_gives_zero():
    passes, _ = counted(0)
    assert jtol.search(passes, jtol.ladder()) == (0, False)


def test_every_rung_passing_is_capped():
    passes, _ = counted(10 ** 6)
    assert jtol.search(passes, jtol.ladder()) == (jtol.ladder()[-1], True)


def test_the_bisection_takes_one_boundary_within_a_rung():
    # 21 fails between passing points: the bisection of 20 to 28 never tries it
    calls = []

    def passes(k):
        calls.append(k)
        return k < 28 and k != 21
    assert jtol.search(passes, [20, 28]) == (27, False)
    assert 21 not in calls


def test_nothing_above_the_first_failing_rung_is_tried():
    passes, calls = counted(4)
    jtol.search(lambda k: passes(k) or k > 40, jtol.ladder())
    assert max(calls) == 5


def test_a_clean_point_passes():
    assert jtol.judge(point_log(), 0.3) == jtol.Point(True, 0, "")


def test_counted_errors_fail_with_their_count():
    point = jtol.judge(point_log(errors=3), 0.3)
    assert not point.passed and point.errors == 3


def test_a_restart_fails():
    log = point_log()
    log["tracking"][-100:-50] = 0
    assert jtol.judge(log, 0.3) == jtol.Point(False, measure.FAILED, "restart")
    log = point_log()
    log["state"][-10] = 0
    assert not jtol.judge(log, 0.3).passed


def test_never_tracking_fails():
    log = point_log()
    log["tracking"][:] = 0
    assert jtol.judge(log, 0.3).reason == "never tracked"


def test_a_run_shorter_than_the_span_fails():
    point = jtol.judge(point_log(span_ui=jtol.SPAN_UI - 1000), 0.3)
    assert not point.passed and "ended" in point.reason


def test_a_tone_not_applied_fails():
    log = point_log()
    log["sj"][:] = 0
    assert not jtol.judge(log, 0.3).passed
    assert not jtol.judge(point_log(amplitude=0.6), 0.3).passed


def test_a_tone_seen_at_five_phases_a_period_passes():
    assert jtol.judge(point_log(divisor=20), 0.3).passed


@pytest.mark.parametrize("status", [(LOCKED, 0), (0, LOCKED), (0, 0)])
def test_an_unlocked_checker_fails(status):
    point = jtol.judge(point_log(status=status), 0.3)
    assert not point.passed and point.reason == "checker not locked"


@pytest.mark.parametrize("drop", [1, 2, 3])
def test_a_missing_read_fails(drop):
    log = point_log()
    del log["reads"][drop]
    assert not jtol.judge(log, 0.3).passed


def test_an_early_errors_read_fails():
    log = point_log()
    ui, addr, data = log["reads"][2]
    log["reads"][2] = (ui - 50000, addr, data)
    assert not jtol.judge(log, 0.3).passed


def test_an_unreadable_column_fails():
    log = point_log()
    log["sj"] = log["sj"][:-1]
    assert not jtol.judge(log, 0.3).passed
    log = point_log()
    log["state"][5] = np.nan
    assert not jtol.judge(log, 0.3).passed


def test_a_point_asks_the_amplitude_as_half_its_peak_to_peak_from_tracking():
    name, plus, bus = jtol.point_run(15, 2000, 31)
    assert plus["sj"] == pytest.approx(0.15) and plus["sj_hz"] == pytest.approx(RATE / 2000)
    assert plus["relative"] == 1 and plus["sj_delay"] == 0 and plus["poly"] == 31
    assert plus["stop_track_ui"] > jtol.END_READ_UI + 10
    assert bus[1] == run.bus_write(0, run.REG_PRBS, run.BIT_PRBS_ON | run.BIT_PRBS31 | run.BIT_PRBS_CLEAR,
                                   relative=True)
    assert "r2000" in name and "prbs31" in name


def test_an_amplitude_past_the_models_look_ahead_is_refused():
    p = {"step_v": np.zeros(10), "step_dt": 1e-12}
    jtol.check_reach(p, 8.0)
    with pytest.raises(jtol.JtolError):
        jtol.check_reach(p, 12.8)


def scan_file(tmp_path, corner, values, capped=()):
    tones = [{"divisor": d, "uipp": v, "capped": d in capped, "mask_uipp": jtol.mask_uipp(d),
              "first_fail": None if d in capped else {"uipp": v + 0.02, "poly": 7, "reason": "restart"},
              "runs": []} for d, v in zip(jtol.DIVISORS, values)]
    path = tmp_path / f"{corner}.json"
    path.write_text(json.dumps({"corner": corner, "rate": RATE, "x45_ui": 0.25, "tones": tones}))
    return str(path)


def test_report_tables_every_corner_and_marks_the_tones_below_the_mask(tmp_path):
    values = [4.76, 1.6, 0.54, 0.44, 0.4, 0.38, 0.38, 0.38, 0.38, 0.38]
    paths = [scan_file(tmp_path, c, values, capped=(20000,) if c == "ff" else ()) for c in ("tt", "ss", "ff")]
    table, plot = tmp_path / "jtol.md", tmp_path / "jtol.png"
    assert jtol.main(["--report", *paths, "--table", str(table), "--plot", str(plot), "--label", "a test"]) == 0
    text = table.read_text()
    assert "| rate/4000 | 0.3125 | 0.60 | 0.54 (below the mask) |" in text
    assert "≥ 4.76" in text and "from a test" in text
    assert "Tones below the mask: tt: rate/4000; ss: rate/4000; ff: rate/4000." in text
    assert plot.stat().st_size > 0


def test_report_refuses_a_garbled_or_repeated_scan(tmp_path, capsys):
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps({"corner": "tt", "rate": RATE, "x45_ui": 0.25, "tones": [{"divisor": 20}]}))
    table, plot = str(tmp_path / "t.md"), str(tmp_path / "p.png")
    assert jtol.main(["--report", str(bad), "--table", table, "--plot", plot]) == 1
    good = scan_file(tmp_path, "tt", [1.0] * len(jtol.DIVISORS))
    assert jtol.main(["--report", good, good, "--table", table, "--plot", plot]) == 1
    assert not os.path.exists(table)
    assert "two scans at tt" in capsys.readouterr().err


def test_missing_block_figures_fail(tmp_path):
    assert jtol.main(["--mask", "--params", str(tmp_path / "none.json"), "--work", str(tmp_path)]) == 1
