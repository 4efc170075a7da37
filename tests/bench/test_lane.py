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


def nrz(t, bits, starts, levels, ui=UI):
    """Bit n holds levels[n] from starts[n] to starts[n + 1], with linear edges centred on
    each boundary; bit 0's level reaches back to t = 0."""
    knots_t, knots_v = [0.0], [levels[0]]
    for n in range(len(bits)):
        end = starts[n + 1] if n + 1 < len(bits) else starts[n] + ui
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
                   flips=(), current=4e-3, t_data=T_DATA, ui=UI, word_off=WORD_OFF, latency=LATENCY):
    """Waveforms in the column order of lane.SIGS with a known eye, latency, walk and errors.
    ones / zeros: {bit: level} overrides of the +0.2 V / -0.2 V levels at the sampler inputs.
    phase0, step_at, step: data crossings are phase0 UI after the edge clocks, and phase0 +
    step from bit step_at on. late: {word: UI} added to that word's dout change.
    flips: bit indices received inverted. t_data: bit 0's start at the sampler inputs.
    word_off: word j holds the bits from 8j - word_off."""
    ones, zeros, late = ones or {}, zeros or {}, late or {}
    nwords = (NBITS + word_off) // 8 + 4
    t_end = t_data + (NBITS + latency + 8 * 4) * ui
    t = np.arange(0.0, t_end, DT)

    # sampler inputs: phase offset against the clocks, one step within the checked bits
    offs = [phase0 + (step if step_at is not None and n >= step_at else 0.0) for n in range(NBITS)]
    starts = [t_data + (n + offs[n]) * ui for n in range(NBITS)]
    levels = [ones.get(n, 0.2) if b else zeros.get(n, -0.2) for n, b in enumerate(BITS)]
    smp = nrz(t, BITS, starts, levels, ui)

    # pads: half a ui ahead, no walk, symmetric levels so that crossings fall on boundaries
    t_pad = t_data - PAD_LEAD * ui
    pad = nrz(t, BITS, [t_pad + n * ui for n in range(NBITS)],
              [0.15 if b else -0.15 for b in BITS], ui)

    # half-rate clocks: data clocks mid-bit, edge clocks on the boundaries
    ck0 = square(t, t_data + 0.5 * ui, 2 * ui)
    ck90 = square(t, t_data + 1.0 * ui, 2 * ui)
    ck180 = square(t, t_data + 1.5 * ui, 2 * ui)
    ck270 = square(t, t_data + 2.0 * ui, 2 * ui)

    # words: dout changes LATENCY ui after the pad boundary of the word's first bit, and
    # wclk rises 4 ui later to capture it
    received = [b ^ (1 if n in flips else 0) for n, b in enumerate(BITS)]
    change = []
    for j in range(nwords):
        n0 = 8 * j - word_off
        change.append(t_pad + (n0 + latency + late.get(j, 0.0)) * ui)
    wclk = square(t, t_pad + (8 * 0 - word_off + latency + 4) * ui, 8 * ui)
    dout = np.zeros((len(t), 8))
    for i in range(8):
        kt, kv = [0.0], [0.0]
        prev = 0
        for j in range(nwords):
            n = 8 * j - word_off + i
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


def test_analyse_settle_moves_the_checked_bits():
    # an error after the lower band's settling bits and before the upper band's
    n = [k for k in range(lane.SETTLE_LOWER + 2, lane.SETTLE_BITS - 2) if (k + WORD_OFF) % 8][0]
    t, y = synthetic_lane(flips=(n,))
    assert lane.analyse(t, y, BITS, T_DATA - 2 * UI, VDD)["errors"] == 0
    assert lane.analyse(t, y, BITS, T_DATA - 2 * UI, VDD, settle=lane.SETTLE_LOWER)["errors"] == 1


# the second pass's end against the latest word read

PAD_DELAY = 0.69e-9     # driver to pads, 0.856 UI at 1.25 Gb/s and 0.347 UI at 0.5 Gb/s (CI run of b3fc511)


