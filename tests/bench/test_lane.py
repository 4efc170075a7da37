import numpy as np
import pytest

import lane
import prbs
import wk

UI = lane.UI
VDD = 1.8
DT = 10e-12
EDGE = 100e-12
T_DATA = 5e-9          # bit 0's start at the sampler inputs
PAD_LEAD = 0.5         # UI from the pads to the sampler inputs
LATENCY = 10.5         # UI from a word's first pad crossing to its dout change
WORD_OFF = 3           # word j holds the bits from 8j - 3
NBITS = lane.SETTLE_BITS + lane.CHECK_BITS + lane.TAIL_BITS
BITS = prbs.prbs_bits(7, NBITS, lane.SEED)


def nrz(t, bits, starts, levels):
    """Bit n holds levels[n] from starts[n] to starts[n + 1], with linear edges centred on
    each boundary; bit 0's level reaches back to t = 0."""
    knots_t, knots_v = [0.0], [levels[0]]
    for n in range(len(bits)):
        end = starts[n + 1] if n + 1 < len(bits) else starts[n] + UI
        if n:
            knots_t.append(starts[n] + EDGE / 2)
            knots_v.append(levels[n])
        knots_t.append(end - EDGE / 2)
        knots_v.append(levels[n])
    knots_t.append(t[-1])
    knots_v.append(levels[-1])
    return np.interp(t, knots_t, knots_v)


def square(t, first_rise, period, edge=50e-12, duty=0.45):
    """0..VDD clock with 50 % points at the rise times; the duty away from one half keeps
    the falling edges off the other phases' rising edges."""
    phase = np.mod(t - first_rise + edge / 2, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - duty * period) / edge, 0, 1)
    return VDD * (up - down)


def synthetic_lane(ones=None, zeros=None, phase0=0.0, step_at=None, step=0.0, late=None,
                   flips=(), current=4e-3, t_data=T_DATA):
    """Waveforms in the column order of lane.SIGS with a known eye, latency, walk and errors.
    ones / zeros: {bit: level} overrides of the +0.2 V / -0.2 V levels at the sampler inputs.
    phase0, step_at, step: data crossings are phase0 UI after the edge clocks, and phase0 +
    step from bit step_at on. late: {word: UI} added to that word's dout change.
    flips: bit indices received inverted. t_data: bit 0's start at the sampler inputs."""
    ones, zeros, late = ones or {}, zeros or {}, late or {}
    nwords = (NBITS + WORD_OFF) // 8 + 4
    t_end = t_data + (NBITS + LATENCY + 8 * 4) * UI
    t = np.arange(0.0, t_end, DT)

    # sampler inputs: phase offset against the clocks, one step within the checked bits
    offs = [phase0 + (step if step_at is not None and n >= step_at else 0.0) for n in range(NBITS)]
    starts = [t_data + (n + offs[n]) * UI for n in range(NBITS)]
    levels = [ones.get(n, 0.2) if b else zeros.get(n, -0.2) for n, b in enumerate(BITS)]
    smp = nrz(t, BITS, starts, levels)

    # pads: half a UI ahead, no walk, symmetric levels so that crossings fall on boundaries
    t_pad = t_data - PAD_LEAD * UI
    pad = nrz(t, BITS, [t_pad + n * UI for n in range(NBITS)],
              [0.15 if b else -0.15 for b in BITS])

    # half-rate clocks: data clocks mid-bit, edge clocks on the boundaries
    ck0 = square(t, t_data + 0.5 * UI, 2 * UI)
    ck90 = square(t, t_data + 1.0 * UI, 2 * UI)
    ck180 = square(t, t_data + 1.5 * UI, 2 * UI)
    ck270 = square(t, t_data + 2.0 * UI, 2 * UI)

    # words: dout changes LATENCY UI after the pad boundary of the word's first bit, and
    # wclk rises 4 UI later to capture it
    received = [b ^ (1 if n in flips else 0) for n, b in enumerate(BITS)]
    change = []
    for j in range(nwords):
        n0 = 8 * j - WORD_OFF
        change.append(t_pad + (n0 + LATENCY + late.get(j, 0.0)) * UI)
    wclk = square(t, t_pad + (8 * 0 - WORD_OFF + LATENCY + 4) * UI, 8 * UI)
    dout = np.zeros((len(t), 8))
    for i in range(8):
        kt, kv = [0.0], [0.0]
        prev = 0
        for j in range(nwords):
            n = 8 * j - WORD_OFF + i
            v = received[n] if 0 <= n < NBITS else 0
            if v != prev:
                kt += [change[j] - 25e-12, change[j] + 25e-12]
                kv += [prev * VDD, v * VDD]
                prev = v
        kt.append(t[-1])
        kv.append(prev * VDD)
        dout[:, i] = np.interp(t, kt, kv)

    ivdd = np.full(len(t), current)
    y = np.column_stack([pad, smp, ck0, ck90, ck180, ck270, wclk, dout, ivdd])
    assert y.shape[1] == len(lane.SIGS)
    return t, y


