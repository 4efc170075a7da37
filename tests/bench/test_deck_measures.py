import os
import re
import subprocess

import pytest

from conftest import CASES, ROOT

DECKS = os.path.join(CASES, "decks")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|failed!|timestep too small|simulation interrupted")


def control_block(deck):
    """The .control ... .endc lines of a committed bench deck, verbatim."""
    lines = open(os.path.join(ROOT, "bench", deck)).read().splitlines()
    marks = [k for k, line in enumerate(lines) if line.strip().lower() in (".control", ".endc")]
    if len(marks) != 2 or lines[marks[0]].strip().lower() != ".control":
        raise AssertionError(f"{deck}: not one .control ... .endc block")
    block = lines[marks[0]:marks[1] + 1]
    if "set num_threads=1" not in [line.strip() for line in block]:
        raise AssertionError(f"{deck}: the control block does not set one thread")
    return block


def case_table(deck):
    """{vector: values} of the compose lines that list the deck's cases."""
    table = {}
    for line in control_block(deck):
        m = re.match(r"\s*compose\s+(\w+)\s+values\s+(.*)$", line)
        if m:
            table[m.group(1)] = [float(x) for x in m.group(2).split()]
    if not table or len({len(v) for v in table.values()}) != 1:
        raise AssertionError(f"{deck}: no case table")
    count = len(next(iter(table.values())))
    return [{name: values[j] for name, values in table.items()} for j in range(count)]


class Run:
    def __init__(self, text, returncode):
        self.text, self.returncode = text, returncode
        self.lines = text.splitlines()
        self.errors = [line for line in self.lines if ERROR.search(line)]

    def values(self, name):
        return [m.group(1) for m in (re.match(rf"^\s*{name}\s*=\s*(\S*)\s*$", line) for line in self.lines) if m]

    def figure(self, name):
        found = self.values(name)
        if len(found) != 1 or not NUMBER.fullmatch(found[0]):
            raise AssertionError(f"{name}: expected one number, found {found}")
        return float(found[0])

    def has_number(self, name):
        return any(NUMBER.fullmatch(v) for v in self.values(name))

    def clean(self):
        assert self.returncode == 0, self.text[-2000:]
        assert not self.errors, self.errors[:4]
        return self


@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """ngspice on a test circuit from tests/cases/decks with a committed deck's control block."""
    done = {}

    def run(deck, circuit):
        if (deck, circuit) not in done:
            text = open(os.path.join(DECKS, circuit)).read()
            if re.search(r"(?im)^\s*\.(control|endc|end)\s*$", text):
                raise AssertionError(f"{circuit}: a test circuit holds no control block and no .end")
            folder = tmp_path_factory.mktemp(circuit.replace(".", "_"))
            path = folder / "run.sp"
            path.write_text(text.rstrip("\n") + "\n" + "\n".join(control_block(deck)) + "\n.end\n")
            proc = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                                  text=True, errors="replace", timeout=300)
            done[deck, circuit] = Run(proc.stdout + "\n" + proc.stderr, proc.returncode)
        return done[deck, circuit]

    return run


# startup.sp
# The test circuits drive ck0 .. ck270 from pulse sources of 4 ns period and 100 ps edges. Each
# case's start, in ns after its ramp, and the order of its phases follow the case's parameters.

STARTUP_EDGE_NS = 0.1


def startup_in_order(c):
    return 20 + 10 * c["c0"] + 30 * c["c90"] + 20 * c["c180"] + 60 * c["c270"], True


def startup_worst_first(c):
    return 150 - 10 * c["c0"] - 20 * c["c90"] - 30 * c["c180"] - 40 * c["c270"], True


def startup_failing(c):
    late = c["c0"] * c["c180"] * (190 if c["ctr"] > 50 else 175)
    return 20 + late, c["c270"] == 0


