#!/usr/bin/env python3
"""Settling, coarse residual and phase margin of the ramp buffer bench.

Reads the files that benches/buffer.sp writes with wrdata into the run folder
and prints settle_ns, settle_005_ns, coarse_residual_lsb, phase_margin and
phase_margin_19p as "name = number" lines. Each step record carries a marker
that falls from 1 to 0 (and rises again) with the select edges, and times are
counted from those edges. The deck prints in its log (run.log) which step
record it made: fine (the fine step down and back up), coarse (the coarse step)
or none (the loop alone).
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import MeasurementError, load_table  # noqa: E402

LSB = 1.0e-3
# every step in the deck is followed by at least this long a quiet stretch
WINDOW = 150e-9
# the final value is the mean over the last part of the window
FINAL_SPAN = 10e-9
# the column's hold opens on the next clock edge, one period after the select edge
HOLD_INSTANT = 20e-9
# select edge marker crossing
MARK = 0.5


def load_columns(path, columns):
    """Numeric table of a wrdata file, with exactly `columns` columns."""
    return load_table(path, lambda count: count == columns, columns)


def settle_time(t, v, final, band):
    """Time from t[0] after which v stays within band of final.

    The last crossing out of the band is interpolated linearly. Raises when
    the last sample is still outside the band.
    """
    t = np.asarray(t, dtype=float)
    error = np.abs(np.asarray(v, dtype=float) - final) - band
    if t.size < 2 or t.size != error.size:
        raise MeasurementError("settle_time needs matching time and value arrays")
    if error[-1] > 0:
        raise MeasurementError("the waveform has not settled within the band")
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    fraction = error[i] / (error[i] - error[i + 1])
    return t[i] + fraction * (t[i + 1] - t[i]) - t[0]


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first fall of |loop_gain| through 1.

    The crossing is interpolated in log frequency and the phase is unwrapped
    from the lowest frequency, where the loop gain of a stable buffer is
    positive.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls to 1")
    i = below[0] - 1
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    x0, x1 = np.log10(freq[i]), np.log10(freq[i + 1])
    y0, y1 = np.log10(magnitude[i]), np.log10(magnitude[i + 1])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    crossing_phase = np.interp(x, [x0, x1], [phase[i], phase[i + 1]])
    return 180.0 + crossing_phase


def edge_times(t, drive, level, direction):
    """Times where drive crosses level going down (-1) or up (+1)."""
    above = drive > level
    if direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    return [
        t[i] + (level - drive[i]) * (t[i + 1] - t[i]) / (drive[i + 1] - drive[i])
        for i in index
    ]


def step_window(t, v, start):
    """Samples from start over WINDOW, and the final value at its end."""
    if start + WINDOW > t[-1]:
        raise MeasurementError("the record ends before the step has had its window")
    inside = (t >= start) & (t <= start + WINDOW)
    tail = (t >= start + WINDOW - FINAL_SPAN) & (t <= start + WINDOW)
    if np.count_nonzero(tail) < 2:
        raise MeasurementError("too few samples at the end of a step window")
    return t[inside], v[inside], float(np.mean(v[tail]))


def fine_settling(data, band):
    """Worse settle time of the fine step down and back up, from their select edges, in seconds."""
    t, marker, v = data[:, 0], data[:, 1], data[:, 2]
    downs = edge_times(t, marker, MARK, -1)
    ups = edge_times(t, marker, MARK, +1)
    if len(downs) != 1 or len(ups) != 1 or ups[0] <= downs[0]:
        raise MeasurementError("fine marker: expected one select edge down, then one up")
    times = []
    for start in (downs[0], ups[0]):
        tw, vw, final = step_window(t, v, start)
        times.append(tw[0] - start + settle_time(tw, vw, final, band))
    return max(times)


def coarse_residual(data):
    """|VR - RAMPF - final| at the hold instant after the coarse select edge, in LSB."""
    t, marker, diff = data[:, 0], data[:, 1], data[:, 2]
    downs = edge_times(t, marker, MARK, -1)
    if len(downs) != 1:
        raise MeasurementError("coarse marker: expected one select edge")
    start = downs[0]
    _, _, final = step_window(t, diff, start)
    held = np.interp(start + HOLD_INSTANT, t, diff)
    return abs(held - final) / LSB


RECORDS = ("none", "coarse", "fine")


def step_record(log):
    """The deck's step record from its log: none, coarse or fine."""
    path = Path(log)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    found = re.findall(r"(?m)^step record: (\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1 or found[0] not in RECORDS:
        raise MeasurementError(f"{path}: no single 'step record: none, coarse or fine' line")
    return found[0]


def main(folder="."):
    folder = Path(folder)
    try:
        record = step_record(folder / "run.log")
        loop10 = load_columns(folder / "buffer_loop10.txt", 3)
        loop19 = load_columns(folder / "buffer_loop19.txt", 3)
        figures = {
            "phase_margin": phase_margin(loop10[:, 0], loop10[:, 1] + 1j * loop10[:, 2]),
            "phase_margin_19p": phase_margin(loop19[:, 0], loop19[:, 1] + 1j * loop19[:, 2]),
        }
        if record == "coarse":
            coarse = load_columns(folder / "buffer_coarse.txt", 3)
            figures["coarse_residual_lsb"] = coarse_residual(coarse)
        if record == "fine":
            fine = load_columns(folder / "buffer_fine.txt", 3)
            figures["settle_ns"] = fine_settling(fine, 0.25 * LSB) * 1e9
            figures["settle_005_ns"] = fine_settling(fine, 0.05 * LSB) * 1e9
    except MeasurementError as error:
        print(f"buffer.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")))