def run(**kw):
    t, y = synthetic_lane(**kw)
    return lane.analyse(t, y, BITS, T_DATA - 2 * UI, VDD)


def first_checked(value, count=1, skip=0):
    """Bits of the given value within the checked window, in order."""
    out = [n for n in range(lane.SETTLE_BITS + 2, lane.SETTLE_BITS + lane.CHECK_BITS - 2)
           if BITS[n] == value]
    return out[skip:skip + count]


# hcross

def test_hcross_sine_times():
    t = np.arange(0, 20e-9, 5e-12)
    v = 0.2 * np.sin(2 * np.pi * 250e6 * (t - 0.3e-9))
    tc = lane.hcross(t, v, 0.03)
    expect = 0.3e-9 + np.arange(10) * 2e-9
    assert len(tc) == len(expect)
    assert np.allclose(tc, expect, atol=0.2e-12)


def test_hcross_ignores_chatter_inside_hysteresis():
    t = np.arange(0, 10e-9, 5e-12)
    v = np.where(t < 5e-9, -0.2, 0.2) + 0.02 * np.sin(2 * np.pi * 3e9 * t)
    v[(t > 2e-9) & (t < 3e-9)] = 0.02 * np.sin(2 * np.pi * 3e9 * t[(t > 2e-9) & (t < 3e-9)])
    tc = lane.hcross(t, v, 0.03)
    assert len(tc) == 1
    assert abs(tc[0] - 5e-9) < 10e-12


def test_hcross_follows_a_delay():
    t = np.arange(0, 10e-9, 5e-12)
    v = np.tanh((t - 4e-9) / 50e-12) * 0.2
    assert lane.hcross(t, v, 0.03)[0] == pytest.approx(4e-9, abs=0.5e-12)
    assert lane.hcross(t, -v, 0.03)[0] == pytest.approx(4e-9, abs=0.5e-12)


def test_hcross_flat_gives_none():
    t = np.arange(0, 1e-9, 5e-12)
    assert len(lane.hcross(t, np.full(len(t), 0.02), 0.03)) == 0


# map_crossings

def test_map_crossings_recovers_start():
    bits = BITS[:60]
    nt = lane.transitions(bits)
    t0 = 3.3e-9
    tc = t0 + np.array(nt) * UI + 0.05 * UI * np.sin(np.arange(len(nt)))
    got, tcm, ns = lane.map_crossings(tc, bits, "test")
    assert got == pytest.approx(t0, abs=0.06 * UI)
    assert list(ns) == nt[:len(tcm)]


def test_map_crossings_rejects_a_missing_crossing():
    bits = BITS[:60]
    nt = lane.transitions(bits)
    tc = 3.3e-9 + np.array(nt) * UI
    tc = np.delete(tc, 5)
    with pytest.raises(wk.BenchError):
        lane.map_crossings(tc, bits, "test")


@pytest.mark.parametrize("spread, ok", [(0.35, True), (0.45, False)])
def test_map_crossings_spread_limit(spread, ok):
    bits = BITS[:60]
    nt = np.array(lane.transitions(bits))
    tc = 3.3e-9 + nt * UI + np.where(nt > 30, spread * UI, 0.0)
    if ok:
        lane.map_crossings(tc, bits, "test")
    else:
        with pytest.raises(wk.BenchError):
            lane.map_crossings(tc, bits, "test")


def test_map_crossings_rejects_too_few():
    with pytest.raises(wk.BenchError):
        lane.map_crossings(np.array([1e-9, 2e-9]), BITS[:60], "test")


# phase_err

@pytest.mark.parametrize("shift", [0.12, -0.12, 0.3, -0.3])
def test_phase_err_sign_and_size(shift):
    edges = np.arange(0, 40) * UI
    tc = (np.arange(5, 30) + shift) * UI
    assert np.allclose(lane.phase_err(tc, edges), shift, atol=1e-9)


