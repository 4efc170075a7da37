#!/usr/bin/env python3
"""Seeded PRBS7 / PRBS31 bit source for the benches, written as an ngspice PWL source.

    python3 bench/prbs.py --poly 7 --rate 1.25e9 --bits 300 --delay 2e-9 --edge 80p \
        --seed 0x7f --out build/sim/prbs7.pwl [--name Vdata --nodes "d 0"] [--table]

PRBS7 = x^7 + x^6 + 1, PRBS31 = x^31 + x^28 + 1 (Fibonacci LFSR), seed = initial state.
Before --delay the source idles at mid level, so an AC-coupled link starts balanced.
Bit i occupies [delay + i/rate, delay + (i+1)/rate), edges 0-100 % centred on the boundary.
"""
import argparse
import sys

TAPS = {7: (7, 6), 31: (31, 28)}


def prbs_bits(poly=7, nbits=127, seed=0x7F):
    """First nbits of the PRBS (poly 7 or 31) from the initial state seed (nonzero)."""
    if poly not in TAPS:
        raise ValueError("poly must be 7 or 31")
    n, t = TAPS[poly]
    mask = (1 << n) - 1
    state = seed & mask
    if state == 0:
        raise ValueError("seed must be nonzero in the low %d bits" % n)
    out = []
    for _ in range(nbits):
        b = ((state >> (n - 1)) ^ (state >> (t - 1))) & 1
        state = ((state << 1) | b) & mask
        out.append(b)
    return out


def si(text):
    """Number with an optional SPICE suffix (80p, 1.25g, 2n)."""
    s = text.strip().lower()
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}
    for suf in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if s.endswith(suf):
            return float(s[: -len(suf)]) * mult[suf]
    return float(s)


def pwl_points(bits, rate, delay, edge, lo=0.0, hi=1.0):
    """(t, v) corner points: idle at the mid level until the first ramp, then the bits."""
    ui = 1.0 / rate
    if not 0 < edge < ui:
        raise ValueError("edge must be between 0 and one UI")
    mid = 0.5 * (lo + hi)
    lvl = [hi if b else lo for b in bits]
    pts = [(0.0, mid)]
    prev = mid
    for i, v in enumerate(lvl):
        if v != prev:
            tb = delay + i * ui
            pts.append((tb - edge / 2, prev))
            pts.append((tb + edge / 2, v))
            prev = v
    pts.append((delay + len(bits) * ui, prev))
    if pts[1][0] <= 0:
        raise ValueError("delay must exceed half an edge")
    return pts


def main():
    ap = argparse.ArgumentParser(description="seeded PRBS7/PRBS31 PWL source for ngspice")
    ap.add_argument("--poly", type=int, choices=(7, 31), default=7)
    ap.add_argument("--rate", type=si, default=1.25e9, help="bit rate, b/s")
    ap.add_argument("--bits", type=int, default=300)
    ap.add_argument("--delay", type=si, default=2e-9, help="start of the first bit, s")
    ap.add_argument("--edge", type=si, default=80e-12, help="0-100 %% edge, s")
    ap.add_argument("--seed", type=lambda s: int(s, 0), default=0x7F)
    ap.add_argument("--lo", type=float, default=0.0)
    ap.add_argument("--hi", type=float, default=1.0)
    ap.add_argument("--name", default="Vdata")
    ap.add_argument("--nodes", default="d 0")
    ap.add_argument("--table", action="store_true", help="plain 't v' lines")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    bits = prbs_bits(a.poly, a.bits, a.seed)
    pts = pwl_points(bits, a.rate, a.delay, a.edge, a.lo, a.hi)
    with open(a.out, "w") as fh:
        if a.table:
            fh.writelines(f"{t:.6e} {v:.6g}\n" for t, v in pts)
        else:
            fh.write(f"* PRBS{a.poly} seed {a.seed:#x}, {a.bits} bits at {a.rate:.6g} b/s, "
                     f"delay {a.delay:.6g} s, edge {a.edge:.6g} s (bench/prbs.py)\n")
            fh.write(f"{a.name} {a.nodes} PWL(\n")
            fh.writelines(f"+ {t:.6e} {v:.6g}\n" for t, v in pts)
            fh.write("+ )\n")
    print(f"PRBS{a.poly}: {a.bits} bits, {sum(bits)} ones -> {a.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
