import os
import shutil
import sys

import numpy as np
import pytest

import channel_bench as cb
from conftest import CASES

TAU = 1 / (2 * np.pi * 1.2e9)     # a one-pole channel, 1.2 GHz corner
DELAY = 0.7e-9


def ac_grid():
    return np.linspace(1.0, 20e9, 801)     # as `ac lin 801 1 20e9`


def one_pole(f, gain=1.0):
    """Vout_d for 1 V differential into matched ports: half of S21."""
    return 0.5 * gain * np.exp(-2j * np.pi * f * DELAY) / (1 + 2j * np.pi * f * TAU)


def one_pole_pulse(t, gain=1.0):
    """The same channel's response to the bench's pulse, exactly: each slope change of the
    piecewise-linear pulse gives a ramp through the pole."""
    pts = cb.pulse_points()
    tp = np.array([p[0] for p in pts])
    vp = np.array([p[1] for p in pts])
    slope = np.diff(vp) / np.diff(tp)
    dslope = np.diff(np.concatenate(([0.0], slope, [0.0])))
    y = np.zeros(len(t))
    for ti, d in zip(tp, dslope):
        u = np.clip(t - ti - DELAY, 0, None)
        y += d * (u - TAU * (1 - np.exp(-u / TAU)))
    return 0.5 * gain * y


def write_case(d, h=None, tran=None, f=None):
    f = ac_grid() if f is None else f
    h = one_pole(f) if h is None else h
    np.savetxt(os.path.join(d, "ac.txt"), np.column_stack([f, h.real, h.imag]))
    t = np.arange(0, cb.T_STOP + 0.5e-12, 1e-12)
    v = one_pole_pulse(t) if tran is None else tran(t)
    np.savetxt(os.path.join(d, "tran.txt"), np.column_stack([t, v]))


def expected_loss(gain=1.0):
    return -20 * np.log10(gain / np.sqrt(1 + (2 * np.pi * cb.F_REF * TAU) ** 2))


def test_loss_and_pulse_of_a_known_channel(tmp_path):
    write_case(tmp_path)
    loss, err, *_ = cb.measure(str(tmp_path))
    assert loss == pytest.approx(expected_loss(), abs=1e-3)
    assert err < 0.15


def test_loss_scales_with_gain(tmp_path):
    write_case(tmp_path, h=one_pole(ac_grid(), 0.5), tran=lambda t: one_pole_pulse(t, 0.5))
    loss, err, *_ = cb.measure(str(tmp_path))
    assert loss == pytest.approx(expected_loss() + 6.0206, abs=1e-3)
    assert err < 0.15


@pytest.mark.parametrize("gain, err_pct", [(2.0, 100.0), (0.9, 10.0)])
def test_pulse_error_of_a_wrong_amplitude(tmp_path, gain, err_pct):
    write_case(tmp_path, tran=lambda t: one_pole_pulse(t, gain))
    _, err, *_ = cb.measure(str(tmp_path))
    assert err == pytest.approx(err_pct, rel=0.01)


@pytest.mark.parametrize("shift", [40e-12, -40e-12])
def test_pulse_error_of_a_shifted_response(tmp_path, shift):
    write_case(tmp_path, tran=lambda t: one_pole_pulse(t - shift))
    _, err, *_ = cb.measure(str(tmp_path))
    ref = one_pole_pulse(np.arange(0, cb.T_STOP, 1e-12))
    expect = 100 * np.max(np.abs(np.interp(np.arange(0, cb.T_STOP, 1e-12) - shift,
                                           np.arange(0, cb.T_STOP, 1e-12), ref) - ref)) / ref.max()
    assert err == pytest.approx(expect, rel=0.05)
    assert err > 5


def test_conjugate_ac_is_caught_by_the_pulse(tmp_path):
    # a sign slip in the imaginary part leaves the loss alone and turns the pulse backwards
    write_case(tmp_path, h=np.conj(one_pole(ac_grid())))
    loss, err, *_ = cb.measure(str(tmp_path))
    assert loss == pytest.approx(expected_loss(), abs=1e-3)
    assert err > 50


