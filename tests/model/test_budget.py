import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import budget  # noqa: E402
import params  # noqa: E402

STAND_IN = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")


def test_factors_multiply_to_the_ratio():
    p = params.load(STAND_IN)
    b = budget.budget(p, 1.25e9, 4)
    product = b["factor_alpha"] * b["factor_ip0"] * b["factor_sigma"] * b["factor_constants"]
    assert b["bw_ratio"] == pytest.approx(product, rel=1e-9)
    assert b["factor_constants"] == pytest.approx(1000 * 8.0 / (1280 * 1.04375 * 2 * 3.14159265), rel=0.01)
    assert b["factor_ip0"] == pytest.approx(1.0, abs=1e-3)


def test_integral_zero_scales_with_ki():
    p = params.load(STAND_IN)
    assert budget.budget(p, 0.8e9, 3)["zero_over_bw"] == pytest.approx(
        2 * budget.budget(p, 0.8e9, 2)["zero_over_bw"], rel=1e-9)


def test_sigma_includes_the_test_rj():
    p = params.load(STAND_IN)
    b = budget.budget(p, 0.5e9, 4)
    assert b["sigma_pd_ui"] ** 2 == pytest.approx(0.05 ** 2 + b["non_random_ui"] ** 2, rel=1e-9)


@pytest.mark.parametrize("rate", [0.5e9, 0.8e9, 1.25e9])
def test_reset_ki_puts_the_zero_below_a_fifth(rate):
    import run
    p = params.load(STAND_IN)
    assert budget.budget(p, rate, run.KI_RESET)["zero_over_bw"] <= 0.2
