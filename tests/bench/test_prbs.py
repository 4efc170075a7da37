import os
import sys

import numpy as np
import pytest

import prbs
from conftest import CASES


def recurrence(taps, seed, count):
    """b[n] = b[n-taps[0]] xor b[n-taps[1]], with bit k of the seed as b[-1-k]."""
    length = max(taps)
    history = [(seed >> k) & 1 for k in reversed(range(length))]
    for _ in range(count):
        history.append(history[-taps[0]] ^ history[-taps[1]])
    return history[length:]


def reference(name):
    lines = [l.strip() for l in open(os.path.join(CASES, "prbs", name)) if not l.startswith("#")]
    text = "".join(lines)
    if not text or set(text) - {"0", "1"}:
        raise ValueError(f"{name}: not a string of bits")
    return [int(c) for c in text]


def runs(bits):
    """(level, length) of the runs of one period, taken cyclically."""
    start = next(k for k in range(len(bits)) if bits[k] != bits[k - 1])
    turned = bits[start:] + bits[:start]
    out, level, length = [], turned[0], 0
    for b in turned:
        if b == level:
            length += 1
        else:
            out.append((level, length))
            level, length = b, 1
    out.append((level, length))
    return out


# sequence

def test_prbs7_matches_the_reference_string():
    expected = reference("prbs7_seed7f.txt")
    assert len(expected) == 127
    assert expected == recurrence((7, 6), 0x7F, 127)
    assert prbs.prbs_bits(7, 127, 0x7F) == expected
    assert prbs.prbs_bits() == expected


def test_prbs7_period_and_balance():
    bits = prbs.prbs_bits(7, 3 * 127, 0x7F)
    assert bits[:127] == bits[127:254] == bits[254:]
    one = bits[:127]
    assert sum(one) == 64
    windows = {tuple((one + one)[k:k + 7]) for k in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_prbs7_run_lengths():
    found = runs(prbs.prbs_bits(7, 127, 0x7F))
    assert len(found) == 64
    for length in range(1, 6):
        for level in (0, 1):
            assert found.count((level, length)) == 2 ** (5 - length)
    assert found.count((0, 6)) == 1 and found.count((1, 7)) == 1
    assert max(n for _, n in found) == 7


@pytest.mark.parametrize("seed", [0x7F, 0x01, 0x35, 0x40])
def test_prbs7_recurrence_from_any_seed(seed):
    assert prbs.prbs_bits(7, 400, seed) == recurrence((7, 6), seed, 400)


@pytest.mark.parametrize("seed", [0x7FFFFFFF, 0x00000001, 0x12345678, 0x40000000])
def test_prbs31_recurrence(seed):
    bits = prbs.prbs_bits(31, 4000, seed)
    assert bits == recurrence((31, 28), seed, 4000)
    assert all(bits[n] == bits[n - 31] ^ bits[n - 28] for n in range(31, 4000))


def test_seed_bits_above_the_register_are_ignored():
    assert prbs.prbs_bits(7, 200, 0x17F) == prbs.prbs_bits(7, 200, 0x7F)
    assert prbs.prbs_bits(31, 200, 0x1_0000_0005) == prbs.prbs_bits(31, 200, 5)


@pytest.mark.parametrize("poly, seed", [(9, 0x7F), (15, 1), (0, 1), (7, 0), (7, 0x80), (31, 0), (31, 0x8000_0000)])
def test_bad_poly_or_zero_seed_raises(poly, seed):
    with pytest.raises(ValueError):
        prbs.prbs_bits(poly, 10, seed)


# source

def test_pwl_points_known():
    ui = 1e-9
    pts = prbs.pwl_points([1, 0, 0, 1], 1e9, 2e-9, 100e-12)
    expected = [(0.0, 0.5),
                (2e-9 - 50e-12, 0.5), (2e-9 + 50e-12, 1.0),
                (3e-9 - 50e-12, 1.0), (3e-9 + 50e-12, 0.0),
                (5e-9 - 50e-12, 0.0), (5e-9 + 50e-12, 1.0),
                (2e-9 + 4 * ui, 1.0)]
    assert np.allclose(pts, expected, rtol=0, atol=1e-18)


@pytest.mark.parametrize("lo, hi", [(0.0, 1.0), (-0.2, 0.2), (0.6, 1.4)])
def test_pwl_edges_centred_on_bit_boundaries(lo, hi):
    rate, delay, edge = 1.25e9, 2e-9, 80e-12
    bits = prbs.prbs_bits(7, 300, 0x7F)
    pts = prbs.pwl_points(bits, rate, delay, edge, lo, hi)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert np.all(np.diff(t) > 0)

    ramps = t[1:-1].reshape(-1, 2)
    assert np.allclose(ramps[:, 1] - ramps[:, 0], edge, rtol=1e-9)
    index = (ramps.mean(axis=1) - delay) * rate
    assert np.allclose(index, np.round(index), atol=1e-6)
    changes = [0] + [i for i in range(1, len(bits)) if bits[i] != bits[i - 1]]
    assert list(np.round(index).astype(int)) == changes

    centres = delay + (np.arange(len(bits)) + 0.5) / rate
    assert np.allclose(np.interp(centres, t, v), [hi if b else lo for b in bits])
    idle = np.linspace(0, delay - edge / 2, 20)
    assert np.allclose(np.interp(idle, t, v), 0.5 * (lo + hi))
    assert t[-1] == pytest.approx(delay + len(bits) / rate)


@pytest.mark.parametrize("edge", [0.0, -10e-12, 800e-12, 1e-9])
def test_edge_of_a_ui_or_more_raises(edge):
    with pytest.raises(ValueError):
        prbs.pwl_points([1, 0, 1], 1.25e9, 2e-9, edge)


@pytest.mark.parametrize("delay", [0.0, 40e-12, 10e-12])
def test_delay_inside_the_first_edge_raises(delay):
    with pytest.raises(ValueError):
        prbs.pwl_points([1, 0, 1], 1.25e9, delay, 80e-12)


def test_table_written_by_main(tmp_path, monkeypatch):
    out = tmp_path / "prbs7.txt"
    monkeypatch.setattr(sys, "argv", ["prbs.py", "--poly", "7", "--rate", "1.25g", "--bits", "50",
                                      "--delay", "2n", "--edge", "80p", "--seed", "0x7f",
                                      "--table", "--out", str(out)])
    assert prbs.main() == 0
    table = np.loadtxt(out)
    pts = prbs.pwl_points(prbs.prbs_bits(7, 50, 0x7F), 1.25e9, 2e-9, 80e-12)
    assert table.shape == (len(pts), 2)
    assert np.allclose(table, pts, rtol=1e-6, atol=1e-18)


# numbers

@pytest.mark.parametrize("text, value", [
    ("80p", 80e-12), ("1.25g", 1.25e9), ("2n", 2e-9), ("1meg", 1e6), ("1MEG", 1e6), ("10m", 10e-3),
    ("3k", 3e3), ("5u", 5e-6), (" 7f ", 7e-15), ("1.5e-9", 1.5e-9), ("42", 42.0), ("-0.5n", -0.5e-9)])
def test_si_known(text, value):
    assert prbs.si(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "80ps", "1.2.3n", "n", "1e"])
def test_si_garbled_raises(text):
    with pytest.raises(ValueError):
        prbs.si(text)