@pytest.mark.parametrize("rate, band, latency", [
    (lane.RATE, 0, 10.78),    # ss, the longest latency of the three corners
    (0.5e9, 1, 10.25),
])
def test_second_pass_reads_the_last_checked_word(rate, band, latency):
    ui = 1 / rate
    settle = lane.SETTLE_LOWER if band else lane.SETTLE_BITS
    nbits = settle + lane.CHECK_BITS + lane.TAIL_BITS
    bits = prbs.prbs_bits(7, nbits, lane.SEED)
    d2 = 6e-9
    tstop = lane.lane_stop(d2, nbits, rate)
    # the last checked bit opens its word, which is then read last
    last = settle + lane.CHECK_BITS - 1
    t, y = synthetic_lane(t_data=d2 + PAD_DELAY + PAD_LEAD * ui, ui=ui, word_off=-last % 8, latency=latency)
    m = t <= tstop
    r = lane.analyse(t[m], y[m], bits, d2, VDD, rate, settle)
    assert r["errors"] == 0 and r["bits"] == lane.CHECK_BITS
    # two bits fewer would miss that word
    m = t <= tstop - 2 * ui
    try:
        r = lane.analyse(t[m], y[m], bits, d2, VDD, rate, settle)
    except wk.BenchError:
        return
    assert r["errors"] > 0


# the whole bench's figures, with the simulations and the model replaced by synthetic ones

FREE = 625.3e6          # the lane's free-running ring before the loop closes
PASS1_PHASE = 0.3       # UI from the edge clocks to the data crossings in the first pass
CHANNEL = 0.63e-9       # driver to sampler inputs (the tt lane's first pass)
LANE_EYE = 400.0        # the synthetic lane's eye


def pass1_waves(d1, ui=UI):
    """The first pass's four columns: sampler inputs, ck0, ck90, ck270."""
    bits = prbs.prbs_bits(7, lane.FIRST_BITS, lane.SEED)
    t = np.arange(0.0, d1 + 2e-9 + lane.FIRST_BITS * ui, DT)
    t0 = d1 + CHANNEL
    starts = [t0 + n * ui for n in range(len(bits))]
    smp = nrz(t, bits, starts, [0.2 if b else -0.2 for b in bits], ui)
    edge0 = t0 - PASS1_PHASE * ui
    return t, np.column_stack([smp, square(t, 0.37e-9, 1 / FREE), square(t, edge0, 2 * ui),
                               square(t, edge0 + ui, 2 * ui)])


def lane_waves(delay, t_on, ui=UI, free=None, band=0):
    """The second pass: the synthetic lane, with ck0 free-running at FREE until the loop closes.
    In the lower band ck0 and ck180 run at half the ring's frequency, half a period apart."""
    free_f = free or FREE
    t, y = synthetic_lane(t_data=delay + CHANNEL, phase0=0.02, ui=ui)
    sel = t < t_on - 0.3e-9
    cols = ((2, 0.37e-9), (4, 0.37e-9 + 1 / free_f)) if band else ((2, 0.37e-9),)
    for col, first in cols:
        y[sel, col] = square(t[sel], first, (2 if band else 1) / free_f)
        # held low across the hand-over, so that no rising edge falls in it
        y[(t >= t_on - 0.3e-9) & (t < t_on + 0.2e-9), col] = 0.0
    return t, y


def model_text(locked=625.0e6, eye=380.0):
    return f"# start 0\nlocked_freq_hz = {locked:.6g}\nfcode_frozen = 70\nlane_code = 70\neye_mvppd = {eye:.6g}\n"


JTOL_MASK = ("jtol_mask_r2000_prbs7_errors = 0\njtol_mask_r2000_prbs31_errors = 0\n"
             "jtol_mask_r20_prbs7_errors = 0\njtol_mask_r20_prbs31_errors = 1e+06\njtol_mask_failures = 1\n")


class FakeModel:
    def __init__(self, out, rc=0, err="", jtol=JTOL_MASK, jtol_rc=0):
        self.out, self.rc, self.err, self.calls = out, rc, err, []
        self.jtol, self.jtol_rc = jtol, jtol_rc

    def __call__(self, cmd, cwd, capture_output, text):
        import types
        self.calls.append(cmd)
        if cmd[1].endswith("model/jtol.py"):
            assert "--mask" in cmd and "--work" in cmd
            return types.SimpleNamespace(returncode=self.jtol_rc, stdout=self.jtol, stderr="")
        assert cmd[1].endswith("model/run.py")
        params = cmd[cmd.index("--params") + 1]
        assert "ring" in __import__("json").load(open(params))
        return types.SimpleNamespace(returncode=self.rc, stdout=self.out, stderr=self.err)