# analyse: eye, latency, walk, errors

def test_analyse_clean_lane():
    r = run(phase0=0.04)
    assert r["errors"] == 0
    assert r["bits"] == lane.CHECK_BITS
    assert r["eye"] == pytest.approx(400.0, abs=0.5)
    assert r["latency"] == pytest.approx(LATENCY, abs=0.01)
    assert r["align"] == pytest.approx(0.04, abs=0.005)
    assert r["walk"] < 0.005
    assert r["energy"] == pytest.approx(VDD * (4e-3 + 20e-6) / lane.RATE * 1e12, rel=1e-4)


def test_analyse_align_sign():
    assert run(phase0=-0.06)["align"] == pytest.approx(-0.06, abs=0.005)


def eye_cases():
    ones, zeros = first_checked(1, 60), first_checked(0, 60)
    early_one, late_one = ones[2], ones[-3]
    early_zero, late_zero = zeros[2], zeros[-3]
    odd_one = [n for n in ones if n % 2][5]
    even_zero = [n for n in zeros if n % 2 == 0][5]
    return [(early_one, late_zero), (late_one, early_zero), (odd_one, even_zero)]


@pytest.mark.parametrize("one, zero", eye_cases())
def test_analyse_eye_worst_bits(one, zero):
    assert run(ones={one: 0.13}, zeros={zero: -0.16})["eye"] == pytest.approx(290.0, abs=0.5)
    assert run(ones={one: 0.17}, zeros={zero: -0.11})["eye"] == pytest.approx(280.0, abs=0.5)


def test_analyse_eye_ignores_settling_bits():
    settling_one = [n for n in range(5, lane.SETTLE_BITS - 3) if BITS[n]][0]
    assert run(ones={settling_one: 0.06})["eye"] == pytest.approx(400.0, abs=0.5)


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_analyse_walk(step):
    mid = lane.SETTLE_BITS + lane.CHECK_BITS // 2
    r = run(step_at=mid, step=step)
    assert r["walk"] == pytest.approx(abs(step), abs=0.003)
    assert r["errors"] == 0


def words_with_leading_transition():
    out = []
    for j in range(40):
        n = 8 * j - WORD_OFF
        if lane.SETTLE_BITS <= n < lane.SETTLE_BITS + lane.CHECK_BITS and BITS[n] != BITS[n - 1]:
            out.append(j)
    return out


@pytest.mark.parametrize("which", [0, -1])
def test_analyse_latency_worst_word(which):
    words = words_with_leading_transition()
    assert len(words) >= 3
    r = run(late={words[which]: 0.4, words[1]: 0.2})
    assert r["latency"] == pytest.approx(LATENCY + 0.4, abs=0.01)


def test_analyse_counts_planted_errors():
    lo, hi = lane.SETTLE_BITS, lane.SETTLE_BITS + lane.CHECK_BITS
    # off the first bit of each word, so that the latency's words are untouched
    flips = [n for n in (lo + 1, lo + 50, hi - 2) if (n + WORD_OFF) % 8]
    assert len(flips) == 3
    r = run(flips=flips)
    assert r["errors"] == 3


def test_analyse_ignores_errors_outside_the_checked_bits():
    flips = [n for n in (10, lane.SETTLE_BITS - 3, lane.SETTLE_BITS + lane.CHECK_BITS + 2)
             if (n + WORD_OFF) % 8]
    assert run(flips=flips)["errors"] == 0


def test_analyse_stuck_output_fails():
    t, y = synthetic_lane()
    y[:, 7:15] = 0.0
    with pytest.raises(wk.BenchError):
        lane.analyse(t, y, BITS, T_DATA - 2 * UI, VDD)


def test_analyse_dead_word_clock_fails():
    t, y = synthetic_lane()
    y[:, 6] = 0.0
    with pytest.raises(wk.BenchError):
        lane.analyse(t, y, BITS, T_DATA - 2 * UI, VDD)


def test_analyse_flat_sampler_input_fails():
    t, y = synthetic_lane()
    y[:, 1] = 0.0
    with pytest.raises(wk.BenchError):
        lane.analyse(t, y, BITS, T_DATA - 2 * UI, VDD)


def test_analyse_wrong_pattern_fails():
    t, y = synthetic_lane()
    other = prbs.prbs_bits(7, NBITS, 0x35)
    with pytest.raises(wk.BenchError):
        lane.analyse(t, y, other, T_DATA - 2 * UI, VDD)