@pytest.mark.parametrize("circuit, expect, worst", [
    ("startup_in_order.cir", startup_in_order, 6),
    ("startup_worst_first.cir", startup_worst_first, 0),
])
def test_startup_known_starts(simulate, circuit, expect, worst):
    run = simulate("startup.sp", circuit).clean()
    starts = [expect(c)[0] + STARTUP_EDGE_NS / 2 for c in case_table("startup.sp")]
    assert len(starts) == 7
    assert starts.index(max(starts)) == worst and starts.count(max(starts)) == 1
    for j, start in enumerate(starts, 1):
        assert run.figure(f"t_start_ns_case{j}") == pytest.approx(start, abs=1e-3)
    assert run.figure("ok") == 1
    assert run.figure("t_start_ns") == pytest.approx(max(starts), abs=1e-3)
    assert not any(line.startswith("not started") for line in run.lines)


def test_startup_out_of_order_or_late_fails(simulate):
    run = simulate("startup.sp", "startup_failing.cir").clean()
    failed = []
    for j, c in enumerate(case_table("startup.sp"), 1):
        start, in_order = startup_failing(c)
        start += STARTUP_EDGE_NS / 2
        if in_order and start <= 200:
            assert run.figure(f"t_start_ns_case{j}") == pytest.approx(start, abs=1e-3)
        else:
            failed.append(j)
            assert not run.has_number(f"t_start_ns_case{j}")
            assert any(line.startswith(f"not started: case {j} ") for line in run.lines)
    assert failed == [3, 5, 7]
    assert run.figure("t_start_ns_case6") == pytest.approx(195.05, abs=1e-3)
    assert run.figure("ok") == 0
    assert not run.has_number("t_start_ns")


# startup_smooth.cir: no breakpoints at the phases' edges, so every crossing falls between the
# deck's own time steps. Periods 6 % long move the start to the first ck0 rise after them, periods
# 4 % long or short and ck90 late by 2 or 4 % of a period pass, and 6 % late fails.

STARTUP_SMOOTH_PERIOD_NS = 5.317


def startup_smooth(c):
    early = STARTUP_SMOOTH_PERIOD_NS * (1 + 0.06 * c["c0"] - 0.04 * c["c90"])
    start = 20.037 + 10 * c["c270"] + (10 * early if abs(early / STARTUP_SMOOTH_PERIOD_NS - 1) > 0.05 else 0)
    return start, 0.04 * c["c180"] + 0.02 * c["c270"] < 0.05


def test_startup_crossings_between_time_steps(simulate):
    run = simulate("startup.sp", "startup_smooth.cir").clean()
    failed = []
    for j, c in enumerate(case_table("startup.sp"), 1):
        start, in_order = startup_smooth(c)
        if in_order:
            # the time step's error on a crossing, 0.5 % of a period
            assert run.figure(f"t_start_ns_case{j}") == pytest.approx(start, abs=0.005 * STARTUP_SMOOTH_PERIOD_NS)
        else:
            failed.append(j)
            assert not run.has_number(f"t_start_ns_case{j}")
            assert any(line.startswith(f"not started: case {j} ") for line in run.lines)
    assert failed == [5]
    assert run.figure("ok") == 0


# dac.sp
# The test circuits put a behavioural current source, set by the code sources, ahead of vaf.

def dac_table(circuit):
    codes = range(128)
    return {"dac_linear.cir": [100.0 + c for c in codes],
            "dac_square.cir": [100.0 * (1 + (c / 127) ** 2) for c in codes],
            "dac_segment_open.cir": [100.0 + c - 2 * ((c >> 1) & 1) for c in codes]}[circuit]


@pytest.mark.parametrize("circuit, largest, smallest", [
    ("dac_linear.cir", 0, 126),
    ("dac_square.cir", 126, 0),
    ("dac_segment_open.cir", 3, 1),
])
def test_dac_known_steps(simulate, circuit, largest, smallest):
    run = simulate("dac.sp", circuit).clean()
    table = dac_table(circuit)
    steps = [100 * (table[c + 1] / table[c] - 1) for c in range(127)]
    assert steps.index(max(steps)) == largest and steps.index(min(steps)) == smallest
    assert run.figure("if0_ua") == pytest.approx(table[0], rel=1e-5)
    assert run.figure("if127_ua") == pytest.approx(table[127], rel=1e-5)
    assert run.figure("max_step_pct") == pytest.approx(max(steps), rel=1e-5)
    assert run.figure("min_step_pct") == pytest.approx(min(steps), rel=1e-5)