MEASURED_AT = []


def run_lane_main(monkeypatch, capsys, tmp_path, fc, model, args=("--lane",), ui=UI, free=None):
    import sys
    import types
    ctx = types.SimpleNamespace(dir=str(tmp_path), vdd=VDD, corner="tt", temp=27.0, includes=lambda: "")
    monkeypatch.setattr(lane.wk, "Context", lambda *a, **k: ctx)
    measured_at = MEASURED_AT
    measured_at.clear()

    def measure(ctx, log, on_table=None, rate=None, target=None, draws=0):
        measured_at.append((rate, target))
        if on_table:
            on_table(np.array(fc))
        params = {"ring": {"f_code_hz": list(fc), "tau_dac_s": 122e-9,
                           "icode_step": {"tau_area_s": 3.5e-9, "pole_err": 1.07}},
                  "sampler": {"offset_sigma_v": 4.6e-3, "offset_nominal_v": 0.0}}
        return params, (None, np.array(fc), None)

    monkeypatch.setattr(lane.blocks, "measure", measure)
    monkeypatch.setattr(lane.subprocess, "run", model)
    monkeypatch.setattr(lane.wk, "run", lambda ctx, name, text, progress=None: "bench-done")
    decks = {}
    real_deck, real_align = lane.deck, lane.align_deck

    def deck(ctx, name, code, delay, nbits, pd_en, tstop, t_on=0.0, rate=lane.RATE, band=0):
        decks[name] = dict(code=code, delay=delay, nbits=nbits, pd_en=pd_en, t_on=t_on, rate=rate, band=band)
        return real_deck(ctx, name, code, delay, nbits, pd_en, tstop, t_on, rate, band)

    def align_deck(ctx, code, delay, nbits, tstop, rate=lane.RATE, band=0):
        decks["lane_pass1"] = dict(code=code, delay=delay, nbits=nbits, rate=rate, band=band)
        decks.setdefault("pass1_codes", []).append(code)
        return real_align(ctx, code, delay, nbits, tstop, rate, band)

    def read(path, ncols):
        if path.endswith("lane_pass1.txt"):
            assert ncols == 4
            return pass1_waves(decks["lane_pass1"]["delay"], ui)
        assert ncols == len(lane.SIGS)
        return lane_waves(decks["lane"]["delay"], decks["lane"]["t_on"], ui, free, decks["lane"]["band"])

    monkeypatch.setattr(lane, "deck", deck)
    monkeypatch.setattr(lane, "align_deck", align_deck)
    monkeypatch.setattr(lane.wk, "read_wrdata", read)
    monkeypatch.setattr(sys, "argv", ["lane.py", *args])
    lane.main()
    return wk.figures(capsys.readouterr().out), decks


FC = [600e6, 618e6, 624.618e6, 632e6]


@pytest.mark.parametrize("fc, locked, code", [
    (FC, 625.4e6, 2),
    (FC, 630.1e6, 3),
    (FC, 617.0e6, 1),
    ([600e6, 621e6, 626.0e6, 632e6], 626.9e6, 2),
])
def test_lane_main_figures(monkeypatch, capsys, tmp_path, fc, locked, code):
    model = FakeModel(model_text(locked=locked))
    fig, decks = run_lane_main(monkeypatch, capsys, tmp_path, fc, model)
    # the lane code is the table's code nearest the model's locked frequency, not rate/2
    assert fig["lane_code"] == code
    assert decks["lane_pass1"]["code"] == code and decks["lane"]["code"] == code
    # the first pass ran ahead on the code nearest rate/2 (2), and again only for another code
    assert decks["pass1_codes"] == ([2] if code == 2 else [2, code])
    assert fig["residual_pct"] == pytest.approx(100 * (fc[code] / 625e6 - 1), abs=2e-4)
    assert fig["table_err_pct"] == pytest.approx(100 * (FREE / fc[code] - 1), abs=2e-3)
    # the model ran at 1.25 Gb/s in lane mode
    cmd = model.calls[0]
    assert cmd[cmd.index("--mode") + 1] == "lane"
    assert float(cmd[cmd.index("--rate") + 1]) == lane.RATE
    # the second pass delays the data so that its crossings land on the edge clocks
    shift = (decks["lane"]["delay"] - decks["lane_pass1"]["delay"]) / UI
    assert shift == pytest.approx(1 - PASS1_PHASE, abs=0.005)
    assert decks["lane"]["pd_en"] == 1
    assert decks["lane"]["nbits"] == NBITS
    # the loop closes one UI before the first transition reaches the samplers
    first = decks["lane"]["delay"] + CHANNEL + lane.transitions(prbs.prbs_bits(7, 24, lane.SEED))[0] * UI
    assert decks["lane"]["t_on"] == pytest.approx(first - UI, abs=0.01 * UI)
    assert fig["errors"] == 0
    assert fig["bits"] == lane.CHECK_BITS
    assert fig["eye_mvppd"] == pytest.approx(LANE_EYE, abs=0.5)
    assert fig["latency_ui"] == pytest.approx(LATENCY, abs=0.01)
    assert fig["align_ui"] == pytest.approx(0.02, abs=0.005)
    assert fig["walk_ui"] < 0.005


