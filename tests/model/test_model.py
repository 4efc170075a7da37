import json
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
    assert run.loop_word(24, 24, 1, 10) == 24 | 1 << 8 | 24 << 16 | 10 << 24
    assert run.loop_word(24, 24, 1, 40) >> 24 == 31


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


# the integral DAC's own step

def ring_after_icode_step(runner, code=50, icode=(64, 96), at_ui=4000, rate=0.5e9):
    plus = {"rate": rate, "rj": 0.0, "force": 1, "fcode": code, "icode": icode[0], "icode1": icode[1],
            "t_icode1": at_ui / rate, "pd_en": 0, "max_ui": at_ui + 4000}
    log = runner.run(f"istep_{code}_{icode[1]}", plus)
    return log["t"], log["f_ring"]


def shaped(tmp_path, g, dt, carries=None):
    """Block figures with the integral DAC's step g; each carry's step the same, or as carries gives
    it by (from, to)."""
    raw = json.load(open(STAND_IN))
    raw["ring"]["icode_step"].update(dt_s=dt, g=list(g))
    for entry in raw["ring"]["icode_carries"]:
        own = (carries or {}).get((entry["from"], entry["to"]))
        entry.update(dt_s=own[1] if own else dt, g=list(own[0]) if own else list(g))
    path = tmp_path / "shaped.json"
    path.write_text(json.dumps(raw))
    p = params.load(str(path))
    text = str(tmp_path / "shaped.txt")
    params.write_model_text(p, text)
    return p, run.Runner(str(tmp_path), run.built_binary(), text, p, ring_jitter=0.0)


@pytest.mark.parametrize("g, dt", [([0.25] * 40 + [0.75] * 40, 1e-9), ([1.0], 0.25e-9),
                                   (list(1 - np.exp(-(np.arange(600) + 0.5) / 80)), 1e-9)])
def test_integral_dac_follows_its_measured_step(tmp_path, g, dt):
    p, runner = shaped(tmp_path, g, dt)
    t, f = ring_after_icode_step(runner)
    ki = params.ki_table(p)[50]
    f0, f1 = p["f_code"][50], p["f_code"][50] * np.exp(32 * ki)
    # the step is made at the first period at or after t_icode1; every log line is one word later
    start = 4000 / 0.5e9
    arrived = np.log(f / f0) / np.log(f1 / f0)
    shape = np.concatenate([[0.0], np.asarray(g, dtype=float)])
    for tk, a in zip(t, arrived):
        x = tk - start
        if x < -1e-9:
            assert a == pytest.approx(0.0, abs=1e-9)
        elif x > len(g) * dt + 5e-9:
            assert a == pytest.approx(1.0, abs=1e-9)
        elif 5e-9 < x < len(g) * dt - 5e-9:
            # the step is made at the first period from t_icode1 on and averaged over a period
            # (4 ns here), so its mean lies between the bins' values within two periods
            k = int(x / dt)
            reach = int(np.ceil(8e-9 / dt))
            near = shape[max(0, k - reach):k + reach + 1]
            assert near.min() - 1e-6 <= a <= near.max() + 1e-6


def test_integral_dac_step_is_not_the_frequency_dacs_filter(tmp_path):
    # a fast integral DAC: the whole step within the first period, where the frequency DAC's
    # filter (80 ns in the stand-in) would still be at a few per cent
    p, runner = shaped(tmp_path, [1.0], 0.25e-9)
    t, f = ring_after_icode_step(runner)
    after = t > 4000 / 0.5e9 + 8e-9
    assert np.allclose(f[after], p["f_code"][50] * np.exp(32 * params.ki_table(p)[50]), rtol=1e-9)


@pytest.mark.parametrize("icode, late", [((95, 96), True), ((96, 97), False), ((94, 97), True),
                                         ((96, 95), False)])
def test_a_major_carry_follows_its_own_step(tmp_path, icode, late):
    # every step arrives at once but 95 -> 96, which holds back its one LSB for 40 ns
    p, runner = shaped(tmp_path, [1.0], 0.25e-9, {(95, 96): ([0.0] * 40, 1e-9)})
    t, f = ring_after_icode_step(runner, icode=icode)
    ki = params.ki_table(p)[50]
    start = 4000 / 0.5e9
    lsbs = np.log(f / p["f_code"][50]) / ki + 64 - icode[0]
    middle = (t > start + 10e-9) & (t < start + 30e-9)
    settled = t > start + 50e-9
    assert np.any(middle) and np.any(settled)
    step = icode[1] - icode[0]
    assert np.allclose(lsbs[settled], step, atol=1e-6)
    assert np.allclose(lsbs[middle], step - 1 if late else step, atol=1e-6)


def test_carry_deficits_read_from_the_figures():
    p = params.load(STAND_IN)
    deficits = params.carry_deficit_lsb_s(p)
    generic = float(np.sum(1 - p["istep_g"]) * p["istep_dt"])
    assert len(deficits) == 6 and np.allclose(deficits, generic)


# sampler offsets

