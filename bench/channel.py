#!/usr/bin/env python3
"""Writes bench/channel.sp, the flex and package trace as a coupled RLGC ladder.

    python3 bench/channel.py [--out bench/channel.sp]

    R(f) = Rdc + Rs*sqrt(f)          series R||L branches
    G(f) = 2*pi*f*tand*C             shunt R-C branches
    odd mode  Z = sqrt((L-M)/(Cg+2Cm)) = 50 ohm,  even mode Z = sqrt((L+M)/Cg) = 65 ohm

Rs is scaled so that the odd-mode ABCD cascade gives LOSS_DB at F_REF between 100 ohm ports.
The ladder keeps only the delay that holds the skin resistance below wL, because more would
pull its impedance off 50 ohm. The rest of the delay is a lossless T line behind it.
"""
import argparse
import sys

import numpy as np

Z_ODD = 50.0          # ohm, each line in the odd mode: 100 ohm differential
Z_EVEN = 65.0         # ohm, even mode of an edge-coupled flex pair
TD_LADDER = 400e-12   # s, flight delay kept in the lossy ladder (its R per unit delay stays below wL)
NSEC = 20             # ladder sections: 20 ps each, cut-off 1/(pi*20 ps) = 16 GHz
TD_TLINE = 0.3e-9     # s, flight delay moved into the lossless T line
LOSS_DB = 4.0         # dB, differential insertion loss at F_REF
F_REF = 625e6         # Hz, Nyquist of 1.25 Gb/s
RDC = 2.0             # ohm a line, DC resistance (thin flex copper plus package trace)
DIEL_DB = 0.3         # dB at F_REF from the dielectric (polyimide flex, small at 625 MHz)
FIT_BAND = (20e6, 10e9)
SKIN_CORNERS = 10.0 ** np.arange(7.0, 10.6, 0.5)      # 10 MHz .. 31.6 GHz
DIEL_CORNERS = 10.0 ** np.arange(7.0, 11.1, 1.0)      # 10 MHz .. 100 GHz, one a decade


def lowpass_basis(f, corners):
    """(f/fk)^2/(1+(f/fk)^2), the real part of a branch over its high-frequency value."""
    x = (f[:, None] / corners[None, :]) ** 2
    return x / (1.0 + x)


def fit_positive(f, target, corners):
    """Relative least-squares fit with branch values >= 0."""
    keep = np.ones(len(corners), bool)
    while keep.any():
        a = lowpass_basis(f, corners[keep]) / target[:, None]
        v, *_ = np.linalg.lstsq(a, np.ones_like(target), rcond=None)
        if (v > 0).all():
            out = np.zeros(len(corners))
            out[keep] = v
            return out
        idx = np.flatnonzero(keep)
        keep[idx[np.argmin(v)]] = False
    raise ValueError("no branch fits the target with a positive value")


def skin_z(f, rk, fk):
    """Series impedance of the R||L branches (per line, whole ladder)."""
    w = 2 * np.pi * f[:, None]
    lk = rk / (2 * np.pi * fk)
    z = (rk * 1j * w * lk) / (np.where(rk > 0, rk, 1.0) + 1j * w * lk)
    return z.sum(axis=1)


def diel_y(f, gk, fk):
    """Shunt admittance of the R-C series branches (odd mode, whole ladder)."""
    w = 2 * np.pi * f[:, None]
    ck = gk / (2 * np.pi * fk)
    y = (1j * w * ck) / (1.0 + 1j * w * ck / np.where(gk > 0, gk, 1.0))
    return np.where(gk > 0, y, 0).sum(axis=1)