@pytest.mark.parametrize("model_eye, err", [(380.0, 5.0), (430.0, 7.5), (200.0, 50.0), (LANE_EYE, 0.0)])
def test_lane_main_eye_model_error(monkeypatch, capsys, tmp_path, model_eye, err):
    fig, _ = run_lane_main(monkeypatch, capsys, tmp_path, FC, FakeModel(model_text(eye=model_eye)))
    assert fig["model_eye_mvppd"] == pytest.approx(model_eye, abs=0.01)
    assert fig["eye_model_err_pct"] == pytest.approx(err, abs=0.15)


def test_lane_main_eye_model_error_of_a_closed_lane_eye(monkeypatch, capsys, tmp_path):
    # a one amid ones and a zero amid zeros, each inside the hysteresis: no extra crossing, and
    # the worst one sits 5 mV below the worst zero
    lo, hi = lane.SETTLE_BITS + 4, lane.SETTLE_BITS + lane.CHECK_BITS - 4
    one = [n for n in range(lo, hi) if BITS[n - 1] == BITS[n] == BITS[n + 1] == 1][0]
    zero = [n for n in range(lo, hi) if BITS[n - 1] == BITS[n] == BITS[n + 1] == 0][0]
    real = synthetic_lane

    def closed_lane(**kw):
        return real(ones={one: 0.02}, zeros={zero: 0.025}, **kw)

    monkeypatch.setattr(__import__(__name__), "synthetic_lane", closed_lane)
    try:
        fig, _ = run_lane_main(monkeypatch, capsys, tmp_path, FC, FakeModel(model_text(eye=300.0)))
    except SystemExit as e:
        assert e.code != 0
        return
    assert fig["eye_mvppd"] == pytest.approx(-5.0, abs=0.5)
    assert fig["eye_model_err_pct"] >= 100 * 300 / 5


@pytest.mark.parametrize("out, rc", [
    ("eye_mvppd = 380\n", 0),
    ("locked_freq_hz = 6.254e8\n", 0),
    ("locked_freq_hz = 6.2.54e8\neye_mvppd = 380\n", 0),
    ("", 0),
    ("# no figures\n", 0),
    (model_text(), 1),
])
def test_lane_main_missing_or_bad_model_figure_fails(monkeypatch, capsys, tmp_path, out, rc):
    with pytest.raises(SystemExit) as e:
        run_lane_main(monkeypatch, capsys, tmp_path, FC, FakeModel(out, rc, "model: lane never tracked"))
    assert e.value.code == 1
    assert "eye_model_err_pct" not in capsys.readouterr().out


def test_lane_main_missing_model_script_fails(monkeypatch, capsys, tmp_path):
    real = lane.os.path.exists
    monkeypatch.setattr(lane.os.path, "exists", lambda p: False if p.endswith("model/run.py") else real(p))
    with pytest.raises(SystemExit) as e:
        run_lane_main(monkeypatch, capsys, tmp_path, FC, FakeModel(model_text()))
    assert e.value.code == 1


