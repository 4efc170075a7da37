import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402
import params  # noqa: E402
import run  # noqa: E402

STAND_IN = os.path.join(ROOT, "tests", "cases", "model_params_tt.json")
LOGIC = os.path.join(ROOT, "rtl", "wk_logic.sv")


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    work = str(tmp_path_factory.mktemp("model"))
    p = params.load(STAND_IN)
    text = os.path.join(work, "params.txt")
    params.write_model_text(p, text)
    return p, run.Runner(work, run.built_binary(), text, p, ring_jitter=0.0)


def free_running(runner, code, icode):
    plus = {"rate": 0.5e9, "rj": 0.0, "force": 1, "fcode": code, "icode": icode, "pd_en": 0,
            "max_ui": 20000}
    log = runner.run(f"free_{code}_{icode}", plus)
    return (log["period"][-1] - log["period"][2]) / (log["t"][-1] - log["t"][2])


def test_ring_follows_table_and_integral_dac(model):
    p, runner = model
    assert free_running(runner, 50, 64) == pytest.approx(p["f_code"][50], rel=1e-6)
    ki = params.ki_table(p)[50]
    assert free_running(runner, 50, 80) == pytest.approx(p["f_code"][50] * np.exp(16 * ki), rel=1e-6)
    assert free_running(runner, 50, 48) == pytest.approx(p["f_code"][50] * np.exp(-16 * ki), rel=1e-6)


@pytest.mark.parametrize("band, divide", [("auto", 1), ("lower", 2)])
def test_lower_band_samples_on_the_ring_divided_by_two(model, band, divide):
    p, runner = model
    plus = {"rate": 0.5e9, "rj": 0.0, "force": 1, "fcode": 50, "icode": 64, "pd_en": 0,
            "max_ui": 20000}
    log = runner.run(f"divided_{band}", plus, band=band)
    sampling = (log["period"][-1] - log["period"][2]) / (log["t"][-1] - log["t"][2])
    assert sampling == pytest.approx(p["f_code"][50] / divide, rel=1e-6)
    assert log["end_band"] == divide - 1
    assert np.all(log["band"] == divide - 1)


def test_band_is_written_and_read_back(model):
    p, runner = model
    plus = {"rate": 0.25e9, "seed": 4, "poly": 7, "rj": 0.05, "max_ui": 30000}
    log = runner.run("band_lower", plus, [run.bus_read(20000, run.REG_BAND),
                                          run.bus_read(20010, run.REG_STATUS)], band="lower")
    assert log["reads"][-2][1:] == (run.REG_BAND, run.BAND_MODES["lower"])
    assert log["reads"][-1][2] & run.BIT_STATUS_BAND
    assert log["end_band"] == 1
    with pytest.raises(run.ModelError):
        runner.run("band_bad", plus, band="middle")


def test_sampler_voltage_is_step_superposition(model):
    p, runner = model
    rate = 1.25e9
    plus = {"rate": rate, "poly": 7, "seed": 1, "rj": 0.0, "force": 1, "fcode": 111, "icode": 64,
            "pd_en": 1, "phase": 0.5, "max_ui": 300}
    samples = runner.run("superposition", plus, dlog=True)["dsamples"]
    v, dt = p["step_v"], p["step_dt"]
    g = (v - p["step_v0"]) / (v[-1] - p["step_v0"])
    level = 2.0 * np.array(run.prbs7_bits(400)) - 1
    steps = np.diff(np.concatenate([[0.0], level]))
    mid, half = 0.5 * (p["step_v0"] + v[-1]), 0.5 * (v[-1] - p["step_v0"])
    for t, volts in zip(samples[:, 0], samples[:, 1]):
        k = np.arange(int(t * rate) + 1)
        expected = mid + half * np.sum(steps[k] * np.interp(t - k / rate, np.arange(len(g)) * dt, g,
                                                             left=0.0, right=1.0))
        assert volts == pytest.approx(expected, abs=2e-4)


def test_lane_eye_is_open_and_checked(model):
    p, runner = model
    eye = run.lane_eye(runner, p, 1.25e9, params.nearest_code(p, 625e6))
    assert 100 < eye < 400


