import math
import os

import numpy as np
import pytest

import wk
from conftest import CASES


def case(*path):
    return os.path.join(CASES, "wk", *path)


# figures

def test_figures_reads_the_figure_lines():
    fig = wk.figures(open(case("figures_out.txt")).read())
    assert fig["iring_0"] == -4.669312e-04
    assert fig["iring_1"] == -1.776018e-03
    assert fig["offset_mv"] == -2.25


def test_figures_keeps_nan_as_nan():
    assert math.isnan(wk.figures(open(case("figures_out.txt")).read())["iring_2"])


def test_figures_skips_lines_that_are_not_figures():
    fig = wk.figures(open(case("figures_out.txt")).read())
    # an empty value, a value in a sentence and a value with a unit are not read
    assert "iring_3" not in fig
    assert "iring_4" not in fig
    assert "iring_5" not in fig


def test_figures_garbled_number_fails():
    with pytest.raises(ValueError):
        wk.figures(open(case("figures_garbled_out.txt")).read())


def test_figures_empty_value_is_not_read_from_the_next_line():
    assert "offset_mv" not in wk.figures("offset_mv = \n1.25\nbench-done\n")
    assert "offset_mv" not in wk.figures("offset_mv =\n\n-2.5\n")


def test_figures_name_and_value_on_separate_lines_are_not_read():
    assert wk.figures("offset_mv\n= 1.25\n") == {}
    assert wk.figures("k_fi\n=\n24\n") == {}


def test_figures_spaces_and_tabs_on_the_line():
    fig = wk.figures("\t k_fi\t=\t23.994 \t\n  eye_mvppd=322.8\n")
    assert fig == {"k_fi": 23.994, "eye_mvppd": 322.8}


def test_figures_prefix():
    fig = wk.figures("lane.eye = 3\neye = 4\n", prefix="lane.")
    assert fig == {"eye": 3.0}


def test_figures_last_value_wins():
    assert wk.figures("k_fi = 24.0\nk_fi = 25.5\n")["k_fi"] == 25.5


def test_figures_of_nothing_is_empty():
    assert wk.figures("") == {}


# read_wrdata

def test_read_wrdata_pairs():
    t, y = wk.read_wrdata(case("two_signals.txt"), 2)
    assert y.shape == (8, 2)
    assert np.allclose(t, np.arange(8) * 5e-12)
    assert np.allclose(y[:, 0], np.sin(t * 1e10))
    assert np.allclose(y[:, 1], 1.8 * (t > 15e-12))


def test_read_wrdata_wrong_column_count_fails():
    with pytest.raises(wk.BenchError):
        wk.read_wrdata(case("two_signals.txt"), 3)
    with pytest.raises(wk.BenchError):
        wk.read_wrdata(case("two_signals.txt"), 1)


def test_read_wrdata_torn_last_row_fails():
    with pytest.raises(ValueError):
        wk.read_wrdata(case("two_signals_torn.txt"), 2)


def test_read_wrdata_text_inside_fails():
    with pytest.raises(ValueError):
        wk.read_wrdata(case("two_signals_text.txt"), 2)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        wk.read_wrdata(os.path.join(tmp_path, "lane.txt"), 16)


def test_read_wrdata_empty_file_fails(tmp_path):
    p = os.path.join(tmp_path, "lane.txt")
    open(p, "w").close()
    with pytest.warns(UserWarning), pytest.raises(wk.BenchError):
        wk.read_wrdata(p, 16)


def test_read_wrdata_single_row_fails(tmp_path):
    p = os.path.join(tmp_path, "lane.txt")
    with open(p, "w") as fh:
        fh.write(" 0.0 1.0 0.0 2.0\n")
    with pytest.raises(wk.BenchError):
        wk.read_wrdata(p, 2)


# crossings

def test_crossings_rising_and_falling():
    t = np.arange(0, 10e-9, 10e-12)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 200e6 * t)
    rise = wk.crossings(t, v, 0.9, rising=True)
    fall = wk.crossings(t, v, 0.9, rising=False)
    assert np.allclose(rise, np.arange(1, 2) * 5e-9, atol=0.1e-12)
    assert np.allclose(fall, np.array([2.5e-9, 7.5e-9]), atol=0.1e-12)


def test_crossings_level():
    t = np.linspace(0, 1e-9, 101)
    v = 1.8 * t / 1e-9
    assert wk.crossings(t, v, 0.45)[0] == pytest.approx(0.25e-9, abs=1e-15)
    assert len(wk.crossings(t, v, 0.45, rising=False)) == 0


# run: a deck's log decides

def fake_ngspice(monkeypatch, out, err="", rc=0):
    import types

    def popen(cmd, cwd, stdout, stderr):
        stdout.write(out)
        stderr.write(err)
        return types.SimpleNamespace(pid=0)

    monkeypatch.setattr(wk.subprocess, "Popen", popen)
    monkeypatch.setattr(wk, "wait_child", lambda proc: (rc, 0.0))


