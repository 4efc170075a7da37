#!/usr/bin/env python3
"""Statistical eye of the channel and CTLE step at the sampler inputs, read as a bathtub."""
import argparse
import math
import os
import sys

import numpy as np
from scipy.special import erfc

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import budget  # noqa: E402
import params  # noqa: E402
import run  # noqa: E402

RATE = 1.25e9
VOLT_STEP = 1e-4
PHASE_STEP = 0.005
PHASE_SPAN = (-1.0, 2.0)
KERNEL_SIGMAS = 9
BER_FLOOR = 1e-18
TARGET_BER = 1e-12


class BathtubError(Exception):
    pass


def normalised_step(p):
    """Step g(t) from 0 to 1, its time step and the time of its mid crossing."""
    v, dt, v0 = p["step_v"], p["step_dt"], p["step_v0"]
    g = (v - v0) / (v[-1] - v0)
    above = np.flatnonzero(g >= 0.5)
    if not len(above) or above[0] == 0:
        raise BathtubError("step: no mid crossing inside the record")
    i = int(above[0])
    t50 = (i - 1 + (0.5 - g[i - 1]) / (g[i] - g[i - 1])) * dt
    return g, dt, t50


def cursors(g, dt, t50, ui, phase):
    """Pulse of each bit at the sampling instant of bit 0, `phase` UI after its mid crossing.

    Bit n contributes g(t - n UI) - g(t - (n + 1) UI); before the record g is 0, after it 1.
    """
    t_grid = np.arange(len(g)) * dt
    reach = int(math.ceil(len(g) * dt / ui)) + 2
    n = np.arange(-reach, reach + 1)
    t = t50 + phase * ui - n * ui
    rise = np.interp(t, t_grid, g, left=0.0, right=1.0)
    fall = np.interp(t - ui, t_grid, g, left=0.0, right=1.0)
    return n, rise - fall


def isi_distribution(half, pulses, main):
    """Probabilities of the other bits' sum on a voltage grid, bits equally likely +-1."""
    others = half * np.delete(pulses, main)
    others = others[np.abs(others) >= VOLT_STEP / 2]
    shifts = np.rint(others / VOLT_STEP).astype(int)
    width = int(np.sum(np.abs(shifts))) + 1
    pdf = np.zeros(2 * width + 1)
    pdf[width] = 1.0
    for s in shifts:
        s = abs(int(s))
        moved = np.zeros_like(pdf)
        moved[s:] += 0.5 * pdf[:len(pdf) - s]
        moved[:len(pdf) - s] += 0.5 * pdf[s:]
        pdf = moved
    volts = (np.arange(len(pdf)) - width) * VOLT_STEP
    keep = pdf > 0
    return volts[keep], pdf[keep]


def q(x):
    return 0.5 * erfc(x / math.sqrt(2))


def voltage_ber(p, ui, phases, noise_v):
    """Error rate at each sampling phase with sampler noise and ISI, no timing jitter."""
    g, dt, t50 = normalised_step(p)
    mid = 0.5 * (p["step_v0"] + p["step_v"][-1])
    half = 0.5 * (p["step_v"][-1] - p["step_v0"])
    out = np.empty(len(phases))
    for k, phase in enumerate(phases):
        n, pulses = cursors(g, dt, t50, ui, phase)
        main = int(np.flatnonzero(n == 0)[0])
        isi, prob = isi_distribution(half, pulses, main)
        level = mid + isi
        signal = half * pulses[main]
        if noise_v > 0:
            one = q((level + signal) / noise_v)
            zero = q(-(level - signal) / noise_v)
        else:
            one = (level + signal < 0).astype(float)
            zero = (level - signal > 0).astype(float)
        out[k] = 0.5 * float(np.sum(prob * (one + zero)))
    return out


def with_jitter(phases, ber, sigma_ui):
    """Timing jitter of the sampling instant against the data, Gaussian, sigma in UI."""
    if sigma_ui <= 0:
        return ber.copy()
    half_width = int(math.ceil(KERNEL_SIGMAS * sigma_ui / PHASE_STEP))
    offsets = np.arange(-half_width, half_width + 1) * PHASE_STEP
    weights = np.exp(-0.5 * (offsets / sigma_ui) ** 2)
    weights /= weights.sum()
    padded = np.concatenate([np.full(half_width, ber[0]), ber, np.full(half_width, ber[-1])])
    return np.convolve(padded, weights[::-1], mode="valid")


