import pytest

import logic

GOOD = """PASS fine_sign_prbs7_rj0.00_eps+0.05% net 3.01
FAIL fine_nolock_prbs7_rj0.00_eps+15% locked after 812 words
PASS fine_serial_prbs7_rj0.00_eps+0.3% 0 words differ
checks = 3
failures = 1
"""


def listing(lines):
    failed = sum(line.startswith("FAIL") for line in lines)
    return "\n".join(lines + [f"failures = {failed}", f"checks = {len(lines)}"]) + "\n"


def test_good_output():
    checks, failures, failed, items = logic.parse(GOOD, "fine")
    assert (checks, failures) == (3, 1)
    assert failed == ["fine: fine_nolock_prbs7_rj0.00_eps+15% locked after 812 words"]
    assert items == [("fine/fine_sign_prbs7_rj0.00_eps+0.05%", True),
                     ("fine/fine_nolock_prbs7_rj0.00_eps+15%", False),
                     ("fine/fine_serial_prbs7_rj0.00_eps+0.3%", True)]


def test_figures_in_either_order():
    swapped = GOOD.replace("checks = 3\nfailures = 1\n", "failures = 1\nchecks = 3\n")
    assert logic.parse(swapped, "fine")[:2] == (3, 1)


@pytest.mark.parametrize("text", [
    GOOD.replace("checks = 3", "checks = 4"),
    GOOD.replace("failures = 1", "failures = 0"),
    GOOD.replace("FAIL fine_nolock", "PASS fine_nolock"),
    GOOD + "PASS extra_check\n",
    GOOD + "checks = 3\n",
])
def test_count_not_matching_lines_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text, "fine")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "checks = 0\nfailures = 0\n",
    "Segmentation fault (core dumped)\n",
    "PASS a\nFAIL b\nchecks = two\nfailures = 1\n",
    "%Error: wk_sequencer.sv:12: syntax error\nchecks = 1\n",
])
def test_empty_or_garbled_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text, "model")


CASES = [
    "PASS S2/halved_1g25 restart after the change",
    "FAIL S2/halved_0g8 tracking again within 700k UI (inf UI)",
    "PASS S5/step_0g8_1g0 at rate/2, no harmonic lock",
    "FAIL S3/drift_temp no phase slip (phase p-p 0.612 UI against 0.5 UI)",
    "FAIL S3/drift_both no bit error (prbs errors 288)",
    "FAIL T7/drift_both_400k no restart (fcode 126 -> 103, 1 host writes of LOOP)",
    "PASS T7/drift_temp_400k no bit error (prbs errors 0)",
    "PASS S4/under_0p4_lower_floor under_range set",
    "FAIL S7/lower_0g25 tracking in band 1",
    "FAIL S6/forced_lower_0g5 at rate/2, ring at the rate",
    "PASS S9/under_then_1g25 tracking at 1.25 Gb/s",
    "PASS R6/above_reach never tracking",
    "PASS R10/idle_zeros no_data set",
    "FAIL R10/data_late tracking within 700k UI of the data (inf UI)",
    "PASS S8/ck45_0p31 no restart",
    "FAIL R2/halvings_0g5 no restart after lock",
    "FAIL T1/drop_0g5_at_90us tracking at the new rate within 700k UI (inf UI)",
    "PASS T1/drop_0g6_at_30us at rate/2, no harmonic lock (f/(rate/2) = 1.0000)",
    "PASS U1/fine_up_0g5_1g25 back to the coarse search with no restart (at code 23)",
    "FAIL R10/lost_in_fine_1g25 no frequency lock after the data stop (over 200 us)",
    "FAIL T2/sparse_5m under_range within 1 ms (never, FLAGS 0)",
    "FAIL T2/idle_0v_offsets_5mv a sticky flag within 1 ms (FLAGS 0)",
    "PASS V1/drift_supply_up_1m6 no restart (fcode 117 -> 112, 3 host writes of LOOP)",
    "FAIL V1/drift_supply_down_1m6 no phase slip (phase p-p 0.612 UI against 0.5 UI)",
    "PASS V1/drift_temp_up_1m6 no bit error (prbs errors 0)",
    "PASS V1/drift_temp_down_1m6 no bit error (prbs errors 0)",
    "PASS V1/drift_both_up_1m6 no restart (fcode 126 -> 104, 13 host writes of LOOP)",
    "FAIL V1/drift_both_down_1m6 no restart (fcode 103 -> 126, 4 host writes of LOOP)",
    "PASS V4/fire_0.98_0.5g 8 starts tracking within 700k UI (0 late, worst 130201 UI)",
    "FAIL V4/fire_1.02_1.25g 8 starts tracking within 700k UI (4 late, worst 1000000 UI)",
]

UNITS = [
    ("fine", "PASS fine_sign_prbs31_rj0.05_eps-4.00% net 0.95"),
    ("fine", "FAIL fine_nolock_prbs31_rj0.05_eps-20% locked"),
    ("fine", "FAIL fine_serial_prbs7_rj0.15_eps+2.0% 3 words differ"),
    ("logic", "FAIL rate_halved_in_tracking lock never lost"),
    ("logic", "PASS rate_step_1.25 tracking again"),
    ("logic", "FAIL idle_ones_no_data no_data 0"),
    ("logic", "FAIL over_range_sticky flag cleared by the restart"),
    ("logic", "PASS recentre_weights icode -20.1 +28.0"),
    ("logic", "FAIL band_forced_upper_under_range under_range -1 words after the write"),
    ("logic", "PASS under_range_at_code_0 lower band at word 314"),
    ("logic", "FAIL prbs_stuck_zeros relocked 1"),
    ("logic", "PASS prbs_stuck_ones_relock checker locked 1"),
    ("logic", "PASS clock_alive_wclk_stopped alive 0 after 500"),
    ("logic", "PASS top_in_range_no_over_range over_range 0"),
    ("reset", "FAIL reset_clock_alive unknown in 3 of 1359 samples"),
    ("reset", "PASS reset_band unknown in 0 of 1359 samples"),
]