class Channel:
    def __init__(self, rs_scale, tand_scale):
        if not (rs_scale >= 0 and tand_scale >= 0):
            raise ValueError("skin and dielectric scales must not be negative")
        fr = np.array([F_REF])
        self.c_odd = TD_LADDER / Z_ODD                      # odd-mode C of the ladder
        f = np.geomspace(*FIT_BAND, 200)
        # Skin: branch sum fits Rs*sqrt(f), Rs = 1 ohm/sqrt(GHz) before scaling.
        self.sk_r = fit_positive(f, np.sqrt(f / 1e9), SKIN_CORNERS) * rs_scale
        # Dielectric: fits 2 pi f tand C (odd mode), tand = 1 before scaling.
        self.di_g = fit_positive(f, 2 * np.pi * f * self.c_odd, DIEL_CORNERS) * tand_scale
        ybr = diel_y(fr, self.di_g, DIEL_CORNERS)[0]
        self.c_inf = self.c_odd - ybr.imag / (2 * np.pi * F_REF)
        zsk = skin_z(fr, self.sk_r, SKIN_CORNERS)[0]
        self.l_odd = Z_ODD * TD_LADDER - zsk.imag / (2 * np.pi * F_REF)
        if self.c_inf <= 0 or self.l_odd <= 0:
            raise ValueError("dielectric or skin branches exceed the line's C or L")

    def half_abcd(self, f):
        """Odd-mode half circuit of the whole channel (ladder + T line), ABCD per freq."""
        n = NSEC
        w = 2 * np.pi * f
        zs = (RDC + skin_z(f, self.sk_r, SKIN_CORNERS) + 1j * w * self.l_odd) / n
        ysh = (1j * w * self.c_inf + diel_y(f, self.di_g, DIEL_CORNERS)) / n
        m = np.tile(np.eye(2, dtype=complex), (len(f), 1, 1))

        def shunt(y):
            s = np.tile(np.eye(2, dtype=complex), (len(f), 1, 1))
            s[:, 1, 0] = y
            return s

        def series(z):
            s = np.tile(np.eye(2, dtype=complex), (len(f), 1, 1))
            s[:, 0, 1] = z
            return s

        m = m @ shunt(ysh / 2)
        for i in range(n):
            m = m @ series(zs) @ shunt(ysh if i < n - 1 else ysh / 2)
        bl = w * TD_TLINE
        t = np.empty((len(f), 2, 2), dtype=complex)
        t[:, 0, 0] = np.cos(bl)
        t[:, 0, 1] = 1j * Z_ODD * np.sin(bl)
        t[:, 1, 0] = 1j * np.sin(bl) / Z_ODD
        t[:, 1, 1] = np.cos(bl)
        return m @ t

    def s21(self, f):
        m = self.half_abcd(f)
        a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
        z0 = Z_ODD
        return 2.0 / (a + b / z0 + c * z0 + d)

    def s11(self, f):
        m = self.half_abcd(f)
        a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
        z0 = Z_ODD
        return (a + b / z0 - c * z0 - d) / (a + b / z0 + c * z0 + d)


def loss_db(ch, f):
    return -20 * np.log10(np.abs(ch.s21(np.atleast_1d(f))))


def solve():
    fr = np.array([F_REF])
    # Dielectric share first (skin and DC off), then skin by bisection on its scale.
    def bisect(below, hi):
        lo = 0.0
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            try:
                ok = below(mid)
            except ValueError:          # branches larger than the line itself
                ok = False
            lo, hi = (mid, hi) if ok else (lo, mid)
        return 0.5 * (lo + hi)

    base = loss_db(Channel(0.0, 0.0), fr)[0]
    tand = bisect(lambda t: loss_db(Channel(0.0, t), fr)[0] - base < DIEL_DB, 2.0)
    rs = bisect(lambda r: loss_db(Channel(r, tand), fr)[0] < LOSS_DB, 500.0)
    return Channel(rs, tand), tand, rs


def fmt(x):
    return f"{x:.6g}"