def test_each_sampler_takes_its_own_offset(tmp_path):
    raw = json.load(open(STAND_IN))
    raw["sampler"]["offset_v"] = [0.02, -0.02, -0.02, 0.02, 0.0, 0.0]
    path = tmp_path / "offsets.json"
    path.write_text(json.dumps(raw))
    p = params.load(str(path))
    text = str(tmp_path / "offsets.txt")
    params.write_model_text(p, text)
    runner = run.Runner(str(tmp_path), run.built_binary(), text, p, ring_jitter=0.0)
    # an idle line at 0 V differential: D0 decides by its +20 mV, D1 by its -20 mV
    plus = {"rate": 1.25e9, "rj": 0.0, "force": 1, "fcode": 111, "icode": 64, "pd_en": 0,
            "idle_from": 0.0, "idle_level": 0.0, "noise_scale": 0.0, "max_ui": 400}
    samples = runner.run("offsets", plus, dlog=True)["dsamples"]
    assert np.all(np.abs(samples[:, 1]) < 0.01) and np.all(np.abs(samples[:, 4]) < 0.01)
    assert np.all(samples[:, 2] == 1) and np.all(samples[:, 5] == 0)


# the acquisition clocks at both ends of their budget

def fake_positions(monkeypatch, at):
    """run.mode_model on faked runs: figures and gains by position."""
    calls = []

    def starts_at(runner, p, rate, band, count, clocks):
        x = clocks[0] if clocks else None
        calls.append(("starts", x, count))
        fig = dict(at[x]["starts"])
        return fig, [rate] * count, [fig["freq_err_ppm"]] * count, [fig["lock_ui"]] * count, \
            [{"end_band": 0}] * count

    def tones_at(runner, rate, band, tones, clocks, tag):
        x = clocks[0] if clocks else None
        calls.append(("tones", x, len(tones)))
        gain = at[x]["gain"]
        return [gain(f / rate * 1000) for f in tones]

    monkeypatch.setattr(run, "starts_at", starts_at)
    monkeypatch.setattr(run, "tones_at", tones_at)
    monkeypatch.setattr(run, "lane_eye", lambda runner, p, rate, code, band: 300.0)
    return calls


def pole_gain(bw):
    return lambda x: 1 / np.sqrt(1 + (x / bw) ** 2)


def starts(err, harmonic, failed, lock):
    return {"freq_err_ppm": err, "harmonic_locks": harmonic, "failed_starts": failed, "lock_ui": lock}


def test_model_figures_are_the_worst_over_the_clock_positions(monkeypatch):
    p = params.load(STAND_IN)
    at = {None: {"starts": starts(400.0, 0, 0, 2.0e5), "gain": pole_gain(0.95)},
          0.19: {"starts": starts(450.0, 0, 0, 1.9e5), "gain": pole_gain(0.80)},
          0.31: {"starts": starts(420.0, 1, 0, 2.2e5), "gain": pole_gain(1.02)}}
    calls = fake_positions(monkeypatch, at)
    fig = run.mode_model(None, p, 1.25e9, None)
    assert fig["freq_err_ppm"] == 450.0 and fig["freq_err_ppm_x45_ui"] == 0.19
    assert fig["harmonic_locks"] == 1 and fig["harmonic_locks_x45_ui"] == 0.31
    assert fig["failed_starts"] == 0 and fig["failed_starts_x45_ui"] == p["x45_ui"]
    assert fig["lock_ui"] == 2.2e5 and fig["lock_ui_x45_ui"] == 0.31
    assert fig["jtf_bw_ratio"] == pytest.approx(0.80, rel=0.05) and fig["jtf_bw_ratio_x45_ui"] == 0.19
    assert fig["eye_mvppd"] == 300.0
    # the nominal position with every start and tone, each end with fewer of both
    assert ("starts", None, run.COLD_STARTS) in calls and ("tones", None, run.TONES + len(run.PEAK_TONES)) in calls
    for x in run.CLOCK_ENDS:
        assert ("starts", x, run.END_STARTS) in calls and ("tones", x, run.END_TONES) in calls
    # -3 dB at 0.19 UI left the nominal pair, so the other tones ran there too
    assert ("tones", 0.19, run.TONES - run.END_TONES) in calls
    assert ("tones", 0.31, run.TONES - run.END_TONES) not in calls


def test_a_slip_at_an_end_is_the_worst_bandwidth(monkeypatch):
    p = params.load(STAND_IN)
    at = {None: {"starts": starts(400.0, 0, 0, 2.0e5), "gain": pole_gain(0.95)},
          0.19: {"starts": starts(400.0, 0, 0, 2.0e5), "gain": lambda x: None},
          0.31: {"starts": starts(400.0, 0, 1, 2.0e5), "gain": pole_gain(1.2)}}
    fake_positions(monkeypatch, at)
    fig = run.mode_model(None, p, 1.25e9, None)
    assert fig["jtf_bw_ratio"] == 0.0 and fig["jtf_bw_ratio_x45_ui"] == 0.19
    assert fig["failed_starts"] == 1 and fig["failed_starts_x45_ui"] == 0.31


@pytest.mark.parametrize("bw, expect", [(0.95, (0.820, 1.219)), (0.30, (0.250, 0.371)), (3.0, (2.692, 4.0))])
def test_end_tones_bracket_the_nominal_bandwidth(bw, expect):
    rate = 1.25e9
    tones = rate / 4000 * 16.0 ** (np.arange(run.TONES) / (run.TONES - 1))
    near = run.end_tones(tones, [pole_gain(bw)(f / rate * 1000) for f in tones], rate)
    assert np.allclose(np.array(near) / rate * 1000, expect, atol=1e-3)
    assert run.end_tones(tones, [None] * run.TONES, rate) == list(tones)