# the whole bench's figures, with the simulations replaced by synthetic waveforms

FREE = 625.3e6          # the first pass's free-running ring
PASS1_PHASE = 0.3       # UI from the edge clocks to the data crossings in the first pass
CHANNEL = 3e-9          # driver to sampler inputs


def pass1_waves(d1):
    bits = prbs.prbs_bits(7, 24, lane.SEED)
    t = np.arange(0.0, d1 + 5e-9 + 30 * UI, DT)
    t0 = d1 + CHANNEL
    starts = [t0 + n * UI for n in range(24)]
    smp = nrz(t, bits, starts, [0.2 if b else -0.2 for b in bits])
    edge0 = t0 - PASS1_PHASE * UI
    y = np.zeros((len(t), len(lane.SIGS)))
    y[:, 1] = smp
    y[:, 2] = square(t, 0.37e-9, 1 / FREE)
    y[:, 3] = square(t, edge0, 2 * UI)
    y[:, 5] = square(t, edge0 + UI, 2 * UI)
    return t, y


def run_lane_main(monkeypatch, capsys, tmp_path, fc):
    import sys
    import types
    ctx = types.SimpleNamespace(dir=str(tmp_path), vdd=VDD, corner="tt", includes=lambda: "")
    monkeypatch.setattr(lane.wk, "Context", lambda *a, **k: ctx)
    monkeypatch.setattr(lane.ring, "table", lambda *a, **k: (None, np.array(fc), None))
    monkeypatch.setattr(lane.wk, "run", lambda ctx, name, text: "bench-done")
    decks = {}
    real_deck = lane.deck

    def deck(ctx, name, code, delay, nbits, pd_en, tstop, t_on=0.0):
        decks[name] = dict(code=code, delay=delay, nbits=nbits, pd_en=pd_en, t_on=t_on)
        return real_deck(ctx, name, code, delay, nbits, pd_en, tstop, t_on)

    def read(path, ncols):
        assert ncols == len(lane.SIGS)
        if path.endswith("lane_pass1.txt"):
            return pass1_waves(decks["lane_pass1"]["delay"])
        return synthetic_lane(t_data=decks["lane"]["delay"] + CHANNEL, phase0=0.02)

    monkeypatch.setattr(lane, "deck", deck)
    monkeypatch.setattr(lane.wk, "read_wrdata", read)
    monkeypatch.setattr(sys, "argv", ["lane.py", "--lane"])
    lane.main()
    return wk.figures(capsys.readouterr().out), decks


@pytest.mark.parametrize("fc, code, residual", [
    ([600e6, 618e6, 624.618e6, 632e6], 2, -0.06112),
    ([600e6, 621e6, 626.0e6, 632e6], 2, 0.16),
])
def test_lane_main_figures(monkeypatch, capsys, tmp_path, fc, code, residual):
    fig, decks = run_lane_main(monkeypatch, capsys, tmp_path, fc)
    assert fig["lane_code"] == code
    assert fig["residual_pct"] == pytest.approx(residual, abs=2e-4)
    assert fig["table_err_pct"] == pytest.approx(100 * (FREE / fc[code] - 1), abs=2e-3)
    # the second pass delays the data so that its crossings land on the edge clocks
    shift = (decks["lane"]["delay"] - decks["lane_pass1"]["delay"]) / UI
    assert shift == pytest.approx(1 - PASS1_PHASE, abs=0.005)
    assert decks["lane_pass1"]["pd_en"] == 0 and decks["lane"]["pd_en"] == 1
    assert decks["lane"]["nbits"] == NBITS
    # the loop closes one UI before the first transition reaches the samplers
    first = decks["lane"]["delay"] + CHANNEL + lane.transitions(prbs.prbs_bits(7, 24, lane.SEED))[0] * UI
    assert decks["lane"]["t_on"] == pytest.approx(first - UI, abs=0.01 * UI)
    assert fig["errors"] == 0
    assert fig["bits"] == lane.CHECK_BITS
    assert fig["eye_mvppd"] == pytest.approx(400.0, abs=0.5)
    assert fig["latency_ui"] == pytest.approx(LATENCY, abs=0.01)
    assert fig["align_ui"] == pytest.approx(0.02, abs=0.005)
    assert fig["walk_ui"] < 0.005
