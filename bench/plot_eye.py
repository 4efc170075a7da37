#!/usr/bin/env python3
"""Eye at the sampler inputs of a lane run, folded on two UI.

  python3 bench/plot_eye.py RUNDIR PNG [--corner tt]
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wk  # noqa: E402
import lane  # noqa: E402
import prbs  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("rundir")
    ap.add_argument("png")
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args()
    vdd = wk.CORNERS[a.corner][3]
    t, y = wk.read_wrdata(os.path.join(a.rundir, "lane.txt"), len(lane.SIGS))
    nbits = lane.SETTLE_BITS + lane.CHECK_BITS + lane.TAIL_BITS
    bits = prbs.prbs_bits(7, nbits, lane.SEED)
    tcs = lane.hcross(t, y[:, 1], lane.HYST)
    tcs = tcs[tcs > lane.T_DATA]
    ts0, _, _ = lane.map_crossings(tcs, bits, "the sampler inputs")
    t_lo = ts0 + lane.SETTLE_BITS * lane.UI
    t_hi = ts0 + (lane.SETTLE_BITS + lane.CHECK_BITS) * lane.UI
    m = (t >= t_lo) & (t <= t_hi)
    ck = np.sort(np.concatenate([wk.crossings(t, y[:, 2], vdd / 2), wk.crossings(t, y[:, 4], vdd / 2)]))
    ck = ck[(ck >= t_lo) & (ck <= t_hi)]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    span = 2 * lane.UI
    tt_, vv = t[m] - t_lo, 1000 * y[m, 1]
    k = np.floor(tt_ / span)
    for j in np.unique(k):
        s = k == j
        ax.plot((tt_[s] - j * span) * 1e12, vv[s], color="C0", lw=0.5, alpha=0.5)
    phase = ((ck - t_lo) % lane.UI) * 1e12
    for p in (phase.mean(), phase.mean() + lane.UI * 1e12):
        ax.axvline(p, color="C3", lw=0.8, ls="--")
    ax.set_xlabel("time in two UI (ps)")
    ax.set_ylabel("sampler input, differential (mV)")
    ax.set_title(f"lane at {a.corner}, 1.25 Gb/s PRBS7, checked bits ({os.path.relpath(a.rundir, wk.ROOT)})",
                 fontsize=8)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.png)


if __name__ == "__main__":
    main()
