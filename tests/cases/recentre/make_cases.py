#!/usr/bin/env python3
"""Writes the known-answer waveforms of tests/bench/test_recentre.py beside itself."""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
T0 = 1.6e-9          # 625 MHz before the move
EDGE = 40e-12
SETTLE = 8e-9
WORD = 12.8e-9
MOVE = SETTLE + 8 * WORD
# the move: word 2 at -250 ppm, one period of word 4 at +400 ppm, 6 words in all
SLOW_WORD = 2
FAST_PERIOD = 4 * 8 + 3
WORDS = 6


def rising_edges():
    t, out = 0.5e-9, []
    # 500 MHz while the ring settles, then 625 MHz from 4.8 ns, a rising edge at the move
    while t < 4.8e-9:
        out.append(t)
        t += 2e-9
    t = 4.8e-9
    for k in range(round((MOVE - t) / T0)):
        out.append(t)
        t += T0
    t = MOVE
    k = 0
    while t < MOVE + WORDS * WORD + 2 * T0:
        out.append(t)
        period = T0
        if k // 8 == SLOW_WORD:
            period = T0 * (1 + 250e-6)
        if k == FAST_PERIOD:
            period = T0 / (1 + 400e-6)
        t += period
        k += 1
    return out


def waveform(edges):
    """A clock with linear 40 ps edges, its rising 50 % points at `edges`: only its corners."""
    points = [(0.0, 0.0)]
    for a, b in zip(edges, edges[1:]):
        fall = a + (b - a) / 2
        points += [(a - EDGE / 2, 0.0), (a + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return points


def main():
    points = waveform(rising_edges())
    text = "".join(f" {t:.15e} {v:.6e}\n" for t, v in points)
    with open(os.path.join(HERE, "known_move.txt"), "w") as f:
        f.write(text)
    lines = text.splitlines(True)
    lines[len(lines) // 2] = " 1.200000000000000e-07 ck0\n"
    with open(os.path.join(HERE, "garbled_move.txt"), "w") as f:
        f.write("".join(lines))


if __name__ == "__main__":
    main()