def test_lane_main_too_few_free_periods_fail(monkeypatch, capsys, tmp_path):
    # a ring that stays still before the loop closes gives no table_err_pct
    def still(delay, t_on, *rest):
        t, y = synthetic_lane(t_data=delay + CHANNEL, phase0=0.02)
        y[t < t_on + 0.2e-9, 2] = 0.0
        return t, y

    monkeypatch.setattr(__import__(__name__), "lane_waves", still)
    with pytest.raises(SystemExit) as e:
        run_lane_main(monkeypatch, capsys, tmp_path, FC, FakeModel(model_text()))
    assert e.value.code == 1


@pytest.mark.parametrize("rate, fc", [("0.5e9", [200e6, 249e6, 251e6, 300e6]), ("1.25e9", FC)])
def test_model_main_runs_the_model_at_the_rate(monkeypatch, capsys, tmp_path, rate, fc):
    model = FakeModel("freq_err_ppm = 312\nlock_ui = 61234\neye_mvppd = 322.5\n")
    fig, decks = run_lane_main(monkeypatch, capsys, tmp_path, fc, model, args=("--model", "--rate", rate))
    # the table near its own rate/2
    assert MEASURED_AT == [(float(rate), float(rate) / 2)]
    mask = wk.figures(JTOL_MASK) if float(rate) == lane.RATE else {}
    assert fig == {"freq_err_ppm": 312.0, "lock_ui": 61234.0, "eye_mvppd": 322.5,
                   "offset_sigma_mv": 4.6, "offset_nominal_mv": 0.0, "tau_dac_ns": 122.0,
                   "icode_area_ns": 3.5, "icode_pole_err": 1.07, **mask}
    cmd = model.calls[0]
    assert cmd[cmd.index("--mode") + 1] == "model" and cmd[cmd.index("--rate") + 1] == rate
    assert len(model.calls) == (2 if mask else 1)
    assert decks == {}


@pytest.mark.parametrize("out, rc", [("", 0), ("jtol_mask_r20_prbs7_errors = 0\n", 0), (JTOL_MASK, 1)])
def test_model_main_failing_jtol_mask_fails(monkeypatch, capsys, tmp_path, out, rc):
    model = FakeModel("freq_err_ppm = 312\n", jtol=out, jtol_rc=rc)
    with pytest.raises(SystemExit) as e:
        run_lane_main(monkeypatch, capsys, tmp_path, FC, model, args=("--model", "--rate", "1.25e9"))
    assert e.value.code == 1


def test_model_main_below_the_upper_floor_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(SystemExit) as e:
        run_lane_main(monkeypatch, capsys, tmp_path, FC, FakeModel("freq_err_ppm = 312\n"),
                      args=("--model", "--rate", "0.5e9"))
    assert e.value.code == 1


@pytest.mark.parametrize("out, rc", [("", 0), ("# nothing\n", 0), ("freq_err_ppm = 312\n", 2)])
def test_model_main_failing_model_fails(monkeypatch, capsys, tmp_path, out, rc):
    with pytest.raises(SystemExit) as e:
        run_lane_main(monkeypatch, capsys, tmp_path, FC, FakeModel(out, rc), args=("--model",))
    assert e.value.code == 1


# the lower band's lane

FC_LOW = [480e6, 494e6, 499.2e6, 506e6]
FREE_LOW = 499.6e6


def test_lower_band_lane_main_figures(monkeypatch, capsys, tmp_path):
    model = FakeModel(model_text(locked=500.05e6) + "band = 1\n")
    ui = 1 / 0.5e9
    fig, decks = run_lane_main(monkeypatch, capsys, tmp_path, FC_LOW, model,
                               args=("--lane", "--band", "lower", "--rate", "0.5e9"), ui=ui, free=FREE_LOW)
    # the model with the lower band forced: the code nearest its locked ring, which runs at the rate
    assert MEASURED_AT == [(0.5e9, 0.5e9)]
    assert len(model.calls) == 1
    cmd = model.calls[0]
    assert cmd[cmd.index("--band") + 1] == "lower" and cmd[cmd.index("--mode") + 1] == "lane"
    assert fig["lane_code"] == 2
    assert fig["residual_pct"] == pytest.approx(100 * (FC_LOW[2] / 0.5e9 - 1), abs=2e-4)
    # sck0 and sck180 at half the ring's frequency read as the ring's frequency
    assert fig["table_err_pct"] == pytest.approx(100 * (FREE_LOW / FC_LOW[2] - 1), abs=2e-3)
    for name in ("lane_pass1", "lane"):
        assert decks[name]["rate"] == 0.5e9 and decks[name]["band"] == 1 and decks[name]["code"] == 2
    assert decks["lane"]["nbits"] == lane.SETTLE_LOWER + lane.CHECK_BITS + lane.TAIL_BITS
    shift = (decks["lane"]["delay"] - decks["lane_pass1"]["delay"]) / ui
    assert shift == pytest.approx(1 - PASS1_PHASE, abs=0.005)
    assert fig["errors"] == 0
    assert fig["bits"] == lane.CHECK_BITS
    assert fig["eye_mvppd"] == pytest.approx(LANE_EYE, abs=0.5)
    assert fig["latency_ui"] == pytest.approx(LATENCY, abs=0.01)
    assert fig["energy_pj_bit"] == pytest.approx(VDD * (4e-3 + 20e-6) / 0.5e9 * 1e12, rel=1e-4)
    assert "eye_model_err_pct" not in fig


