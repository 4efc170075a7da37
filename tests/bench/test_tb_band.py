import numpy as np
import pytest

import tb_band
import wk

VDD = 1.8
DT = 2e-12


def clock(t, first_rise, period, duty=0.5, edge=40e-12):
    """0..VDD clock whose rising 50 % points fall at first_rise + k period."""
    phase = np.mod(t - first_rise + edge / 2, period)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - duty * period) / edge, 0, 1))


def waves(f_ring, band, shift=None, delay=300e-12, t_end=None, duty=0.5, toggling=None):
    """Columns of tb_band.COLUMNS for a ring at f_ring and an ideal block: in the lower band the
    outputs run at f_ring / 2 at 0, 45, ..., 270 degrees, each `delay` after its ring edge; in
    the upper band each output is its input `delay` later. shift: {output: seconds} moved."""
    shift = shift or {}
    tr = 1 / f_ring
    t_end = t_end or tb_band.SETTLE + 30 * tr
    t = np.arange(0, t_end, DT)
    w = {"t": t, "vdd": np.full(len(t), VDD), "ivdd": np.full(len(t), -1e-4)}
    ring = {"ck0": 0.0, "ck90": 0.25, "ck180": 0.5, "ck270": 0.75, "ck45": 0.125, "ck225": 0.625}
    for name, frac in ring.items():
        w[name] = clock(t, 0.1e-9 + frac * tr, tr)
    w["pi45"], w["pi225"] = w["ck45"].copy(), w["ck225"].copy()
    if band:
        w["pi45"] = np.zeros(len(t))
        w["pi225"] = np.zeros(len(t))
        tdiv = 2 * tr
        deg = {"sck0": 0, "sck45": 45, "sck90": 90, "sck180": 180, "sck225": 225, "sck270": 270}
        for name, d in deg.items():
            w[name] = clock(t, 0.1e-9 + d / 360 * tdiv + delay + shift.get(name, 0.0), tdiv, duty)
    else:
        for name in tb_band.OUTPUTS:
            src = tb_band.UPPER_SOURCE[name]
            w[name] = clock(t, 0.1e-9 + ring[src] * tr + delay + shift.get(name, 0.0), tr, duty)
    for q in ("q0", "q90", "q180", "q270"):
        w[q] = clock(t, 0.1e-9, 2 * tr) if band or toggling else np.zeros(len(t))
    return w


def test_lower_band_known_answer():
    fig = tb_band.steady(waves(400e6, 1), 1)
    assert fig["f_mhz"] == pytest.approx(400, rel=1e-4)
    assert fig["quad_err_ui"] == pytest.approx(0, abs=2e-4)
    assert fig["x45_ui"] == pytest.approx(0.25, abs=2e-4)
    assert fig["x225_ui"] == pytest.approx(0.25, abs=2e-4)
    assert fig["duty_err"] == pytest.approx(0, abs=2e-3)
    assert fig["skew_ui"] == pytest.approx(0, abs=2e-4)
    assert fig["power_uw"] == pytest.approx(VDD * 1e-4 * 1e6, rel=1e-6)
    assert fig["pi_off"] == 1


def test_lower_band_moved_phase():
    # sck90 20 ps late at a 400 MHz ring: steps 0->90 and 90->180 off by 20 ps in a 2.5 ns UI
    fig = tb_band.steady(waves(400e6, 1, shift={"sck90": 20e-12}), 1)
    assert fig["quad_err_ui"] == pytest.approx(20e-12 / 2.5e-9, rel=0.02)
    assert fig["skew_ui"] == pytest.approx(20e-12 / 2.5e-9, rel=0.02)


def test_lower_band_interpolated_position():
    fig = tb_band.steady(waves(720e6, 1, shift={"sck45": -30e-12}), 1)
    ui = 1 / 720e6
    assert fig["x45_ui"] == pytest.approx(0.25 - 30e-12 / ui, abs=3e-4)
    assert fig["x225_ui"] == pytest.approx(0.25, abs=3e-4)


def test_upper_band_known_answer():
    fig = tb_band.steady(waves(625e6, 0, delay=140e-12), 0)
    assert fig["f_mhz"] == pytest.approx(625, rel=1e-4)
    assert fig["delay_ps"] == pytest.approx(140, abs=0.2)
    assert fig["quad_err_ui"] == pytest.approx(0, abs=2e-4)
    assert fig["ring_quad_err_ui"] == pytest.approx(0, abs=2e-4)
    assert fig["toggles"] == 0


def test_upper_band_duty_and_skew():
    fig = tb_band.steady(waves(625e6, 0, duty=0.53, shift={"sck225": 8e-12}), 0)
    assert fig["duty_err"] == pytest.approx(0.03, abs=2e-3)
    assert fig["skew_ui"] == pytest.approx(8e-12 / 0.8e-9, rel=0.03)


def test_upper_band_divider_toggling_is_counted():
    fig = tb_band.steady(waves(625e6, 0, toggling=True), 0)
    assert fig["toggles"] > 0


def test_swapped_edges_fail():
    # sck90 and sck180 exchanged: sck180 no longer rises between sck90 and the next sck0
    w = waves(400e6, 1)
    w["sck90"], w["sck180"] = w["sck180"].copy(), w["sck90"].copy()
    with pytest.raises(wk.BenchError):
        tb_band.steady(w, 1)


def test_output_at_the_ring_rate_in_the_lower_band_fails():
    w = waves(400e6, 0)
    with pytest.raises(wk.BenchError):
        tb_band.steady(w, 1)


def test_start_lower_counts_periods_in_order():
    w = waves(400e6, 1, t_end=200e-9)
    t0, n = tb_band.start_lower(w)
    assert t0 == pytest.approx(tb_band.T_RAMP, abs=1 / 200e6)
    assert n >= tb_band.GOOD_PERIODS


def test_start_lower_finds_a_late_start():
    # sck45 missing until 100 ns: order only from there on
    w = waves(400e6, 1, t_end=200e-9)
    w["sck45"] = np.where(w["t"] < 100e-9, 0.0, w["sck45"])
    t0, n = tb_band.start_lower(w)
    assert 100e-9 <= t0 <= 100e-9 + 1 / 200e6


def test_start_upper():
    assert tb_band.start_upper(waves(400e6, 0, t_end=150e-9))
    assert not tb_band.start_upper(waves(400e6, 0, t_end=150e-9, toggling=True))


def test_garbled_file_fails(tmp_path):
    p = tmp_path / "band_s0"
    p.write_text("1e-9 0.1 1e-9 0.2\n2e-9 0.1 2e-9 0.3\n")
    with pytest.raises(wk.BenchError):
        tb_band.read(str(p))


def test_non_finite_values_fail(tmp_path):
    n = len(tb_band.COLUMNS)
    rows = [" ".join(f"{k * 1e-12:e} {('nan' if (k == 2 and c == 3) else '0.5')}" for c in range(n))
            for k in range(5)]
    p = tmp_path / "band_s0"
    p.write_text("\n".join(rows) + "\n")
    with pytest.raises(wk.BenchError):
        tb_band.read(str(p))


def test_a_second_rise_in_a_period_fails():
    w = waves(400e6, 1)
    t = w["t"]
    glitch = (t > 45e-9) & (t < 45.1e-9)
    w["sck90"] = np.where(glitch, VDD, w["sck90"])
    with pytest.raises(wk.BenchError):
        tb_band.steady(w, 1)