def test_dac_open_segment_fails_the_minimum_step(simulate):
    run = simulate("dac.sp", "dac_segment_open.cir").clean()
    assert run.figure("min_step_pct") == pytest.approx(-100 / 101, rel=1e-5)
    assert run.figure("min_step_pct") < 0.05


def test_dac_code_without_current_fails_both_steps(simulate):
    run = simulate("dac.sp", "dac_dead_code.cir").clean()
    table = [(100.0 + c) * (c != 64) for c in range(128)]
    assert run.figure("if0_ua") == pytest.approx(table[0], rel=1e-5)
    assert run.figure("if127_ua") == pytest.approx(table[127], rel=1e-5)
    assert run.figure("min_step_pct") == pytest.approx(-100, rel=1e-5)
    assert run.figure("max_step_pct") == pytest.approx(100 * (table[65] * 1e-6 / 1e-12 - 1), rel=1e-5)
    assert run.figure("max_step_pct") > 1.5


# ring_core.sp
# The test circuits drive ck0 .. ck270 from pulse sources of 4 ns period at code 0, 2 ns at code
# 127 and 50 ps edges, with ck90 late by a known fraction of a period.

RING_EDGE_NS = 0.05
RAMP_END_NS = 20.0


def ring_period(c):
    return 4.0 - 2.0 * c["cc"]


def ring_cases(run):
    found = {}
    for line in run.lines:
        m = re.match(r"^case(\d+): start_ns = (\S+), periods_in_order = (\S+), ok = (\S+), window_ns = (\S+)$",
                     line)
        if m:
            found[int(m.group(1))] = tuple(float(x) for x in m.group(2, 3, 4, 5))
    return found


def ring_in_order_late(c):
    return 0.01 * (1 + 2 * c["c0"] * (1 - c["c90"]) * (1 - c["c270"]))


def ring_worst_first_late(c):
    return 0.01 * (1 + 2 * (1 - c["c0"]) * (1 - c["cc"]))


def ring_in_order_start(c):
    return 20 + 30 + 10 * c["c90"] + 20 * c["c270"] + RING_EDGE_NS / 2


def ring_worst_first_start(c):
    """First ck0 rise after the ramp; ck0 is high at the ramp's end in every case."""
    period = ring_period(c)
    first = 19.5 - (1 - c["cc"]) + RING_EDGE_NS / 2
    assert first < RAMP_END_NS < first + period / 2
    return first + period


@pytest.mark.parametrize("circuit, late, start, worst", [
    ("ring_core_in_order.cir", ring_in_order_late, None, 4),
    ("ring_core_worst_first.cir", ring_worst_first_late, ring_worst_first_start, 0),
])
def test_ring_core_known_frequency_and_quadrature(simulate, circuit, late, start, worst):
    run = simulate("ring_core.sp", circuit).clean()
    cases = case_table("ring_core.sp")
    errors = [2 * late(c) for c in cases]
    assert errors.index(max(errors)) == worst and errors.count(max(errors)) == 1
    found = ring_cases(run)
    assert sorted(found) == list(range(1, len(cases) + 1))
    for j, c in enumerate(cases, 1):
        assert found[j][2] == 1
        if start is not None:
            assert found[j][0] == pytest.approx(start(c) - RAMP_END_NS, abs=1e-3)
    assert run.figure("start_ok") == 1
    assert run.figure("f_code0_mhz") == pytest.approx(250, rel=1e-5)
    assert run.figure("f_code127_mhz") == pytest.approx(500, rel=1e-5)
    assert run.figure("quad_err_ui") == pytest.approx(max(errors), abs=1e-5)


def test_ring_core_start_after_the_ramp(simulate):
    run = simulate("ring_core.sp", "ring_core_in_order.cir").clean()
    found = ring_cases(run)
    for j, c in enumerate(case_table("ring_core.sp"), 1):
        assert found[j][0] == pytest.approx(ring_in_order_start(c) - RAMP_END_NS, abs=1e-3)


def test_ring_core_out_of_order_fails(simulate):
    run = simulate("ring_core.sp", "ring_core_out_of_order.cir").clean()
    found = ring_cases(run)
    assert [found[j][2] for j in sorted(found)] == [1, 1, 0, 1, 1]
    assert found[3][1] == 0
    assert found[3][3] == 280
    assert run.figure("start_ok") == 0
    assert run.figure("quad_err_ui") == pytest.approx(1)