@pytest.mark.parametrize("args", [
    ["--params", "/nonexistent/params.json", "--rate", "1.25e9", "--mode", "model"],
    ["--params", STAND_IN, "--mode", "model", "--binary", "/nonexistent/wk_model"],
])
def test_command_fails_without_inputs(args):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run.py")] + args,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_fails_on_garbled_params(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text("corner = tt")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "run.py"), "--params",
                             str(path), "--mode", "lane"], capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("ratio, fires", [(0.95, True), (1.03, False)])
def test_coarse_detector_threshold(model, ratio, fires):
    p, runner = model
    code = 60
    rate = 2 * p["f_code"][code] / ratio
    plus = {"rate": rate, "poly": 7, "seed": 2, "rj": 0.0, "force": 1, "fcode": code, "icode": 64,
            "pd_en": 0, "max_ui": 3000}
    log = runner.run(f"cfd_{ratio}", plus)
    assert bool(np.any(log["fc_up"] > 0)) is fires


def test_loop_word():
    assert run.loop_word(25.4, 22.02, 1) == 25 | 1 << 8 | 22 << 16
    assert run.loop_word(0.2, 300, 7) == 1 | 7 << 8 | 127 << 16


def test_handover_weights_come_from_the_fine_search(model):
    p, runner = model
    # rate/2 midway in the 1.20 % step 23 -> 24, where the step's own weights matter most
    rate = 2 * np.sqrt(p["f_code"][23] * p["f_code"][24])
    plus = {"rate": rate, "seed": 3, "poly": 7, "rj": 0.05, "max_ui": 1.5e6,
            "stop_lock_ui": run.LOCK_WINDOW_UI + 2048}
    log = runner.run("host_search", plus, [run.bus_write(0, run.REG_CONTROL, run.BIT_HOLD_FLL)])
    assert log["reads"][0][2] == runner.loops[0]

    lock = log["t"][np.flatnonzero(log["freq_lock"] > 0)[0]] * rate
    before = [w for w in log["host_search"] if float(w[0]) < lock]
    assert before
    low, high, word = int(before[-1][1]), int(before[-1][2]), int(before[-1][3], 16)
    down = 0x7F << 16
    assert 0 <= high - low <= 1
    assert word == (runner.loops[low] & ~down) | (runner.loops[high] & down)

    # either frozen code must take the weight of the step 23 -> 24
    frozen = int(log["fcode"][-1])
    assert frozen in (23, 24)
    field = 0x7F if frozen == 23 else down
    assert word & field == runner.loops[frozen] & field
    assert measure.freq_error_ppm(log, rate, run.LOCK_WINDOW_UI) < 1000


def test_host_writes_the_frozen_codes_weights(model):
    p, runner = model
    plus = {"rate": 1.25e9, "seed": 3, "poly": 7, "rj": 0.05, "max_ui": 1.5e6,
            "stop_lock_ui": 12000}
    bus = [run.bus_write(0, run.REG_CONTROL, run.BIT_HOLD_FLL),
           run.bus_read(11000, run.REG_LOOP, from_lock=True)]
    log = runner.run("host_weights", plus, bus)
    code = int(log["fcode"][-1])
    assert log["freq_lock"][-1] > 0
    assert log["reads"][-1][1:] == (run.REG_LOOP, runner.loops[code])


def test_stale_or_missing_binary_is_refused(tmp_path):
    with pytest.raises(run.ModelError, match="missing"):
        run.built_binary(str(tmp_path / "wk_model"))
    old = tmp_path / "wk_model"
    old.write_text("binary")
    os.utime(old, (1, 1))
    with pytest.raises(run.ModelError, match="older than"):
        run.built_binary(str(old))


def test_drift_case_refuses_figures_without_slopes():
    import cases
    p = params.load(STAND_IN)
    p["df_dvdd"] = 0.0
    with pytest.raises(run.ModelError, match="drift slopes"):
        cases.drift(None, "drift_vdd", (1.71, 1.89), (p["temp"],) * 2, p)
