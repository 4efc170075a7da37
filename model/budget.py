#!/usr/bin/env python3
"""Noise and jitter the model assumes, and the tracking-bandwidth budget (architecture, section 4)."""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import params  # noqa: E402
import run  # noqa: E402

TRANSITION_DENSITY = 0.5
RING_SHARE = 1 + 1 / 32 + 1 / 80
IP0_TRACKING = 1 / 1280
WORD_UI = 16
SJ_RMS_UI = run.SJ_UI / math.sqrt(2)


def crossing_slope(p):
    """Slope of the step response at its mid level, V/s."""
    v, dt = p["step_v"], p["step_dt"]
    mid = 0.5 * (p["step_v0"] + v[-1])
    i = int(np.flatnonzero(v >= mid)[0])
    return (v[i] - v[i - 1]) / dt


def isi_rms_ui(p, rate, nbits=254):
    """Spread of the data crossings from the step response on PRBS7, UI rms."""
    v, dt = p["step_v"], p["step_dt"]
    g = (v - p["step_v0"]) / (v[-1] - p["step_v0"])
    bits = np.array(run.prbs7_bits(nbits))
    level = 2.0 * bits - 1
    ui = 1 / rate
    t = np.arange(0, nbits * ui, dt / 2)
    wave = np.full_like(t, level[0])
    for k in range(1, nbits):
        a = level[k] - level[k - 1]
        if a:
            wave += a * np.interp(t - k * ui, np.arange(len(g)) * dt, g, left=0.0, right=1.0)
    sign = np.signbit(wave)
    cross = np.flatnonzero(sign[1:] != sign[:-1])
    times = t[cross] - wave[cross] * (t[cross + 1] - t[cross]) / (wave[cross + 1] - wave[cross])
    late = times[times > 20 * ui]
    offset = (late * rate) % 1
    return float(np.std(offset - np.mean(offset)))


def budget(p, rate, ki):
    code = params.nearest_code(p, rate / 2)
    alpha = p["alpha"][code]
    kp = params.kp_table(p)[code]
    ki_code = params.ki_table(p)[code]
    slope = crossing_slope(p)

    # jitter at the phase detector, UI rms
    sampler = p["noise_v"] / slope * rate
    offset = float(np.mean(np.abs(p["offset_v"][[1, 3]]))) / slope * rate
    tau_loop = 1 / (2 * math.pi * alpha * rate / 1050)
    ring = run.RING_JITTER_S * math.sqrt(tau_loop * rate / 2) * rate
    dsm = ki_code * WORD_UI / math.sqrt(12)
    isi = isi_rms_ui(p, rate)
    non_random = math.sqrt(sampler ** 2 + ring ** 2 + dsm ** 2 + isi ** 2 + SJ_RMS_UI ** 2)
    sigma = math.sqrt(run.RJ_UI ** 2 + non_random ** 2)

    # bandwidth factors against rate/1000
    gain = TRANSITION_DENSITY * math.sqrt(2 / math.pi) / sigma
    nominal_kp = alpha * IP0_TRACKING / RING_SHARE
    bandwidth = gain * kp[4] / (2 * math.pi) * rate
    zero = (2 ** ki / 2048) * ki_code / kp[4] / (2 * math.pi) * rate
    return {
        "code": code,
        "rj_ui": run.RJ_UI,
        "sampler_noise_ui": sampler,
        "sampler_offset_ui": offset,
        "ring_jitter_ui": ring,
        "dsm_icode_ui": dsm,
        "isi_ui": isi,
        "sj_rms_ui": SJ_RMS_UI,
        "non_random_ui": non_random,
        "sigma_pd_ui": sigma,
        "factor_alpha": alpha,
        "factor_ip0": kp[4] / nominal_kp,
        "factor_sigma": run.RJ_UI / sigma,
        "factor_constants": 1000 * TRANSITION_DENSITY * math.sqrt(2 / math.pi) / run.RJ_UI
                            * IP0_TRACKING / RING_SHARE / (2 * math.pi),
        "bw_ratio": bandwidth / (rate / 1000),
        "zero_over_bw": zero / bandwidth,
    }


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--params", required=True)
    ap.add_argument("--rate", type=float, action="append")
    ap.add_argument("--ki", type=int, default=run.KI_RESET)
    args = ap.parse_args()
    try:
        p = params.load(args.params)
    except params.ParamsError as err:
        print(f"budget: {err}", file=sys.stderr)
        return 1
    for rate in args.rate or [0.5e9, 0.8e9, 1.25e9]:
        tag = f"{rate / 1e9:g}".replace(".", "g")
        for name, value in budget(p, rate, args.ki).items():
            print(f"{name}_{tag} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
