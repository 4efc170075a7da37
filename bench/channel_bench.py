#!/usr/bin/env python3
"""Channel alone between 100 ohm differential ports.

    python3 bench/channel_bench.py [--plot PNG | --post]

loss_db = -20 log10 |S21dd| at 625 MHz, S21dd = 2 Vout_d / Vsrc_d
pulse_err_pct = max |tran - reference| / max |reference| x 100 for a one-UI pulse, the
reference being the inverse FFT of Vout_d(f) x X(f)
"""
import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_REF = 625e6
DF = 25e6            # AC step: 40 ns period for the inverse FFT
F_MAX = 20e9         # AC top: the pulse's spectrum and the channel are far down here
NPAD = 8             # zero padding: time grid 1/(2*F_MAX*NPAD) = 3.1 ps
T0 = 100e-12         # pulse start
UI = 800e-12
EDGE = 80e-12
T_STOP = 12e-9       # pulse, reflections and skin tail



def pulse_points():
    """(t, v) of the differential pulse: 0 -> 1 V in EDGE, flat, back in EDGE."""
    return [(0.0, 0.0), (T0, 0.0), (T0 + EDGE, 1.0), (T0 + UI, 1.0), (T0 + UI + EDGE, 0.0)]


def pwl_spectrum(pts, f):
    """Exact Fourier transform of a piecewise-linear signal that starts and ends at 0:
    X(f) = sum_i dslope_i exp(-j w t_i) / (j w)^2, with X(0) = its area."""
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    slope = np.diff(v) / np.where(np.diff(t) > 0, np.diff(t), 1.0)
    dslope = np.diff(np.concatenate(([0.0], slope, [0.0])))
    w = 2 * np.pi * f
    x = np.zeros(len(f), dtype=complex)
    nz = w > 0
    x[nz] = (dslope[None, :] * np.exp(-1j * w[nz, None] * t[None, :])).sum(axis=1) \
        / (1j * w[nz]) ** 2
    x[~nz] = np.trapezoid(v, t)
    return x


def write_deck(outdir):
    """The deck as signoff runs it: bench/channel_bench.sp with $ROOT filled in."""
    with open(os.path.join(ROOT, "bench", "channel_bench.sp")) as fh:
        text = fh.read().replace("$ROOT", ROOT)
    with open(os.path.join(outdir, "channel_bench.sp"), "w") as fh:
        fh.write(text)


def run_ngspice(outdir, deck):
    log = os.path.join(outdir, deck.replace(".sp", ".log"))
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", deck], cwd=outdir, stdout=fh,
                           stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice {deck} failed (exit {r.returncode}), see {log}")
    with open(log) as fh:
        text = fh.read()
    for bad in ("Error", "error:", "singular", "Timestep too small"):
        if bad in text:
            raise RuntimeError(f"ngspice {deck}: '{bad}' in {log}")


def load(path, ncol):
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != ncol or len(d) < 10 or not np.isfinite(d).all():
        raise RuntimeError(f"{path}: unreadable or empty")
    return d


def measure(outdir):
    ac = load(os.path.join(outdir, "ac.txt"), 3)
    f, h = ac[:, 0], ac[:, 1] + 1j * ac[:, 2]          # h = Vout_d for 1 V differential
    k = int(round(F_REF / DF))
    if abs(f[k] - F_REF) > 10.0 or abs(f[1] - f[0] - DF) > 10.0:
        raise RuntimeError("AC grid is not the expected 25 MHz grid")
    s21 = 2.0 * h
    loss = -20 * np.log10(abs(s21[k]))
    # inverse FFT of h * X: grid f_k = k*DF (the first point, 1 Hz, stands for DC)
    fk = np.arange(len(f)) * DF
    y = h * pwl_spectrum(pulse_points(), fk)
    nfft = 2 * (len(f) - 1) * NPAD
    ref = np.fft.irfft(y, n=nfft) * nfft * DF
    tref = np.arange(nfft) / (nfft * DF)
    tr = load(os.path.join(outdir, "tran.txt"), 2)
    sel = tref <= tr[-1, 0]
    vt = np.interp(tref[sel], tr[:, 0], tr[:, 1])
    peak = np.max(np.abs(ref[sel]))
    if not peak > 0:
        raise RuntimeError("reference pulse response is zero")
    err = np.max(np.abs(vt - ref[sel])) / peak * 100
    return loss, err, f, s21, (tref[sel], vt, ref[sel])


def plot(path, f, s21, loss):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sel = (f <= 3e9) & (f > 1e6)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(f[sel] / 1e9, -20 * np.log10(np.abs(s21[sel])), lw=1.5)
    ax.plot([F_REF / 1e9], [loss], "o", color="C3")
    ax.annotate(f"{loss:.2f} dB at 625 MHz", (F_REF / 1e9, loss), xytext=(10, -14),
                textcoords="offset points")
    ax.set_xlim(0, 3)
    ax.invert_yaxis()
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("differential insertion loss (dB)")
    ax.set_title("channel: bench/channel.sp, 100 ohm ports (ngspice AC)", fontsize=9)
    ax.grid(True, alpha=0.4)
    fig.tight_layout()
    fig.savefig(path)


def main():
    ap = argparse.ArgumentParser(description="channel signoff bench")
    ap.add_argument("--plot", help="write the loss plot (PNG) to this path")
    ap.add_argument("--post", action="store_true", help="only read what the deck wrote in $SIGNOFF_DIR")
    args = ap.parse_args()
    outdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "sim", "channel")
    os.makedirs(outdir, exist_ok=True)
    try:
        if not args.post:
            write_deck(outdir)
            run_ngspice(outdir, "channel_bench.sp")
        loss, err, f, s21, _ = measure(outdir)
        if not (np.isfinite(loss) and np.isfinite(err)):
            raise RuntimeError("figure is not finite")
        if args.plot:
            plot(args.plot, f, s21, loss)
    except Exception as e:  # noqa: BLE001 - any failure is a failed bench
        print(f"channel bench failed: {e}", file=sys.stderr)
        return 1
    print(f"loss_db = {loss:.4f}")
    print(f"pulse_err_pct = {err:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