def write_netlist(ch, tand, rs, path):
    n = NSEC
    k_ratio = Z_EVEN / Z_ODD
    l_self = ch.l_odd * (k_ratio + 1) / 2 / n        # L of a line, a section
    k_mut = (k_ratio - 1) / (k_ratio + 1)           # M / L
    c_g = ch.c_inf / k_ratio / n                    # line to ground, a section
    c_m = (ch.c_inf - ch.c_inf / k_ratio) / 2 / n   # line to line, a section
    g_share = {"g": 1 / k_ratio, "m": (1 - 1 / k_ratio) / 2}
    lines = []
    p = lines.append
    p("* channel: flex + package trace, coupled 100 ohm differential RLGC ladder.")
    p("* Generated by bench/channel.py; do not edit. Rerun from the repo root:")
    p("*   python3 bench/channel.py            (writes bench/channel.sp)")
    p(f"* Loss {LOSS_DB} dB at {F_REF/1e6:.0f} MHz between 100 ohm differential ports "
      f"(fit, odd-mode ABCD); check: python3 bench/channel_bench.py")
    p(f"* Odd/even mode {Z_ODD:.0f}/{Z_EVEN:.0f} ohm a line; ladder {NSEC} sections, "
      f"{TD_LADDER*1e12:.0f} ps; lossless T lines {TD_TLINE*1e12:.0f} ps behind it.")
    p(f"* Per line: Rdc {RDC} ohm, skin {rs:.4g} ohm at 1 GHz (R ~ sqrt f, "
      f"{len(SKIN_CORNERS)} R||L branches), dielectric {DIEL_DB} dB at 625 MHz "
      f"(G ~ f, {len(DIEL_CORNERS)} R-C branches, effective tand {tand:.3g} over the ladder's delay).")
    p("* Ports: inp inn (far end, driver side), outp outn (near end, receiver pads).")
    p(".subckt channel inp inn outp outn")

    def shunt(tag, a, b, scale):
        # one capacitance of the section with its dielectric branches (same loss tangent)
        share = g_share["g" if b == "0" else "m"]
        c = (c_g if b == "0" else c_m) * scale
        p(f"C{tag} {a} {b} {fmt(c)}")
        for j, (g, fk) in enumerate(zip(ch.di_g, DIEL_CORNERS)):
            if g <= 0:
                continue
            gj = g * share / n * scale
            p(f"RD{tag}_{j} {a} d{tag}_{j} {fmt(1 / gj)}")
            p(f"CD{tag}_{j} d{tag}_{j} {b} {fmt(gj / (2 * np.pi * fk))}")

    def node(side, i):
        if i == 0:
            return "in" + side
        return f"{side}{i}"

    for i in range(n + 1):
        scale = 0.5 if i in (0, n) else 1.0
        a, b = node("p", i), node("n", i)
        p(f"* node {i}: shunt C and dielectric branches ({'half' if scale < 1 else 'full'} section)")
        shunt(f"gp{i}", a, "0", scale)
        shunt(f"gn{i}", b, "0", scale)
        shunt(f"m{i}", a, b, scale)
        if i == n:
            break
        p(f"* section {i + 1}: DC and skin resistance, coupled inductance")
        for side in "pn":
            prev = node(side, i)
            p(f"R{side}{i}_dc {prev} {side}{i}_s0 {fmt(RDC / n)}")
            k = 0
            for j, (r, fk) in enumerate(zip(ch.sk_r, SKIN_CORNERS)):
                if r <= 0:
                    continue
                rr = r / n
                p(f"R{side}{i}_k{j} {side}{i}_s{k} {side}{i}_s{k + 1} {fmt(rr)}")
                p(f"L{side}{i}_k{j} {side}{i}_s{k} {side}{i}_s{k + 1} {fmt(rr / (2 * np.pi * fk))}")
                k += 1
            p(f"L{side}{i} {side}{i}_s{k} {node(side, i + 1)} {fmt(l_self)}")
        p(f"K{i} Lp{i} Ln{i} {fmt(k_mut)}")
    p(f"* lossless flight delay, one 50 ohm line a side (rel=10)")
    p(f"Tp p{n} 0 outp 0 Z0={Z_ODD:.0f} TD={fmt(TD_TLINE)} rel=10")
    p(f"Tn n{n} 0 outn 0 Z0={Z_ODD:.0f} TD={fmt(TD_TLINE)} rel=10")
    p(".ends channel")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="bench/channel.sp")
    args = ap.parse_args()
    ch, tand, rs = solve()
    f = np.array([1e6, 100e6, 312.5e6, 625e6, 1.25e9, 2.5e9, 3e9])
    fgrid = np.geomspace(*FIT_BAND, 400)
    sk = skin_z(fgrid, ch.sk_r, SKIN_CORNERS).real
    di = diel_y(fgrid, ch.di_g, DIEL_CORNERS).real
    e_sk = np.max(np.abs(sk / (rs * np.sqrt(fgrid / 1e9)) - 1)) * 100
    e_di = np.max(np.abs(di / (2 * np.pi * fgrid * ch.c_odd * tand) - 1)) * 100
    print(f"skin {rs:.4g} ohm/sqrt(GHz) a line, fit error {e_sk:.2f} %; "
          f"effective tand {tand:.4g}, fit error {e_di:.2f} %", file=sys.stderr)
    for fi, l, s in zip(f, loss_db(ch, f), np.abs(ch.s11(f))):
        print(f"  {fi/1e6:8.1f} MHz  loss {l:6.3f} dB  |S11| {20*np.log10(s):6.1f} dB",
              file=sys.stderr)
    write_netlist(ch, tand, rs, args.out)
    print(f"wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
