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

V_SPAN_MV = 450


def lane_figures(rundir):
    """Eye height and bit count that the lane bench printed for this run."""
    path = os.path.join(rundir, "command.log")
    try:
        with open(path) as handle:
            found = wk.figures(handle.read())
    except OSError as err:
        raise wk.BenchError(f"{path}: {err.strerror}") from err
    for name in ("eye_mvppd", "bits"):
        if name not in found:
            raise wk.BenchError(f"{path}: no {name}")
    return found["eye_mvppd"], int(found["bits"])


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("rundir")
    ap.add_argument("png")
    ap.add_argument("--corner", default="tt")
    a = ap.parse_args()
    vdd = wk.CORNERS[a.corner][3]
    try:
        eye, checked = lane_figures(a.rundir)
        t, y = wk.read_wrdata(os.path.join(a.rundir, "lane.txt"), len(lane.SIGS))
        nbits = lane.SETTLE_BITS + lane.CHECK_BITS + lane.TAIL_BITS
        bits = prbs.prbs_bits(7, nbits, lane.SEED)
        tcs = lane.hcross(t, y[:, 1], lane.HYST)
        tcs = tcs[tcs > lane.T_DATA]
        ts0, _, _ = lane.map_crossings(tcs, bits, "the sampler inputs")
    except (OSError, ValueError, wk.BenchError) as err:
        print(f"plot_eye: {err}", file=sys.stderr)
        return 1
    t_lo = ts0 + lane.SETTLE_BITS * lane.UI
    t_hi = ts0 + (lane.SETTLE_BITS + lane.CHECK_BITS) * lane.UI
    m = (t >= t_lo) & (t <= t_hi)

    # data clock edges and the samples they take
    ck = np.sort(np.concatenate([wk.crossings(t, y[:, 2], vdd / 2), wk.crossings(t, y[:, 4], vdd / 2)]))
    ck = ck[(ck >= t_lo) & (ck < t_hi)]
    samples = 1000 * np.interp(ck, t, y[:, 1])
    ones = np.array([bits[int(n)] for n in np.floor((ck - ts0) / lane.UI)], dtype=bool)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    span = 2 * lane.UI
    tt_, vv = t[m] - t_lo, 1000 * y[m, 1]
    k = np.floor(tt_ / span)
    for j in np.unique(k):
        s = k == j
        ax.plot((tt_[s] - j * span) * 1e12, vv[s], color="C0", lw=0.5, alpha=0.4)
    at = ((ck - t_lo) % span) * 1e12
    ax.plot(at[ones], samples[ones], ".", color="C3", ms=3, label="ones at the data clocks")
    ax.plot(at[~ones], samples[~ones], ".", color="C2", ms=3, label="zeros at the data clocks")
    ax.set_ylim(-V_SPAN_MV, V_SPAN_MV)
    ax.set_xlabel("time in two UI (ps)")
    ax.set_ylabel("sampler input, differential (mV)")
    ax.set_title(f"lane at {a.corner}, 1.25 Gb/s PRBS7, {checked} checked bits: "
                 f"eye {eye:.1f} mVppd", fontsize=9)
    ax.legend(fontsize=7, loc="center")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