EXPECTED = {
    "scurve_failures": 1,
    "halving_failures": 2,
    "rate_step_failures": 0,
    "drift_failures": 2,
    "drift_fast_failures": 1,
    "below_floor_failures": 3,
    "underrange_release_failures": 0,
    "monitor_failures": 0,
    "overrange_failures": 1,
    "nodata_failures": 2,
    "coarse_drop_failures": 1,
    "fine_step_failures": 0,
    "fine_loss_failures": 1,
    "sparse_failures": 2,
    "prbs_stuck_failures": 1,
    "clock_alive_failures": 1,
    "top_in_range_failures": 0,
    "drift_supply_up_failures": 0,
    "drift_supply_down_failures": 1,
    "drift_temp_up_failures": 0,
    "drift_temp_down_failures": 0,
    "drift_both_up_failures": 0,
    "drift_both_down_failures": 1,
    "fire_ratio_failures": 1,
}


def items_of(unit_lines, case_lines):
    items = []
    for part in ("fine", "logic", "reset"):
        lines = [line for p, line in unit_lines if p == part]
        items += logic.parse(listing(lines), part)[3]
    return items + logic.parse(listing(case_lines), "model")[3]


@pytest.mark.parametrize("order", [1, -1])
def test_group_figures_on_a_case_listing(order):
    items = items_of(UNITS[::order], CASES[::order])
    assert logic.group_failures(items) == EXPECTED


def test_group_not_run_is_a_failure():
    items = items_of(UNITS, [line for line in CASES if " S8/" not in line and " R6/" not in line])
    figures = logic.group_failures(items)
    assert figures["monitor_failures"] == 1
    assert figures["overrange_failures"] == 1
    assert figures["nodata_failures"] == 2 and figures["fine_loss_failures"] == 1
    assert logic.group_failures([])["scurve_failures"] == 1
    assert set(logic.group_failures([])) == set(EXPECTED)


def test_main_prints_groups_and_totals(monkeypatch, capsys, tmp_path):
    parts = [(3, 1, ["fine: FAIL x"], [("fine/fine_sign_a", True), ("fine/fine_nolock_b", False),
                                        ("fine/fine_serial_c", True)])]
    monkeypatch.setattr(logic, "UNITS", [])
    monkeypatch.setattr(logic, "BUILD", str(tmp_path))
    monkeypatch.setattr(logic, "reset_test", lambda: parts[0])
    monkeypatch.setattr("sys.argv", ["logic.py", "--unit-only"])
    assert logic.main() == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert figures["failures"] == "1" and figures["checks"] == "3"
    assert figures["scurve_failures"] == "1"
    assert figures["monitor_failures"] == "1"


def test_model_cases_run_on_the_generated_block_figures():
    # review T7: the closed-loop cases read block figures that bench/blocks.py measured, not a
    # stand-in
    import json
    import os
    assert logic.DEFAULT_PARAMS.endswith(os.path.join("model", "params_tt.json"))
    raw = json.load(open(logic.DEFAULT_PARAMS))
    assert raw["generated"].startswith("written by make params-tt")
    assert raw["corner"] == "tt"
    assert raw["ring"]["df_dvdd"] > 0.1 and raw["ring"]["df_dtemp"] > 5e-4
    assert not {"ring.df_dvdd", "ring.df_dtemp", "sampler.offset_v"} & set(raw["assumed"])
    assert raw["sampler"]["offset_samples"] > 1


def test_listed_misses_count_apart():
    items = items_of(UNITS, CASES)
    failed = sum(not ok for _, ok in items)
    outside, missed = logic.split_failures(items, failed)
    assert missed == 1
    assert outside == failed - 1


def test_only_listed_misses_failing_leaves_no_failure():
    items = [("model/T7/drift_both_400k", False), ("model/S3/drift_vdd", True), ("fine/fine_sign_x", True)]
    assert logic.split_failures(items, 1) == (0, 1)


def test_failures_not_matching_items_fail():
    with pytest.raises(logic.BenchError):
        logic.split_failures([("model/T7/drift_both_400k", False)], 2)


def test_only_one_unit_bench(monkeypatch, capsys, tmp_path):
    ran = []

    def fake_unit(name, *rest):
        ran.append(name)
        return 2, 0, [], [(f"{name}/fine_sign_a", True), (f"{name}/fine_lock_b", True)]

    monkeypatch.setattr(logic, "unit", fake_unit)
    monkeypatch.setattr(logic, "BUILD", str(tmp_path))
    monkeypatch.setattr(logic, "reset_test", lambda: pytest.fail("the reset test ran"))
    monkeypatch.setattr(logic, "model_cases", lambda params: pytest.fail("the model cases ran"))
    monkeypatch.setattr("sys.argv", ["logic.py", "--only", "fine"])
    assert logic.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert ran == ["fine"]
    assert figures["scurve_failures"] == "0" and figures["checks"] == "2"
