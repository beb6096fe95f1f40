#!/usr/bin/env python3
"""Ideal difference equations of the ZAP-HUSH loop, in units of the reference (0.4 V differential)."""

import argparse
import math
import sys

A1 = 0.5
C2 = 0.25
B2 = 0.125
REFERENCE_V = 0.4


def run(x, cycles, a1=A1, c2=C2, b2=B2):
    """Return decisions (+1/-1) and the integrator states after each cycle.

    The loop starts from the cleared state that reset leaves: y1 = y2 = 0 and the
    held decision forced to -1. In each cycle int2 takes y1 and the held decision
    (phi1), the comparator decides on y2, and int1 takes x - d (phi2).
    """
    if not math.isfinite(x) or abs(x) > 1:
        raise ValueError(f"input {x!r} is outside the full scale of +-1")
    if cycles < 1:
        raise ValueError("at least one cycle is needed")
    y1 = 0.0
    y2 = 0.0
    held = -1
    decisions, y1_trace, y2_trace = [], [], []
    for _ in range(cycles):
        y2 += c2 * y1 - b2 * held
        held = 1 if y2 > 0 else -1
        y1 += a1 * (x - held)
        decisions.append(held)
        y1_trace.append(y1)
        y2_trace.append(y2)
    return decisions, y1_trace, y2_trace


def mean(decisions):
    if not decisions:
        raise ValueError("no decisions")
    return sum(decisions) / len(decisions)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--input-v", type=float, default=0.2, help="differential DC input in volts")
    parser.add_argument("--cycles", type=int, default=256)
    args = parser.parse_args(argv)

    decisions, y1, y2 = run(args.input_v / REFERENCE_V, args.cycles)
    half = REFERENCE_V / 2
    print(f"bitstream_mean = {mean(decisions):.5f}")
    print(f"y1_swing_v = {max(abs(v) for v in y1) * half:.4f}")
    print(f"y2_swing_v = {max(abs(v) for v in y2) * half:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
