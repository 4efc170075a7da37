import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import recentre
import wk

CASES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cases", "recentre")
sys.path.insert(0, CASES)
import make_cases  # noqa: E402

RTL = os.path.join(wk.ROOT, "rtl")


# the ramp's arithmetic against the RTL

@pytest.fixture(scope="module")
def tb_ramp(tmp_path_factory):
    image = str(tmp_path_factory.mktemp("tb_ramp") / "tb_ramp.vvp")
    sources = [os.path.join(RTL, f) for f in ("wk_pkg.sv", "wk_dsm.sv", "wk_sequencer.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", image] + sources + [os.path.join(CASES, "tb_ramp.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return image


def rtl_codes(image, acc, acc_i, k_fi, k_fi_down, words, lag=0):
    run = subprocess.run(["vvp", "-n", image, f"+words={words}", f"+k_fi={k_fi}", f"+k_fi_down={k_fi_down}",
                          f"+acc={acc}", f"+acc_i={acc_i}", f"+lag={lag}"], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0 and "tb_ramp done" in run.stdout, run.stdout + run.stderr
    rows = [l.split() for l in run.stdout.splitlines() if l.startswith("word ")]
    assert [int(r[1]) for r in rows] == list(range(words))
    return [(int(r[2]), int(r[3])) for r in rows]


@pytest.mark.parametrize("acc, acc_i, k_fi, k_fi_down, lag", [
    (114 << 11, 196608, 23, 23, 0),         # a move up from exactly 3/4
    (114 << 11, 196608, 23, 23, 10),        # the same with the integral share 10 words late
    (40 << 11, 196608 + 1234, 27, 21, 3),   # up, acc_i with a fraction
    (126 << 11, 200000, 25, 22, 31),        # up into the top code
    (60 << 11, 65536 - 555, 22, 26, 7),     # a move down
    (1 << 11, 65536 - 1, 24, 24, 0),        # down into code 0
])
def test_transcription_matches_the_rtl(tb_ramp, acc, acc_i, k_fi, k_fi_down, lag):
    rtl = recentre.read_ramp()
    words = rtl.words + lag + 8
    assert recentre.codes(rtl, acc, acc_i, k_fi, k_fi_down, words, lag) == rtl_codes(tb_ramp, acc, acc_i, k_fi,
                                                                                    k_fi_down, words, lag)


def test_the_integral_share_follows_by_the_lag():
    rtl = recentre.read_ramp()
    early = recentre.codes(rtl, 114 << 11, rtl.high, 23, 23, rtl.words + 20, 0)
    late = recentre.codes(rtl, 114 << 11, rtl.high, 23, 23, rtl.words + 20, 10)
    assert [f for f, _ in early] == [f for f, _ in late]
    assert [i for _, i in late][10:] == [i for _, i in early][:-10]


def test_the_lag_is_the_hosts():
    sys.path.insert(0, os.path.join(wk.ROOT, "model"))
    import params
    p = params.load(os.path.join(wk.ROOT, "tests", "cases", "model_params_tt.json"))
    istep = {"g": list(p["istep_g"]), "dt_s": p["istep_dt"]}
    assert [recentre.lag_words(p["tau_dac"], istep, f) for f in p["f_code"]] == params.ramp_lags(p)


def test_the_rtl_move_ends_one_code_up_and_k_fi_down():
    rtl = recentre.read_ramp()
    out = recentre.codes(rtl, 114 << 11, rtl.high, 23, 23, rtl.words + 4)
    assert out[0] == (114, rtl.high >> 11)
    assert out[-1] == (115, (rtl.high >> 11) - 23)


SEQUENCER_512 = """
  localparam int RAMP_WORDS    = 512;
  localparam logic [17:0] RECENTRE_HIGH = 18'd196608;
  localparam logic [17:0] RECENTRE_LOW  = 18'd65536;
  logic [9:0]  ramp;
  assign ramp_step_f   = ramp_up ? 20'sd4 : -20'sd4;
  assign ramp_step_i   = ramp_up ? -$signed({11'd0, ramp_weight, 2'd0}) : $signed({11'd0, ramp_weight, 2'd0});
"""


def test_read_ramp_follows_a_longer_ramp(tmp_path):
    seq = tmp_path / "seq.sv"
    seq.write_text(SEQUENCER_512)
    r = recentre.read_ramp(str(seq))
    assert (r.words, r.width, r.step_f, r.shift_i, r.top) == (512, 10, 4, 2, 260096)
    out = recentre.codes(r, 114 << 11, r.high, 23, 23, r.words + 4)
    assert out[-1] == (115, 96 - 23)


def test_scaled_ramp_keeps_one_code():
    r = recentre.scaled_ramp(recentre.read_ramp(), 512)
    assert r.words * r.step_f == 2048 and r.words << r.shift_i == 2048
    with pytest.raises(wk.BenchError):
        recentre.scaled_ramp(recentre.read_ramp(), 500)


@pytest.mark.parametrize("change", [
    ("RAMP_WORDS    = 512", "RAMP_WORDS    = 1024"),           # does not fit 10 bits
    ("assign ramp_step_i", "assign ramp_step_j"),               # no integral step
    ("-20'sd4", "-20'sd8"),                                     # not the same both ways
    ("ramp_weight, 2'd0}) :", "ramp_weight, 3'd0}) :"),
    ("logic [9:0]  ramp;", "logic [9:0]  ramps;"),
])
def test_read_ramp_refuses_what_it_cannot_read(tmp_path, change):
    seq = tmp_path / "seq.sv"
    seq.write_text(SEQUENCER_512.replace(*change))
    with pytest.raises(wk.BenchError):
        recentre.read_ramp(str(seq))


def test_read_ramp_missing_file_fails(tmp_path):
    with pytest.raises(wk.BenchError):
        recentre.read_ramp(str(tmp_path / "none.sv"))


def test_host_weight_rounds_and_clamps():
    assert [recentre.host_weight(k) for k in (22.797, 22.4, 0.2, 300)] == [23, 22, 1, 127]


# the frequency measure on a known waveform

T_END = make_cases.MOVE + make_cases.WORDS * make_cases.WORD


def known():
    return recentre.read_move(os.path.join(CASES, "known_move.txt"))


def test_known_move_period_and_word_errors():
    t, ck = known()
    r = recentre.frequency_error(t, ck, make_cases.VDD, make_cases.MOVE, T_END, word=make_cases.WORD)
    edges = make_cases.rising_edges()
    fast_end = edges[edges.index(make_cases.MOVE) + make_cases.FAST_PERIOD + 1]
    slow = -250e-6 / (1 + 250e-6)
    assert r["f_ref_mhz"] == pytest.approx(625.0, rel=1e-9)
    assert r["freq_err_signed_ppm"] == pytest.approx(400.0, abs=1e-3)
    assert r["freq_err_t_ns"] == pytest.approx(1e9 * (fast_end - make_cases.MOVE), abs=1e-6)
    assert r["word_err_signed_ppm"] == pytest.approx(1e6 * slow, abs=1e-3)
    assert r["word_err_t_ns"] == pytest.approx(1e9 * 2.5 * make_cases.WORD, abs=1e-6)
    assert abs(r["final_err_ppm"]) < 1e-3
    assert r["ref_noise_ppm"] < 1e-3
    assert len(r["_werr"]) == make_cases.WORDS


def test_known_move_settling_before_the_reference_is_ignored():
    # the 500 MHz start lies before the reference window
    t, ck = known()
    r = recentre.frequency_error(t, ck, make_cases.VDD, make_cases.MOVE, T_END, word=make_cases.WORD)
    assert r["ref_noise_ppm"] < 1e-3


def test_garbled_move_fails():
    with pytest.raises(wk.BenchError):
        recentre.read_move(os.path.join(CASES, "garbled_move.txt"))


def test_missing_move_fails(tmp_path):
    with pytest.raises(wk.BenchError):
        recentre.read_move(str(tmp_path / "recentre_move.txt"))


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "move.txt"
    path.write_text("".join(l.rstrip("\n") + " 0.9\n" for l in open(os.path.join(CASES, "known_move.txt"))))
    with pytest.raises(wk.BenchError):
        recentre.read_move(str(path))


def test_waveform_that_stops_early_fails():
    t, ck = known()
    keep = t < T_END - make_cases.WORD
    with pytest.raises(wk.BenchError):
        recentre.frequency_error(t[keep], ck[keep], make_cases.VDD, make_cases.MOVE, T_END, word=make_cases.WORD)


def test_ring_that_stops_fails():
    t, ck = known()
    ck = np.where(t > make_cases.MOVE + 3 * make_cases.WORD, 0.0, ck)
    with pytest.raises(wk.BenchError):
        recentre.frequency_error(t, ck, make_cases.VDD, make_cases.MOVE, T_END, word=make_cases.WORD)


def test_skipped_period_fails():
    t, ck = known()
    # one rising edge of the move held low
    edge = make_cases.rising_edges()[make_cases.rising_edges().index(make_cases.MOVE) + 20]
    ck = np.where(np.abs(t - edge - 0.35e-9) < 0.55e-9, 0.0, ck)
    with pytest.raises(wk.BenchError):
        recentre.frequency_error(t, ck, make_cases.VDD, make_cases.MOVE, T_END, word=make_cases.WORD)


def test_too_short_a_reference_fails():
    t, ck = known()
    with pytest.raises(wk.BenchError):
        recentre.frequency_error(t, ck, make_cases.VDD, make_cases.MOVE, T_END,
                                 word=make_cases.WORD * recentre.MIN_REFERENCE_PERIODS / 80)


def test_cases_are_what_the_generator_writes(tmp_path):
    for name in ("known_move.txt", "garbled_move.txt"):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    make_cases.HERE, here = str(tmp_path), make_cases.HERE
    try:
        make_cases.main()
    finally:
        make_cases.HERE = here
    for name in ("known_move.txt", "garbled_move.txt"):
        assert (tmp_path / name).read_text() == open(os.path.join(CASES, name)).read()


def test_bus_pwl_holds_and_steps():
    text = recentre.bus_pwl("f", [114, 114, 115], [0.0, 10e-9, 20e-9], 1.8)
    lines = dict(l.split(" ", 1) for l in text.splitlines())
    # 114 = 1110010, 115 = 1110011: only bit 0 moves, at 20 ns
    assert lines["vf0"] == "f0 0 pwl(0.000000e+00 0 2.000000e-08 0 2.010000e-08 1.8)"
    assert lines["vf1"] == "f1 0 pwl(0.000000e+00 1.8)"
    assert lines["vf3"] == "f3 0 pwl(0.000000e+00 0)"


def test_rusage_reads_points_and_iterations():
    log = "Transient iterations = 123456\nTransient timepoints = 45678\nTransient rejected timepoints = 12\n"
    assert recentre.rusage(log) == {"tran_points": 45678, "tran_rejected": 12, "tran_iterations": 123456}