def test_lower_band_lane_deck_drives_band_high(monkeypatch, capsys, tmp_path):
    import types
    ctx = types.SimpleNamespace(dir=str(tmp_path), vdd=VDD, corner="tt", includes=lambda: "")
    text, _ = lane.deck(ctx, "lane", 40, 8e-9, 50, 1, 120e-9, 20e-9, 0.5e9, 1)
    assert f"vband band 0 dc {VDD}" in text and " band wavkeel_rx" in text
    assert "0.5 Gb/s" in text
    text, _ = lane.deck(ctx, "lane", 40, 6e-9, 50, 1, 60e-9, 20e-9)
    assert "vband band 0 dc 0" in text and "1.25 Gb/s" in text


def test_upper_band_lane_at_another_rate_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(SystemExit) as e:
        run_lane_main(monkeypatch, capsys, tmp_path, FC, FakeModel(model_text()), args=("--lane", "--rate", "0.8e9"))
    assert e.value.code == 1


def test_lower_band_lane_fails_when_the_model_ends_in_the_upper_band(monkeypatch, capsys, tmp_path):
    with pytest.raises(SystemExit) as e:
        run_lane_main(monkeypatch, capsys, tmp_path, FC_LOW, FakeModel(model_text(locked=250e6) + "band = 0\n"),
                      args=("--lane", "--band", "lower", "--rate", "0.5e9"), ui=1 / 0.5e9, free=FREE_LOW)
    assert e.value.code == 1


def test_lower_band_lane_fails_without_the_models_band(monkeypatch, capsys, tmp_path):
    with pytest.raises(SystemExit) as e:
        run_lane_main(monkeypatch, capsys, tmp_path, FC_LOW, FakeModel(model_text(locked=500e6)),
                      args=("--lane", "--band", "lower", "--rate", "0.5e9"), ui=1 / 0.5e9, free=FREE_LOW)
    assert e.value.code == 1


def test_model_bench_takes_no_forced_band(monkeypatch, capsys, tmp_path):
    with pytest.raises(SystemExit) as e:
        run_lane_main(monkeypatch, capsys, tmp_path, FC, FakeModel(model_text()),
                      args=("--model", "--band", "lower"))
    assert e.value.code == 1


def test_lower_band_code_is_the_nearest_to_the_rate():
    assert lane.lower_band_code(np.array(FC_LOW), 0.5e9) == 2
    assert lane.lower_band_code(np.array(FC_LOW), 0.49e9) == 1


# the decks' stimulus and saved vectors

def deck_lines(text, start):
    return [l for l in text.splitlines() if l.startswith(start)]


def test_data_source_has_no_breakpoints():
    # a function of time, not a PWL source, with the same knots as prbs.pwl_points
    bits = prbs.prbs_bits(7, 30, lane.SEED)
    line = lane.data_source(bits, 6e-9)
    assert line.startswith("bdata d 0 v = pwl(time, ") and line.endswith(")\n")
    x = [float(v) for v in line[len("bdata d 0 v = pwl(time, "):-2].split(",")]
    knots = prbs.pwl_points(bits, lane.RATE, 6e-9, 80e-12)
    assert np.allclose(x[0::2], [t for t, _ in knots], rtol=1e-6, atol=1e-15)
    assert np.allclose(x[1::2], [v for _, v in knots])


