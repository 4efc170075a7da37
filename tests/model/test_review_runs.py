import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import params  # noqa: E402
import review_runs  # noqa: E402

STAND_IN = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")
SCRIPT = os.path.join(ROOT, "model", "review_runs.py")


@pytest.fixture(scope="module")
def p():
    return params.load(STAND_IN)


def test_fraction_rate_sits_between_the_codes(p):
    f = p["f_code"]
    band, code, rate = review_runs.fraction_rate(p, 0.8e9, 1 / 32)
    assert (band, code) == (params.UPPER, params.code_for_rate(f, 0.8e9, params.UPPER))
    assert np.log(rate / 2 / f[code]) / np.log(f[code + 1] / f[code]) == pytest.approx(1 / 32)


def test_half_step_rates_are_midway(p):
    f = p["f_code"]
    band, code, rates = review_runs.half_step_rates(p, 1.25e9)
    assert band == params.UPPER
    assert [(side, rate / 2) for side, rate in rates] == [
        (-1, pytest.approx((f[code - 1] + f[code]) / 2)), (1, pytest.approx((f[code] + f[code + 1]) / 2))]


def test_rates_below_the_upper_floor_take_the_lower_band(p):
    f = p["f_code"]
    band, code, rate = review_runs.fraction_rate(p, 1.5 * f[0], 1 / 2)
    assert band == params.LOWER
    assert rate == pytest.approx(np.sqrt(f[code] * f[code + 1]))


def test_walk_of_a_ramp_and_of_a_held_phase():
    periods = np.arange(200)
    assert review_runs.walk_ui(np.full(200, 0.5), 40, 168) == pytest.approx(0.0)
    ramp = 0.001 * 2 * periods
    # averages of periods 20..35 through 68..83
    assert review_runs.walk_ui(ramp, 40, 168) == pytest.approx(0.001 * 2 * 48)


def test_bit_errors_count_wrong_decisions():
    rate, delay = 1e9, 0.0
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    t0 = (np.arange(4) * 2 + 0.5) / rate
    samples = np.column_stack([t0, np.zeros(4), bits[0::2], t0 + 1 / rate, np.zeros(4), bits[1::2]])
    assert review_runs.bit_errors(samples, rate, delay, bits, 0, 8) == 0
    samples[1, 5] = 1 - samples[1, 5]
    assert review_runs.bit_errors(samples, rate, delay, bits, 0, 8) == 1
    assert review_runs.bit_errors(samples, rate, delay, bits, 4, 8) == 0


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines()
                                             if "=" in line and not line.startswith(("#", "PASS", "FAIL")))}


@pytest.mark.parametrize("test, cases", [("r3", 6), ("s6", 2)])
def test_runs_on_the_stand_in(tmp_path, test, cases):
    result = subprocess.run([sys.executable, SCRIPT, "--params", STAND_IN, "--test", test,
                             "--work", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith(("PASS", "FAIL"))]
    assert len(lines) == cases
    values = figures(result.stdout)
    assert values["cases"] == cases and values["unmeasured"] == 0
    assert values["failures"] == sum(line.startswith("FAIL") for line in lines)


def test_fails_without_params(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--params", "/nonexistent/params.json",
                             "--test", "r3", "--work", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