def opening(phases, ber, target):
    """Width in UI of the open interval around the best phase where ber < target."""
    best = int(np.argmin(ber))
    if ber[best] >= target:
        return 0.0, float(phases[best])
    lo = best
    while lo > 0 and ber[lo - 1] < target:
        lo -= 1
    hi = best
    while hi < len(ber) - 1 and ber[hi + 1] < target:
        hi += 1
    if lo == 0 or hi == len(ber) - 1:
        raise BathtubError("the eye stays open to the edge of the phase span")
    left = np.interp(target, [ber[lo], ber[lo - 1]], [phases[lo], phases[lo - 1]])
    right = np.interp(target, [ber[hi], ber[hi + 1]], [phases[hi], phases[hi + 1]])
    return float(right - left), float(0.5 * (left + right))


def assumptions(p, rate=RATE):
    """Noise and jitter from the model's budget at this corner."""
    b = budget.budget(p, rate, run.KI_RESET)
    return {
        "rj_ui": run.RJ_UI,
        "ring_jitter_s": run.RING_JITTER_S,
        "ring_jitter_ui": b["ring_jitter_ui"],
        "noise_v": p["noise_v"],
        "jitter_ui": math.hypot(run.RJ_UI, b["ring_jitter_ui"]),
    }


def bathtub(p, rate=RATE):
    a = assumptions(p, rate)
    phases = np.arange(PHASE_SPAN[0], PHASE_SPAN[1] + PHASE_STEP / 2, PHASE_STEP)
    ber = with_jitter(phases, voltage_ber(p, 1 / rate, phases, a["noise_v"]), a["jitter_ui"])
    ber = np.maximum(ber, BER_FLOOR)
    width, centre = opening(phases, ber, TARGET_BER)
    return {"phases": phases, "ber": ber, "width_ui": width, "centre_ui": centre, **a}


def corner_params(rundir, corner):
    path = os.path.join(rundir, "spec", "lane", corner, "params.json")
    try:
        return params.load(path)
    except params.ParamsError as err:
        raise BathtubError(str(err)) from err


def plot(results, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    for k, (corner, r) in enumerate(results.items()):
        ax.semilogy(r["phases"], r["ber"], color=f"C{k}", lw=1.3,
                    label=f"{corner}: {r['width_ui']:.2f} UI open at 1e-12")
    ax.axhline(TARGET_BER, color="0.4", lw=0.8, ls="--")
    first = next(iter(results.values()))
    ax.text(0.5, 3e-17, f"RJ {first['rj_ui']:g} UI rms, ring {first['ring_jitter_s'] * 1e12:g} ps rms a period, "
            f"sampler noise {first['noise_v'] * 1e3:g} mV rms, no offset",
            ha="center", fontsize=7)
    ax.set_xlim(-0.2, 1.2)
    ax.set_ylim(BER_FLOOR, 1)
    ax.set_xlabel("sampling phase after the mean data crossing (UI)")
    ax.set_ylabel("bit error rate (model estimate)")
    ax.set_title("statistical eye of the channel and CTLE step, 1.25 Gb/s, random data", fontsize=9)
    ax.legend(fontsize=7, loc="upper center")
    ax.grid(True, which="major", alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", required=True, help="the run folder, build/signoff/wavkeel")
    ap.add_argument("--png", required=True)
    ap.add_argument("--corner", action="append")
    args = ap.parse_args()
    try:
        results = {c: bathtub(corner_params(args.run, c)) for c in args.corner or ["tt", "ss", "ff"]}
    except BathtubError as err:
        print(f"bathtub: {err}", file=sys.stderr)
        return 1
    plot(results, args.png)
    for corner, r in results.items():
        print(f"width_ui_{corner} = {r['width_ui']:.4f}")
        print(f"centre_ui_{corner} = {r['centre_ui']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
