#!/usr/bin/env python3
"""Model runs of the review cases R3 (lane code), R4 (code fraction) and S6 (halved rate at a
corner): one PASS or FAIL line a case, then figures as `name = number`."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cases  # noqa: E402
import measure  # noqa: E402
import params  # noqa: E402
import run  # noqa: E402

RATES = (0.5e9, 0.8e9, 1.25e9)
SEED = 5

# lane configuration (R3)
LANE_UI = 16384
LANE_FIRST_BIT = run.LANE_SETTLE_BITS
LANE_LAST_BIT = run.LANE_SETTLE_BITS + run.LANE_CHECK_BITS
WALK_PERIODS = 16      # about 16 crossings of PRBS7
WALK_LIMIT_UI = 0.1
EXCESS_LIMIT = 0.0005   # over the hold-in, walks < 0.1 UI in 167 bits

# fraction in tracking (R4)
FRACTIONS = ((1, 128), (1, 64), (1, 32), (1, 16), (1, 2))
PHASE_SPAN_UI = 65536
PHASE_RMS_LIMIT_UI = 0.02   # the non-random jitter budget
BW_RATIO_LIMITS = (0.75, 1.25)

# halved rate (S6)
HALVINGS = (("halved_1g25", 1.25e9, 0.625e9), ("halved_0g8", 0.8e9, 0.4e9))


class CaseError(Exception):
    pass


def base_code(p, base):
    """Band the search takes for base, its code and the rate that puts that band's target at f."""
    band = params.expected_band(p["f_code"], base)
    code = params.code_for_rate(p["f_code"], base, band)
    return band, code, lambda f: f * base / params.ring_target(base, band)


def half_step_rates(p, base):
    """Rates whose band target lies midway between the code for base and each neighbour, where
    the lane's code is a tie that the model's locked error decides."""
    f = p["f_code"]
    band, code, rate = base_code(p, base)
    return band, code, [(side, rate((f[code] + f[code + side]) / 2)) for side in (-1, 1)
                        if 0 <= code + side < params.NCODES]


def fraction_rate(p, base, fraction):
    """Rate whose band target lies fraction of the way (log frequency) from the code for base to
    the next."""
    f = p["f_code"]
    band, code, rate = base_code(p, base)
    code = min(code, params.NCODES - 2)
    return band, code, rate(f[code] * (f[code + 1] / f[code]) ** fraction)


def period_phase(samples, rate, delay):
    """Clock phase against the ideal data, UI, one value a sampling period (0.5 is mid-bit)."""
    return (samples[:, 0] - delay) * rate - 2 * np.arange(len(samples))