def test_wrong_ac_grid_fails(tmp_path):
    write_case(tmp_path, f=np.linspace(1.0, 20e9, 401))
    with pytest.raises(RuntimeError):
        cb.measure(str(tmp_path))


@pytest.mark.parametrize("name", ["ac_two_columns.txt", "ac_nan.txt", "ac_short.txt"])
def test_garbled_ac_fails(tmp_path, name):
    write_case(tmp_path)
    shutil.copy(os.path.join(CASES, "channel", name), os.path.join(tmp_path, "ac.txt"))
    with pytest.raises(RuntimeError):
        cb.measure(str(tmp_path))


def test_missing_tran_fails(tmp_path):
    write_case(tmp_path)
    os.remove(os.path.join(tmp_path, "tran.txt"))
    with pytest.raises(OSError):
        cb.measure(str(tmp_path))


def post(monkeypatch, capsys, d):
    monkeypatch.setenv("SIGNOFF_DIR", str(d))
    monkeypatch.setattr(sys, "argv", ["channel_bench.py", "--post"])
    rc = cb.main()
    return rc, capsys.readouterr().out


def test_post_prints_both_figures(tmp_path, monkeypatch, capsys):
    write_case(tmp_path)
    rc, out = post(monkeypatch, capsys, tmp_path)
    assert rc == 0
    lines = dict(line.split(" = ") for line in out.strip().splitlines())
    assert set(lines) == {"loss_db", "pulse_err_pct"}
    assert float(lines["loss_db"]) == pytest.approx(expected_loss(), abs=1e-3)


def test_post_with_nothing_written_fails(tmp_path, monkeypatch, capsys):
    rc, out = post(monkeypatch, capsys, tmp_path)
    assert rc != 0
    assert "loss_db" not in out


def test_deck_pulse_and_grid_match_the_post_step():
    import prbs
    text = open(os.path.join(cb.ROOT, "bench", "channel_bench.sp")).read()
    line = [l for l in text.splitlines() if l.lower().startswith("vsp ")][0]
    nums = line[line.index("pwl(") + 4:line.index(")")].split()
    pts = [(prbs.si(nums[k]), 2 * prbs.si(nums[k + 1])) for k in range(0, len(nums), 2)]
    assert np.allclose(pts, cb.pulse_points(), atol=1e-15)
    ac = [l.split() for l in text.splitlines() if l.strip().startswith("ac lin")][0]
    n, f0, f1 = int(ac[2]), prbs.si(ac[3]), prbs.si(ac[4])
    assert (f1 - f0) / (n - 1) == pytest.approx(cb.DF, rel=1e-6)
    assert f1 == pytest.approx(cb.F_MAX)
    tran = [l.split() for l in text.splitlines() if l.strip().startswith("tran ")][0]
    assert prbs.si(tran[2]) == pytest.approx(cb.T_STOP)


@pytest.mark.parametrize("log, rc, ok", [
    ("Circuit: wavkeel channel bench\nNo. of Data Rows : 801\n", 0, True),
    ("No. of Data Rows : 801\n", 1, False),
    ("Error: no such vector vd\n", 0, False),
    ("doAnalyses: TRAN:  Timestep too small\n", 0, False),
    ("Warning: singular matrix\n", 0, False),
])
def test_ngspice_log_decides(tmp_path, monkeypatch, log, rc, ok):
    import types

    def run(cmd, cwd, stdout, stderr):
        stdout.write(log)
        return types.SimpleNamespace(returncode=rc)

    monkeypatch.setattr(cb.subprocess, "run", run)
    if ok:
        cb.run_ngspice(str(tmp_path), "channel_bench.sp")
    else:
        with pytest.raises(RuntimeError):
            cb.run_ngspice(str(tmp_path), "channel_bench.sp")