def test_ring_core_stopped_case_fails_start_and_quadrature(simulate):
    run = simulate("ring_core.sp", "ring_core_stopped.cir").clean()
    found = ring_cases(run)
    assert [found[j][2] for j in sorted(found)] == [1, 1, 0, 1, 1]
    assert found[3][1] == 0
    assert found[3][3] == 280
    assert run.figure("start_ok") == 0
    assert run.figure("f_code0_mhz") == pytest.approx(250, rel=1e-5)
    assert run.figure("f_code127_mhz") == pytest.approx(500, rel=1e-5)
    assert run.figure("quad_err_ui") == pytest.approx(1)


def test_ring_core_phase_step_beyond_five_percent_fails_the_start(simulate):
    run = simulate("ring_core.sp", "ring_core_skewed.cir").clean()
    found = ring_cases(run)
    assert [found[j][2] for j in sorted(found)] == [1, 1, 0, 1, 1]
    assert run.figure("start_ok") == 0


def test_ring_core_quadrature_counts_every_case(simulate):
    run = simulate("ring_core.sp", "ring_core_skewed.cir").clean()
    assert run.figure("quad_err_ui") == pytest.approx(0.12, abs=1e-5)


def ring_late_start(c):
    return 10 + 170 * c["c0"] * c["c90"] + 195 * c["c0"] * c["c270"] + RING_EDGE_NS / 2


def test_ring_core_late_start_runs_the_whole_window(simulate):
    run = simulate("ring_core.sp", "ring_core_late_start.cir").clean()
    found = ring_cases(run)
    cases = case_table("ring_core.sp")
    assert sorted(found) == list(range(1, len(cases) + 1))
    for j, c in enumerate(cases, 1):
        start = ring_late_start(c)
        assert found[j][0] == pytest.approx(start, abs=1e-3)
        assert found[j][2] == (1 if start <= 200 else 0)
        assert found[j][3] == (280 if start > 40 else 80 - 40 * c["cc"])
    assert [found[j][2] for j in sorted(found)] == [1, 1, 0, 1, 1]
    assert run.figure("start_ok") == 0
    assert run.figure("f_code0_mhz") == pytest.approx(250, rel=1e-5)
    assert run.figure("f_code127_mhz") == pytest.approx(500, rel=1e-5)
    assert run.figure("quad_err_ui") == pytest.approx(0.02, abs=1e-5)


# tb_pi: ideal clocks whose frequency follows the ring current, so the deck's own trim, steps and
# windows run as they do on wk_pi

def test_pi_known_positions(simulate):
    run = simulate("tb_pi.sp", "pi_known.cir").clean()
    for suffix in ("", "_400", "_250"):
        assert run.figure("ck45_ui" + suffix) == pytest.approx(0.28, abs=1e-3)
        assert run.figure("ck225_ui" + suffix) == pytest.approx(0.23, abs=1e-3)
        assert run.figure("duty45" + suffix) == pytest.approx(0.5, abs=1e-3)
        assert run.figure("pi_on_uw" + suffix) == pytest.approx(540, rel=1e-3)
    assert run.figure("f_mhz") == pytest.approx(625, rel=1e-3)
    assert run.figure("f_mhz_400") == pytest.approx(400, rel=1e-3)
    assert run.figure("f_mhz_250") == pytest.approx(250, rel=1e-3)
    assert run.figure("lock_ns") == 0
    assert run.figure("pi_off_uw") == pytest.approx(0.0018, rel=1e-2)
    assert run.figure("ck45_err_ui") == pytest.approx(0.03, abs=1e-3)


def test_pi_position_moving_into_the_window_fails(simulate):
    run = simulate("tb_pi.sp", "pi_late_lock.cir")
    assert run.returncode != 0
    assert any("not locked" in line for line in run.lines)
    assert not run.has_number("ck45_err_ui")


def test_pi_output_without_edges_fails(simulate):
    run = simulate("tb_pi.sp", "pi_stuck.cir")
    assert run.returncode != 0
    assert any("measures failed" in line for line in run.lines)
    assert not run.has_number("ck45_err_ui")
