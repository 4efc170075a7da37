import pytest

import sweep
import wk

GOOD = """# 0.50G (0.5000 Gb/s): 2 of 2 starts locked, worst 358 ppm, 125954 UI to tracking
# 0.40 x floor (0.1566 Gb/s): under_range (hold, state 5 at code 0): as expected
failed_rates = 0
overrange_flag = 1
underrange_flag = 1
lower_failed_rates = 0
near_reach_failures = 0
worst_freq_err_ppm = 456.261
worst_lock_ui = 218751
prbs_bits = 65536
unexpected_cases = 0
runs = 68
"""


def test_figures_of_a_good_sweep():
    figures = sweep.read_figures(GOOD)
    assert figures["failed_rates"] == 0
    assert figures["underrange_flag"] == 1
    assert figures["worst_lock_ui"] == 218751


@pytest.mark.parametrize("name", sweep.FIGURES)
def test_missing_figure_fails(name):
    text = "\n".join(l for l in GOOD.splitlines() if not l.startswith(name + " "))
    with pytest.raises(wk.BenchError):
        sweep.read_figures(text)


@pytest.mark.parametrize("text", [
    GOOD.replace("failed_rates = 0", "failed_rates = none"),
    GOOD.replace("overrange_flag = 1", "overrange_flag = nan"),
    GOOD + "failed_rates = 0\n",
    GOOD.replace("runs = 68", "runs = 0"),
    "",
])
def test_garbled_output_fails(text):
    with pytest.raises(wk.BenchError):
        sweep.read_figures(text)
