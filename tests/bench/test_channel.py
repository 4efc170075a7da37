import os
import re

import numpy as np
import pytest

import channel
from conftest import ROOT

GRID = np.geomspace(*channel.FIT_BAND, 200)


@pytest.fixture(scope="module")
def solved():
    return channel.solve()


# basis and branches

def test_lowpass_basis_known():
    corners = np.array([1e8, 1e9])
    b = channel.lowpass_basis(np.array([1e8, 1e9, 1e12, 1e3]), corners)
    assert b.shape == (4, 2)
    assert b[0, 0] == pytest.approx(0.5) and b[1, 1] == pytest.approx(0.5)
    assert b[1, 0] == pytest.approx(100 / 101)
    assert b[0, 1] == pytest.approx(0.01 / 1.01)
    assert np.all(b[2] > 0.99) and np.all(b[3] < 1e-10)


def test_skin_branches_follow_the_basis():
    r = np.array([3.0, 0.0, 8.0, 1.5, 0.0, 20.0, 40.0, 90.0])
    z = channel.skin_z(GRID, r, channel.SKIN_CORNERS)
    assert np.allclose(z.real, channel.lowpass_basis(GRID, channel.SKIN_CORNERS) @ r, rtol=1e-12)
    one = channel.skin_z(np.array([2e9]), np.array([10.0]), np.array([2e9]))[0]
    assert one == pytest.approx(5.0 + 5.0j)


def test_dielectric_branches_follow_the_basis():
    g = np.array([2e-5, 0.0, 3e-3, 4e-2, 1e-1])
    y = channel.diel_y(GRID, g, channel.DIEL_CORNERS)
    assert np.allclose(y.real, channel.lowpass_basis(GRID, channel.DIEL_CORNERS) @ g, rtol=1e-12)
    one = channel.diel_y(np.array([1e9]), np.array([0.02]), np.array([1e9]))[0]
    assert one == pytest.approx(0.01 + 0.01j)


# fit

@pytest.mark.parametrize("corners, values", [
    (channel.SKIN_CORNERS, [3.0, 1.0, 8.0, 1.5, 6.0, 20.0, 40.0, 90.0]),
    (channel.SKIN_CORNERS, [3.0, 0.0, 8.0, 0.0, 6.0, 0.0, 40.0, 90.0]),
    (channel.DIEL_CORNERS, [2e-5, 3e-4, 3e-3, 4e-2, 1e-1]),
])
def test_fit_recovers_a_target_made_from_the_basis(corners, values):
    values = np.array(values)
    target = channel.lowpass_basis(GRID, corners) @ values
    fitted = channel.fit_positive(GRID, target, corners)
    assert np.all(fitted >= 0)
    assert np.allclose(fitted, values, rtol=1e-6, atol=1e-9 * values.max())


def test_fit_keeps_branches_positive_and_follows_sqrt_f():
    fitted = channel.fit_positive(GRID, np.sqrt(GRID / 1e9), channel.SKIN_CORNERS)
    assert np.all(fitted >= 0) and np.count_nonzero(fitted) >= 4
    real = channel.skin_z(GRID, fitted, channel.SKIN_CORNERS).real
    assert np.max(np.abs(real / np.sqrt(GRID / 1e9) - 1)) < 0.03


@pytest.mark.filterwarnings("ignore:divide by zero:RuntimeWarning")
@pytest.mark.parametrize("target", [
    np.full(len(GRID), np.nan),
    np.where(np.arange(len(GRID)) == 7, np.nan, np.sqrt(GRID / 1e9)),
    np.zeros(len(GRID)),
    np.sqrt(GRID[:100] / 1e9),
])
def test_fit_of_a_garbled_target_raises(target):
    with pytest.raises((ValueError, np.linalg.LinAlgError)):
        channel.fit_positive(GRID, target, channel.SKIN_CORNERS)


@pytest.mark.parametrize("f, target", [(GRID, -np.sqrt(GRID / 1e9)), (GRID[:0], GRID[:0])])
def test_fit_with_no_branch_left_raises(f, target):
    with pytest.raises(ValueError):
        channel.fit_positive(f, target, channel.SKIN_CORNERS)


# channel

def test_dc_loss_is_the_line_resistance():
    expected = 20 * np.log10(1 + channel.RDC / (2 * channel.Z_ODD))
    assert channel.loss_db(channel.Channel(0.0, 0.0), 1e3)[0] == pytest.approx(expected, abs=1e-4)


def test_solved_loss_within_the_channel_loss_row(solved):
    ch, tand, rs = solved
    loss = channel.loss_db(ch, channel.F_REF)[0]
    assert 3.9 <= loss <= 4.1
    assert loss == pytest.approx(channel.LOSS_DB, abs=1e-3)
    base = channel.loss_db(channel.Channel(0.0, 0.0), channel.F_REF)[0]
    dielectric = channel.loss_db(channel.Channel(0.0, tand), channel.F_REF)[0] - base
    assert dielectric == pytest.approx(channel.DIEL_DB, abs=1e-3)
    assert tand > 0 and rs > 0


def test_solved_loss_rises_with_frequency(solved):
    ch = solved[0]
    f = np.geomspace(1e6, channel.FIT_BAND[1], 400)
    loss = channel.loss_db(ch, f)
    assert np.all(np.diff(loss) > 0)
    assert loss[0] > 0


def test_loss_rises_with_the_skin_scale():
    f = np.array([channel.F_REF])
    losses = [channel.loss_db(channel.Channel(rs, 0.0), f)[0] for rs in (0.0, 10.0, 30.0, 60.0)]
    assert np.all(np.diff(losses) > 0)


@pytest.mark.parametrize("rs, tand", [(1e6, 0.0), (0.0, 1e3)])
def test_branches_larger_than_the_line_raise(rs, tand):
    with pytest.raises(ValueError):
        channel.Channel(rs, tand)


@pytest.mark.parametrize("rs, tand", [(-1.0, 0.0), (0.0, -0.1), (np.nan, 0.0)])
def test_negative_scales_raise(rs, tand):
    with pytest.raises(ValueError):
        channel.Channel(rs, tand)


def number(word):
    try:
        return float(re.sub(r"^\w+=", "", word))
    except ValueError:
        return None


def values(text):
    """(name, numbers) of each element line; nodes that are numbers count as numbers."""
    out = []
    for line in text.splitlines():
        if line.startswith(("*", ".")):
            continue
        words = line.split()
        out.append((words[0], [x for x in map(number, words[1:]) if x is not None]))
    return out


def test_committed_netlist_is_the_fit(solved, tmp_path):
    path = tmp_path / "channel.sp"
    channel.write_netlist(*solved, str(path))
    written = values(path.read_text())
    committed = values(open(os.path.join(ROOT, "bench", "channel.sp")).read())
    assert [name for name, _ in written] == [name for name, _ in committed]
    for (name, a), (_, b) in zip(written, committed):
        assert np.allclose(a, b, rtol=2e-5), name