@pytest.mark.parametrize("rate, band, ceiling", [(lane.RATE, 0, 20e-12), (0.5e9, 1, 25e-12)])
def test_step_ceiling_of_both_passes(rate, band, ceiling):
    import types
    ctx = types.SimpleNamespace(dir="/tmp", vdd=VDD, corner="tt", temp=27.0, includes=lambda: "")
    for text in (lane.deck(ctx, "lane", 100, 8e-9, 40, 1, 120e-9, 20e-9, rate, band)[0],
                 lane.align_deck(ctx, 100, 8e-9, 22, 60e-9, rate, band)[0]):
        tran = deck_lines(text, "tran ")[0].split()
        assert float(tran[4]) == pytest.approx(ceiling, rel=1e-6)


def test_both_passes_save_what_they_write():
    import types
    ctx = types.SimpleNamespace(dir="/tmp", vdd=VDD, corner="tt", temp=27.0, includes=lambda: "")
    text, _ = lane.deck(ctx, "lane", 100, 6e-9, 40, 1, 50e-9, 10e-9)
    saved = deck_lines(text, ".save ")[0].split()[1:]
    assert saved == lane.saved(lane.SIGS)
    assert {"v(rxp)", "v(rxn)", "v(xdut.sp)", "v(xdut.sn)", "i(vdd)", "v(dout7)"} <= set(saved)
    assert len(saved) == 18
    text, _ = lane.align_deck(ctx, 100, 6e-9, 22, 25e-9)
    assert deck_lines(text, ".save ")[0].split()[1:] == ["v(fsp)", "v(fsn)", "v(sck0)", "v(sck90)", "v(sck270)"]
    assert "wrdata lane_pass1.txt vd v(sck0) v(sck90) v(sck270)" in text
    for t in (text, lane.deck(ctx, "lane", 100, 6e-9, 40, 1, 50e-9, 10e-9)[0]):
        assert not deck_lines(t, "vdata") and len(deck_lines(t, "bdata d 0 v = pwl(time, ")) == 1


class _Run:
    def __init__(self, folder):
        self.dir = str(folder)
        self.corner = "tt"


def _beside(tmp_path, script):
    import subprocess
    import sys
    proc = subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE, text=True)
    return proc, open(tmp_path / "lane_low.log", "w"), 0.0


def test_lower_band_figures_are_read_from_its_process(tmp_path):
    script = "print('errors = 0'); print('bits = 128'); print('eye_mvppd = 312.06'); print('walk_ui = 0.0182')"
    figures = lane.lower_figures(_Run(tmp_path), _beside(tmp_path, script))
    assert figures == {"errors": 0.0, "bits": 128.0, "eye_mvppd": 312.06, "walk_ui": 0.0182}
    assert (tmp_path / "cpu.txt").read_text().startswith("lower_band ")


def test_a_failed_lower_band_lane_fails_the_bench(tmp_path):
    script = "import sys; print('errors = 0'); print('bits = 128'); print('eye_mvppd = 312.06'); sys.exit(1)"
    with pytest.raises(wk.BenchError, match="exited 1"):
        lane.lower_figures(_Run(tmp_path), _beside(tmp_path, script))


@pytest.mark.parametrize("missing", ["errors", "bits", "eye_mvppd"])
def test_a_lower_band_figure_missing_fails_the_bench(tmp_path, missing):
    lines = [f"print('{k} = 1')" for k in ("errors", "bits", "eye_mvppd") if k != missing]
    with pytest.raises(wk.BenchError, match=f"printed no {missing}"):
        lane.lower_figures(_Run(tmp_path), _beside(tmp_path, "; ".join(lines)))


def test_a_pass_cut_short_fails_the_bench(tmp_path):
    t = np.arange(0, 100e-9, 20e-12)
    np.savetxt(tmp_path / "lane_pass1.txt", np.column_stack([t, np.zeros_like(t)] * 4))
    run = _Run(tmp_path)
    assert lane.read_pass(run, "lane_pass1", 4, t[-1])[0][-1] == t[-1]
    with pytest.raises(wk.BenchError, match="before its stop"):
        lane.read_pass(run, "lane_pass1", 4, t[-1] + 1e-9)
