#!/usr/bin/env python3
"""Settling of the ramp buffer's 1 LSB step, from the table that benches/ramp_buf_step.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

LSB = 1.0e-3
BAND = 0.25 * LSB
# each step is followed by this long a quiet stretch, whose last part gives the final value
WINDOW = 150e-9
FINAL_SPAN = 10e-9


def crossings(t, drive, level):
    """Times where drive crosses level, in either direction."""
    above = drive > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    return [t[i] + (level - drive[i]) * (t[i + 1] - t[i]) / (drive[i + 1] - drive[i]) for i in index]


def settle_time(t, v, start):
    """Time from start after which v stays within BAND of its final value."""
    inside = (t >= start) & (t <= start + WINDOW)
    tail = (t >= start + WINDOW - FINAL_SPAN) & (t <= start + WINDOW)
    if start + WINDOW > t[-1] or np.count_nonzero(tail) < 2:
        raise ValueError("the record ends before the step has had its window")
    tw, error = t[inside], np.abs(v[inside] - np.mean(v[tail])) - BAND
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return tw[0] - start
    i = outside[-1]
    if i + 1 >= tw.size:
        raise ValueError("the output has not settled within the band")
    return tw[i] + error[i] / (error[i] - error[i + 1]) * (tw[i + 1] - tw[i]) - start


def main(folder):
    data = np.loadtxt(Path(folder) / "ramp_buf_step.txt", ndmin=2)
    t, drive, out = data[:, 0], data[:, 1], data[:, 2]
    edges = crossings(t, drive, -0.5 * LSB)
    if len(edges) != 2:
        print(f"ramp_buf_step.py: expected a step down and one up, found {len(edges)} edges", file=sys.stderr)
        return 1
    try:
        down, up = (settle_time(t, out, edge) for edge in edges)
    except ValueError as error:
        print(f"ramp_buf_step.py: {error}", file=sys.stderr)
        return 1
    print(f"settle_down_ns = {down * 1e9:.4g}")
    print(f"settle_up_ns = {up * 1e9:.4g}")
    print(f"settle_ns = {max(down, up) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")))
