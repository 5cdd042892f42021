#!/usr/bin/env python3
"""Comparator threshold on the real fine staircase against the same chain with settled taps.

Reads fine_staircase.txt, which benches/fine_staircase.sp writes with wrdata into the run
folder: time, clk, the tap and phase markers, the fine reference at the DAC, then VS, VR and
OUT of each column. Prints resolution_lsb (the staircase's threshold less the settled one,
signed), the two thresholds and the bounds of resolution_lsb, as "name = number" lines.

The overdrive of a column is VS - VR with the taps settled. On the settled pass the fine tap
stays put while the references ramp slowly, and the overdrive is read 2.5 ns after each
falling edge of the clock, before that cycle's strobe; straight lines through the readings
of the cycles in which a column has not tripped, with one slope for all columns, give each
column's settled overdrive at any reference level, on the ramp itself and at the read step of
each staircase (a column tripped all along is taken from its tripped readings, less the step
that tripping makes in the others). The lines also smooth the readings, which at the slow
corners fall in the tail of the latch's precharge kick. A decision is the comparator's output 1 ns
before the rising edge that follows its strobe. Only decisions reached from an untripped
previous cycle count: on the staircase the read step after one tap above it, and on the
settled pass each cycle up to a column's first trip. Each threshold lies between the largest
overdrive that did not trip and the smallest that did; the figures take the middle.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import MeasurementError, load_table  # noqa: E402

LSB = 1.0e-3
TAP_UNIT = 0.01          # volts of the tap marker per tap
READ_AFTER_FALL = 2.5e-9
DECIDE_BEFORE_EDGE = 1.0e-9
MARKER_DELAY = 5.0e-9    # the markers are read this long after a rising edge
HEAD = 5                 # time, clk, tap and phase markers, fine reference
PER_COLUMN = 3           # vs, vr, out
STAIRCASE, SETTLED = 1, 2
SETTLING_CYCLES = 2      # of the settled pass, before its ramp starts


def load_record(path):
    """Numeric wrdata table with the marker columns and at least two columns of the bank."""
    def whole(count):
        return count - HEAD >= 2 * PER_COLUMN and (count - HEAD) % PER_COLUMN == 0
    return load_table(path, whole, f"{HEAD} and whole columns of the bank, {PER_COLUMN} each")


def rising_crossings(t, v, level):
    """Times where v rises through level, interpolated linearly."""
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def cycles(t, clk, tap_marker, phase_marker):
    """(start edge, next edge, tap, phase) of every whole clock cycle, and the supply."""
    supply = float(np.max(clk))
    edges = rising_crossings(t, clk, supply / 2)
    if edges.size < 2:
        raise MeasurementError("fewer than two rising clock edges")
    result = []
    for start, end in zip(edges[:-1], edges[1:]):
        tap = np.interp(start + MARKER_DELAY, t, tap_marker) / TAP_UNIT
        phase = np.interp(start + MARKER_DELAY, t, phase_marker)
        result.append((start, end, int(round(tap)), int(round(phase))))
    return result, supply


def column_cycles(t, reference, column, cycle_list, supply):
    """Per cycle of one column: (tap, phase, decided, overdrive read, reference read)."""
    vs, vr, out = column
    result = []
    for start, end, tap, phase in cycle_list:
        read = start + (end - start) / 2 + READ_AFTER_FALL
        decided = bool(np.interp(end - DECIDE_BEFORE_EDGE, t, out) > 0.9 * supply)
        overdrive = np.interp(read, t, vs) - np.interp(read, t, vr)
        result.append((tap, phase, decided, overdrive, np.interp(read, t, reference)))
    return result


def settled_pass(per_cycle):
    """Cycles of the settled ramp, and the read tap, after the settling cycles on that tap."""
    index = [i for i, c in enumerate(per_cycle) if c[1] == SETTLED]
    if not index:
        raise MeasurementError("the record has no settled pass")
    tap = per_cycle[index[-1]][0]
    held = [i for i in index if per_cycle[i][0] == tap]
    if len(held) < SETTLING_CYCLES + 3:
        raise MeasurementError("the settled pass is too short")
    return held[SETTLING_CYCLES:], tap


def approach(cycles_in_order):
    """(overdrive, decided) of one column's cycles, from its first untripped one to its first trip."""
    points = []
    started = False
    for decided, overdrive in cycles_in_order:
        if not started:
            if decided:
                continue
            started = True
        points.append((overdrive, decided))
        if decided:
            break
    return points