def walk_ui(phase, first_bit, last_bit):
    """Peak-to-peak of the phase averaged over WALK_PERIODS periods within the bits."""
    smooth = np.convolve(phase, np.ones(WALK_PERIODS) / WALK_PERIODS, mode="valid")
    return float(np.ptp(smooth[first_bit // 2:(last_bit + 1) // 2 - WALK_PERIODS + 1]))


def bit_errors(samples, rate, delay, bits, first_bit, last_bit):
    """Data decisions (D0 and D1) that differ from the bits sent, within the bits."""
    times = np.concatenate([samples[:, 0], samples[:, 3]])
    decisions = np.concatenate([samples[:, 2], samples[:, 5]])
    index = np.round((times - delay) * rate - 0.5).astype(int)
    keep = (index >= first_bit) & (index < last_bit)
    return int(np.sum(decisions[keep] != np.asarray(bits)[index[keep]]))


def lane_case(runner, p, rate):
    lane = run.mode_lane(runner, p, rate)
    code, band = lane["lane_code"], lane["band"]
    target = params.ring_target(rate, band)
    f = p["f_code"]
    low = int(np.clip(np.searchsorted(f, target) - 1, 0, params.NCODES - 2))
    step = params.step_pct(p, low)
    residual = f[code] / target - 1

    plus = {"rate": rate, "poly": 7, "seed": 1, "rj": 0.0, "force": 1, "fcode": code,
            "icode": 64, "pstep": 0, "pd_en": 1, "acq_en": 0, "phase": 0.5, "max_ui": LANE_UI}
    samples = runner.run("lane_walk", plus, dlog=True,
                         band="lower" if band == params.LOWER else "auto")["dsamples"]
    delay = measure.t50(p)
    phase = period_phase(samples, rate, delay)
    settled = slice(LANE_FIRST_BIT // 2, None)
    slope = np.polyfit(2.0 * np.arange(len(phase))[settled], phase[settled], 1)[0]
    bits = run.prbs7_bits(LANE_UI + 16)
    figures = {"residual_pct": 100 * residual, "half_step_pct": 50 * step,
               "walk_ui": walk_ui(phase, LANE_FIRST_BIT, LANE_LAST_BIT),
               "excess_pct": 100 * abs(slope), "phase_pp_ui": float(np.ptp(phase[settled])),
               "errors": bit_errors(samples, rate, delay, bits, LANE_FIRST_BIT, LANE_LAST_BIT),
               "long_errors": bit_errors(samples, rate, delay, bits, LANE_FIRST_BIT, LANE_UI - 8)}
    ok = (abs(residual) <= step / 2 and figures["walk_ui"] < WALK_LIMIT_UI
          and abs(slope) <= EXCESS_LIMIT and figures["errors"] == 0)
    detail = (f"locked {lane['locked_freq_hz'] / 1e6:.3f} MHz, frozen {lane['fcode_frozen']}, "
              f"lane code {code}, residual {figures['residual_pct']:+.3f} % "
              f"(half step {figures['half_step_pct']:.3f} %), walk {figures['walk_ui']:.4f} UI, "
              f"excess {figures['excess_pct']:.4f} %, phase p-p {figures['phase_pp_ui']:.3f} UI "
              f"over {LANE_UI} UI, errors {figures['errors']} (bits {LANE_FIRST_BIT}..{LANE_LAST_BIT - 1}) "
              f"and {figures['long_errors']} (whole run), eye {lane['eye_mvppd']:.1f} mV")
    return ok, figures, detail


def lane_code(runner, p):
    """R3: the lane at the code the model's locked frequency points to, rate/2 half a step off."""
    results = []
    for base in RATES:
        band, code, rates = half_step_rates(p, base)
        for side, rate in rates:
            results.append((f"R3 {rate / 1e9:.5f} Gb/s (band {band}, code {code} {side:+d}/2 step)",
                            lambda rate=rate: lane_case(runner, p, rate)))
    figures = report(results)
    return summary(figures, {"worst_residual_pct": ("residual_pct", max),
                             "worst_half_step_pct": ("half_step_pct", max),
                             "worst_walk_ui": ("walk_ui", max),
                             "worst_excess_pct": ("excess_pct", max),
                             "errors": ("errors", sum)})


def jtf_jobs(rate):
    """The bandwidth tones of run.mode_model, one cold start a tone."""
    tones = rate / 4000 * 16.0 ** (np.arange(run.TONES) / (run.TONES - 1))
    jobs = []
    for k, f in enumerate(tones):
        periods = max(8, int(np.ceil(run.JTF_SPAN_UI * f / rate)))
        plus = {"rate": rate, "seed": SEED, "poly": 7, "rj": run.RJ_UI, "sj": run.SJ_UI,
                "sj_hz": f, "relative": 1, "sj_delay": run.SETTLE_UI, "max_ui": run.HORIZON_UI,
                "stop_track_ui": run.SETTLE_UI + periods * rate / f + 64}
        jobs.append((f"jtf{k}", plus))
    return tones, jobs


def fraction_case(runner, p, base, fraction):
    band, code, rate = fraction_rate(p, base, fraction)
    plus = {"rate": rate, "seed": SEED, "poly": 7, "rj": run.RJ_UI, "max_ui": run.HORIZON_UI,
            "stop_track_ui": run.SETTLE_UI + PHASE_SPAN_UI}
    log = runner.run("rj_alone", plus)
    window = measure.tracking_window(log, rate, PHASE_SPAN_UI)
    if window is None:
        raise CaseError("not tracking throughout the phase window")
    frozen = np.unique(log["fcode"][window]).astype(int)
    icode = float(np.mean(log["icode"][window]))
    up, down = params.recentre_weights(p)
    held = (icode - 64) / (up[frozen[0]] if icode >= 64 else down[frozen[0]])

    tones, jobs = jtf_jobs(rate)
    gains = [measure.jtf_gain(tone_log, rate, f, run.SETTLE_UI)
             for f, tone_log in zip(tones, runner.many(jobs))]
    figures = {"phase_rms_ui": float(np.std(log["phase"][window])),
               "bw_ratio": measure.bandwidth_ratio(tones, gains, rate)}
    ok = (len(frozen) == 1 and figures["phase_rms_ui"] <= PHASE_RMS_LIMIT_UI
          and BW_RATIO_LIMITS[0] <= figures["bw_ratio"] <= BW_RATIO_LIMITS[1])
    gain_text = " ".join("-" if g is None else f"{g:.3f}" for g in gains)
    detail = (f"rate {rate / 1e9:.6f} Gb/s (band {band}, code {code} + {fraction:.4f} step), "
              f"ended in band {log['end_band']}, fcode {frozen.tolist()}, "
              f"fraction in icode {held:+.4f} code, phase rms {figures['phase_rms_ui']:.4f} UI, "
              f"p-p {np.ptp(log['phase'][window]):.3f} UI, bw ratio {figures['bw_ratio']:.3f}, "
              f"|H| {gain_text}")
    return ok, figures, detail


def fraction(runner, p):
    """R4: rate/2 at 1/128 .. 1/2 of a code step, recovered phase with RJ alone and bandwidth."""
    results = []
    for base in RATES:
        for num, den in FRACTIONS:
            results.append((f"R4 {base / 1e9:g} Gb/s fraction {num}/{den}",
                            lambda base=base, fr=num / den: fraction_case(runner, p, base, fr)))
    figures = report(results)
    return summary(figures, {"worst_phase_rms_ui": ("phase_rms_ui", max),
                             "min_bw_ratio": ("bw_ratio", min),
                             "max_bw_ratio": ("bw_ratio", max)})


class Keeping:
    """A runner that keeps the log of its last run."""

    def __init__(self, runner):
        self.runner, self.log = runner, None

    def run(self, *args, **kwargs):
        self.log = self.runner.run(*args, **kwargs)
        return self.log


def halving(runner, name, rate0, rate1):
    keeping = Keeping(runner)
    checks = cases.rate_change(keeping, name, rate0, rate1)
    bad = [check for check, ok, _ in checks if not ok]
    log = keeping.log
    detail = "; ".join(f"{'PASS' if ok else 'FAIL'} {check}" + (f" ({text})" if text else "")
                       for check, ok, text in checks)
    detail += (f"; at the end tracking {int(log['tracking'][-1])}, band {log['end_band']}, "
               f"code {int(log['fcode'][-1])}")
    return not bad, {"failed_checks": len(bad)}, detail


def halved(runner, p):
    """S6: the input rate halved while tracking, no gap."""
    results = [(f"S6 {name} {r0 / 1e9:g} -> {r1 / 1e9:g} Gb/s",
                lambda name=name, r0=r0, r1=r1: halving(runner, name, r0, r1))
               for name, r0, r1 in HALVINGS]
    figures = report(results)
    return summary(figures, {"failed_checks": ("failed_checks", sum)})


def report(results):
    """Runs each case, prints its line; a case that cannot be measured counts as unmeasured."""
    figures = []
    for name, case in results:
        try:
            ok, values, detail = case()
        except (CaseError, run.ModelError, measure.MeasureError) as err:
            ok, values, detail = False, None, f"not measured: {err}"
        print(f"{'PASS' if ok else 'FAIL'} {name}: {detail}", flush=True)
        figures.append((ok, values))
    return figures


def summary(figures, columns):
    """Counts of the cases and, over the measured ones, each column's magnitudes combined."""
    measured = [values for _, values in figures if values is not None]
    out = {"cases": len(figures), "failures": sum(not ok for ok, _ in figures),
           "unmeasured": len(figures) - len(measured)}
    for name, (key, combine) in columns.items():
        if measured:
            out[name] = combine(abs(v[key]) for v in measured)
    return out


TESTS = {"r3": lane_code, "r4": fraction, "s6": halved}


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--params", required=True)
    ap.add_argument("--test", choices=tuple(TESTS), required=True)
    ap.add_argument("--work", required=True, help="folder for the runs' outputs")
    ap.add_argument("--binary", default=run.BINARY, help="the model built by `make model-build`")
    args = ap.parse_args()
    try:
        p = params.load(args.params)
        os.makedirs(args.work, exist_ok=True)
        text = os.path.join(args.work, "params.txt")
        params.write_model_text(p, text)
        runner = run.Runner(args.work, run.built_binary(args.binary), text, p)
        figures = TESTS[args.test](runner, p)
    except (params.ParamsError, run.ModelError, measure.MeasureError, OSError) as err:
        print(f"review_runs: {err}", file=sys.stderr)
        return 1
    print(f"# {args.test} on {args.params} (corner {p['corner']})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if figures["unmeasured"] else 0


if __name__ == "__main__":
    sys.exit(main())