def context(tmp_path):
    import types
    return types.SimpleNamespace(dir=str(tmp_path))


def test_run_returns_the_log(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "f_min_mhz = 195.8\nbench-done\n", "Note: no compatibility mode selected\n")
    text = wk.run(context(tmp_path), "deck", "title\n.end\n")
    assert wk.figures(text)["f_min_mhz"] == 195.8
    assert open(os.path.join(tmp_path, "deck.sp")).read() == "title\n.end\n"


@pytest.mark.parametrize("out, err, rc", [
    ("f = 1\n", "", 0),
    ("f = 1\nbench-done\n", "", 1),
    ("Error: unknown subckt: wk_sampler\nbench-done\n", "", 0),
    ("f = 1\nbench-done\n", "doAnalyses: TRAN:  Timestep too small\n", 0),
    ("singular matrix: check node vring\nbench-done\n", "", 0),
    ("simulation interrupted\nbench-done\n", "", 0),
])
def test_run_fails_on_a_bad_log(monkeypatch, tmp_path, out, err, rc):
    fake_ngspice(monkeypatch, out, err, rc)
    with pytest.raises(wk.BenchError):
        wk.run(context(tmp_path), "deck", "title\n.end\n")


@pytest.mark.parametrize("after, ok", [
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", True),
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n", False),
    ("f = 1\n", False),
])
def test_run_singular_matrix_passes_only_when_gmin_stepping_completes(monkeypatch, tmp_path, after, ok):
    fake_ngspice(monkeypatch, "Warning: singular matrix:  check node xpi.v045\n" + after + "bench-done\n")
    if ok:
        wk.run(context(tmp_path), "deck", "title\n.end\n")
    else:
        with pytest.raises(wk.BenchError):
            wk.run(context(tmp_path), "deck", "title\n.end\n")


def test_run_singular_matrix_far_from_gmin_stepping_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Warning: singular matrix:  check node vring\n" + "x = 1\n" * 8
                 + "Note: Dynamic gmin stepping completed\nbench-done\n")
    with pytest.raises(wk.BenchError):
        wk.run(context(tmp_path), "deck", "title\n.end\n")


def fake_popen(monkeypatch, out, rc=0):
    import io
    import types

    def popen(cmd, cwd, stdout, stderr):
        return types.SimpleNamespace(stdout=io.BytesIO(out.encode()), pid=0)

    monkeypatch.setattr(wk.subprocess, "Popen", popen)
    monkeypatch.setattr(wk, "wait_child", lambda proc: (rc, 0.0))


def test_run_with_progress_reports_and_returns_the_log(monkeypatch, capsys, tmp_path):
    out = "".join(f"Reference value :  {t:.5e}\n" for t in np.arange(1, 11) * 1e-9) + "eye = 3\nbench-done\n"
    fake_popen(monkeypatch, out)
    text = wk.run(context(tmp_path), "lane", "title\n.end\n", progress=("second pass", 10e-9))
    assert wk.figures(text) == {"eye": 3.0}
    assert "second pass" in capsys.readouterr().err


@pytest.mark.parametrize("out, rc", [("eye = 3\n", 0), ("eye = 3\nbench-done\n", 1),
                                     ("doAnalyses: TRAN:  Timestep too small\nbench-done\n", 0)])
def test_run_with_progress_fails_on_a_bad_log(monkeypatch, tmp_path, out, rc):
    fake_popen(monkeypatch, out, rc)
    with pytest.raises(wk.BenchError):
        wk.run(context(tmp_path), "lane", "title\n.end\n", progress=("second pass", 10e-9))


# cost records and priority

def test_run_records_each_deck_in_cpu_txt(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "bench-done\n")
    ctx = context(tmp_path)
    wk.run(ctx, "first", "* deck\n")
    wk.run(ctx, "second", "* deck\n")
    rows = [l.split() for l in open(os.path.join(tmp_path, "cpu.txt"))]
    assert [r[0] for r in rows] == ["first", "second"]
    assert all(float(r[1]) >= 0 and float(r[2]) >= 0 for r in rows)


def test_spent_counts_a_child_process(tmp_path):
    import subprocess
    import types
    ctx = types.SimpleNamespace(dir=str(tmp_path))
    start = wk.clock()
    subprocess.run(["python3", "-c", "sum(range(3000000))"], check=True)
    wk.spent(ctx, "busy", start)
    name, cpu, wall = open(os.path.join(tmp_path, "cpu.txt")).read().split()
    assert name == "busy" and float(cpu) > 0 and float(wall) >= float(cpu) * 0.5


def test_defer_lowers_the_priority(monkeypatch):
    calls = []
    monkeypatch.setattr(wk.os, "nice", calls.append)
    wk.defer()
    assert calls == [wk.BESIDE_LANES] and wk.BESIDE_LANES > 0


# parallel fingers of an extracted layout