def ramp_readings(per_cycle, ramp):
    """(reference, overdrive) of the settled ramp's cycles before a column's first trip, and after."""
    before, after = [], []
    for i in ramp:
        tap, phase, decided, overdrive, reference = per_cycle[i]
        (after if decided or after else before).append((reference, overdrive))
    return before, after


def settled_lines(readings):
    """Per column (slope, offset) of the settled overdrive against the reference, or None.

    VR follows the reference with the same gain in every column, so one slope is fitted to the
    columns with two or more untripped readings, and each column with an untripped reading
    gets its own offset. A tripped comparator holds VS - VR a little away from its untripped
    value; that step, taken from the columns that trip on the ramp, gives the offset of a
    column that is tripped all along.
    """
    numerator = denominator = 0.0
    for before, _ in readings:
        if len(before) >= 2:
            reference, overdrive = np.array(before).T
            numerator += np.sum((reference - reference.mean()) * (overdrive - overdrive.mean()))
            denominator += np.sum((reference - reference.mean()) ** 2)
    if denominator <= 0:
        raise MeasurementError("no column has two untripped readings on the settled ramp")
    slope = numerator / denominator
    offsets, steps = [], []
    for before, after in readings:
        offset = None
        if before:
            reference, overdrive = np.array(before).T
            offset = float(np.mean(overdrive - slope * reference))
            if after:
                reference, overdrive = np.array(after).T
                steps.append(float(np.mean(overdrive - slope * reference)) - offset)
        offsets.append(offset)
    lines = []
    for (before, after), offset in zip(readings, offsets):
        if offset is None and after and steps:
            reference, overdrive = np.array(after).T
            offset = float(np.mean(overdrive - slope * reference)) - float(np.mean(steps))
        lines.append(None if offset is None else (slope, offset))
    return lines


def staircase_points(per_cycle, tap, line):
    """(overdrive, decided) at the read step of each staircase reached untripped from one tap above."""
    points = []
    for i in range(1, len(per_cycle)):
        current, previous = per_cycle[i], per_cycle[i - 1]
        if current[1] != STAIRCASE or current[0] != tap:
            continue
        if previous[0] != tap + 1:
            raise MeasurementError(f"the staircase reaches tap {tap} from tap {previous[0]}")
        if previous[2]:
            continue
        points.append((float(np.polyval(line, current[4])), current[2]))
    return points


def bracket(points):
    """(low, high): the largest overdrive that did not trip and the smallest that did."""
    missed = [p[0] for p in points if not p[1]]
    tripped = [p[0] for p in points if p[1]]
    if not missed or not tripped:
        raise MeasurementError("no column straddles the threshold")
    low, high = max(missed), min(tripped)
    if low >= high:
        raise MeasurementError(
            f"decisions are not ordered by overdrive: a miss at {low / LSB:.3f} LSB, a trip at {high / LSB:.3f} LSB"
        )
    return low, high


def measure(data):
    t = data[:, 0]
    cycle_list, supply = cycles(t, data[:, 1], data[:, 2], data[:, 3])
    reference = data[:, 4]
    count = (data.shape[1] - HEAD) // PER_COLUMN
    staircase, settled, readings, columns = [], [], [], []
    for index in range(count):
        first = HEAD + index * PER_COLUMN
        column = [data[:, first + k] for k in range(PER_COLUMN)]
        per_cycle = column_cycles(t, reference, column, cycle_list, supply)
        ramp, tap = settled_pass(per_cycle)
        readings.append(ramp_readings(per_cycle, ramp))
        columns.append((per_cycle, ramp))
    for (per_cycle, ramp), line in zip(columns, settled_lines(readings)):
        if line is not None:
            settled += approach([(per_cycle[i][2], float(np.polyval(line, per_cycle[i][4]))) for i in ramp])
            staircase += staircase_points(per_cycle, tap, line)
    if not staircase:
        raise MeasurementError("no staircase decision has a settled overdrive")
    real_low, real_high = bracket(staircase)
    still_low, still_high = bracket(settled)
    real = (real_low + real_high) / 2
    still = (still_low + still_high) / 2
    return {
        "resolution_lsb": (real - still) / LSB,
        "staircase_threshold_lsb": real / LSB,
        "settled_threshold_lsb": still / LSB,
        "resolution_low_lsb": (real_low - still_high) / LSB,
        "resolution_high_lsb": (real_high - still_low) / LSB,
    }


def main(folder="."):
    try:
        figures = measure(load_record(Path(folder) / "fine_staircase.txt"))
    except MeasurementError as error:
        print(f"fine_staircase.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")))
