import json
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..", "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import params  # noqa: E402

STAND_IN = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")


def test_stand_in_loads():
    p = params.load(STAND_IN)
    assert len(p["f_code"]) == 128
    c = params.nearest_code(p, 625e6)
    assert params.kp_table(p)[c] == pytest.approx(p["kp_codes"]["1.25e9"], rel=1e-9)
    assert params.ki_table(p)[c] == pytest.approx(p["ki_lsb"], rel=1e-12)


def test_missing_file(tmp_path):
    with pytest.raises(params.ParamsError):
        params.load(str(tmp_path / "nothing.json"))


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "ring": {"f_code_hz": [1, 2,')
    with pytest.raises(params.ParamsError):
        params.load(str(path))


@pytest.mark.parametrize("edit", [
    lambda d: d["ring"].pop("alpha"),
    lambda d: d["ring"].__setitem__("f_code_hz", d["ring"]["f_code_hz"][:127]),
    lambda d: d["ring"].__setitem__("ki_lsb", float("nan")),
    lambda d: d["ring"].__setitem__("f_code_hz", d["ring"]["f_code_hz"][::-1]),
    lambda d: d["step"].__setitem__("v", "flat"),
    lambda d: d["sampler"].__setitem__("offset_v", [0.0] * 4),
    lambda d: d["ring"].pop("icode_step"),
    lambda d: d["ring"]["icode_step"].pop("g"),
    lambda d: d["ring"]["icode_step"].__setitem__("g", []),
    lambda d: d["ring"]["icode_step"].__setitem__("g", [0.5, "x", 1.0]),
    lambda d: d["ring"]["icode_step"].__setitem__("dt_s", 0.0),
    lambda d: d["ring"]["icode_step"].__setitem__("g", [0.9] * (params.ISTEP_POINTS + 1)),
    lambda d: d["ring"]["icode_step"].update(dt_s=1e-9, g=[0.9] * 1700),
    lambda d: d["ring"].pop("icode_carries"),
    lambda d: d["ring"]["icode_carries"].pop(2),
    lambda d: d["ring"]["icode_carries"].append(dict(d["ring"]["icode_carries"][0])),
    lambda d: d["ring"]["icode_carries"][1].update({"from": 33}),
    lambda d: d["ring"]["icode_carries"][4].update(g=[]),
    lambda d: d["ring"]["icode_carries"][5].update(dt_s=-1e-9),
])
def test_bad_entries(tmp_path, edit):
    data = json.load(open(STAND_IN))
    edit(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParamsError):
        params.load(str(path))


def test_model_text_order(tmp_path):
    p = params.load(STAND_IN)
    path = tmp_path / "p.txt"
    params.write_model_text(p, str(path))
    numbers = np.array(path.read_text().split(), dtype=float)
    assert numbers[0] == pytest.approx(p["f_code"][0])
    assert numbers[127] == pytest.approx(p["f_code"][127])
    carries = sum(4 + len(g) for _, g in p["carries"])
    assert len(numbers) == 128 * 7 + 5 + 3 + len(p["step_v"]) + 2 + len(p["istep_g"]) + carries + 6 + 4
    # the integral DAC's step follows the channel's, as the model reads them
    k = 128 * 7 + 5 + 3 + len(p["step_v"])
    assert numbers[k] == len(p["istep_g"]) and numbers[k + 1] == pytest.approx(p["istep_dt"])
    assert np.allclose(numbers[k + 2:k + 2 + len(p["istep_g"])], p["istep_g"])


def test_recentre_weights_follow_the_code_steps():
    p = params.load(STAND_IN)
    up, down = params.recentre_weights(p)
    ki = params.ki_table(p)
    ln_f = np.log(p["f_code"])
    for c in (0, 40, 110, 111, 126):
        assert up[c] * ki[c] == pytest.approx(ln_f[c + 1] - ln_f[c], rel=1e-9)
        assert down[c + 1] * ki[c + 1] == pytest.approx(ln_f[c + 1] - ln_f[c], rel=1e-9)
    assert up[110] == pytest.approx(22.0, abs=0.1) and up[111] == pytest.approx(25.4, abs=0.1)
    assert down[0] == up[0] and up[127] == down[127]


def test_band_targets_and_codes():
    p = params.load(STAND_IN)
    assert params.ring_target(1.0e9, params.UPPER) == 0.5e9
    assert params.ring_target(0.25e9, params.LOWER) == 0.25e9
    for rate in (0.25e9, 0.5e9):
        upper = params.code_for_rate(p["f_code"], 2 * rate, params.UPPER)
        lower = params.code_for_rate(p["f_code"], rate, params.LOWER)
        assert upper == lower == params.nearest_code(p, rate)


def test_expected_band():
    p = params.load(STAND_IN)
    floor = 2 * p["f_code"][0]
    assert params.expected_band(p["f_code"], 1.01 * floor) == params.UPPER
    assert params.expected_band(p["f_code"], 0.99 * floor) == params.LOWER
    assert params.expected_band(p["f_code"], 0.5e9, "lower") == params.LOWER
    assert params.expected_band(p["f_code"], 0.2e9, "upper") == params.UPPER