RING = """* extracted
.subckt ring vring ph0 vdd vss
X0 vsd vring vring vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X1 vsd vring vring vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X2 vsd vring vring vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X3 vring vring vsd vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X4 vsd vring  vring vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X5 vp ph0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 m=2
X6 vp ph0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 m=2
X7 vsd vss sky130_fd_pr__res_generic_po w=6.6 l=1.65
X8 vsd vss sky130_fd_pr__res_generic_po w=6.6 l=1.65
C0 vring vss 2.1f
C1 vring vss 2.1f
.ends ring
X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15
X10 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15
.subckt other a b c d
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 a b c d sky130_fd_pr__nfet_01v8 L=1 W=1
+ nf=1
X2 a b c d sky130_fd_pr__nfet_01v8 L=1 W=1
+ nf=1
.ends other"""


def test_merge_parallel_identical_fingers_only():
    out = wk.merge_parallel(RING).split("\n")
    x = [l for l in out if l.startswith("X")]
    # X0, X1 and X4 (extra space) are one device of three; X2 and X3 differ in area or order
    assert x[0] == "X0 vsd vring vring vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5 m=3 mult=3"
    assert x[1].startswith("X2 ") and x[1].endswith("l=0.5") and x[2].startswith("X3 ") and x[2].endswith("l=0.5")
    # a device with its own multiplicity, a resistor and the capacitors stay as they were
    assert [l.split()[0] for l in x[3:8]] == ["X5", "X6", "X7", "X8", "X9"]
    assert sum(l.startswith("C") for l in out) == 2


def test_merge_parallel_keeps_top_level_and_continued_lines():
    out = wk.merge_parallel(RING).split("\n")
    # outside a subcircuit nothing merges; a line with a continuation is left alone
    assert "X10 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15" in out
    assert out[out.index(".subckt other a b c d"):] == RING.split("\n")[-7:]


def test_merge_parallel_of_a_netlist_without_fingers_is_unchanged():
    text = "* cells\n.subckt a x y\nX0 x y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends a\n"
    assert wk.merge_parallel(text) == text


def test_signoff_context_simulates_the_merged_netlist(monkeypatch, tmp_path):
    netlist = os.path.join(tmp_path, "cells.spice")
    with open(netlist, "w") as f:
        f.write(RING)
    monkeypatch.setenv("SIGNOFF_HEADER", os.path.join(tmp_path, "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", netlist)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    ctx = wk.Context()
    assert ctx.netlist != netlist and ctx.netlist in ctx.includes()
    assert open(ctx.netlist).read() == wk.merge_parallel(RING)


# every bench simulates its own decks

def signoff_context(run, bench, corner="tt"):
    import types
    d = os.path.join(run, "spec", bench, corner)
    os.makedirs(d, exist_ok=True)
    return types.SimpleNamespace(dir=d, signoff=True)


def test_same_deck_in_two_benches_is_simulated_twice(monkeypatch, tmp_path):
    import types
    calls = []

    def popen(cmd, cwd, stdout, stderr):
        calls.append(cwd)
        stdout.write("x = 1\nbench-done\n")
        return types.SimpleNamespace(pid=0)

    monkeypatch.setattr(wk.subprocess, "Popen", popen)
    monkeypatch.setattr(wk, "wait_child", lambda proc: (0, 1.0))
    a = signoff_context(str(tmp_path), "ring")
    b = signoff_context(str(tmp_path), "lane")
    deck = "title\n.control\nwrdata out.txt v(a)\necho bench-done\n.endc\n.end\n"
    for ctx in (a, b, a):
        assert wk.figures(wk.run(ctx, "ring_osc", deck)) == {"x": 1.0}
    assert calls == [a.dir, b.dir, a.dir]
    assert not os.path.exists(os.path.join(str(tmp_path), "memo"))
    for ctx in (a, b):
        rows = open(os.path.join(ctx.dir, "cpu.txt")).read().splitlines()
        assert all(r.split()[1] == "1.0" and "copied" not in r for r in rows)


def test_wait_child_gives_the_exit_code_and_cpu():
    import subprocess
    proc = subprocess.Popen(["python3", "-c", "sum(range(3000000)); raise SystemExit(3)"])
    rc, cpu = wk.wait_child(proc)
    assert rc == 3 and cpu > 0


def test_run_all_keeps_the_order(monkeypatch, tmp_path):
    import types

    def popen(cmd, cwd, stdout, stderr):
        stdout.write(f"n = {os.path.basename(cmd[-1])[1]}\nbench-done\n")
        return types.SimpleNamespace(pid=0)

    monkeypatch.setattr(wk.subprocess, "Popen", popen)
    monkeypatch.setattr(wk, "wait_child", lambda proc: (0, 0.0))
    texts = wk.run_all(context(tmp_path), [(f"d{n}", "t\n.end\n") for n in range(6)])
    assert [wk.figures(t)["n"] for t in texts] == list(range(6))
