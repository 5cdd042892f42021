from pathlib import Path

import numpy as np
import pytest

import fine_staircase

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
LSB = 1e-3
SUPPLY = 1.8

# (edge, tap, phase) as the deck runs them, edge n at 10 ns + 20 ns n: one staircase from tap
# 35 to 29, four from 35 to the read step 32, then the settled pass on 32 with a slow ramp
SCHEDULE = [(0, 16, 0), (3, 63, 0)] + [(7 + n, 35 - n, 1) for n in range(7)]
REPEATS = (14, 19, 24, 29)
for start in REPEATS:
    SCHEDULE += [(start, 63, 1)] + [(start + 1 + n, 35 - n, 1) for n in range(4)]
SCHEDULE += [(34, 32, 2)]
# the settled pass entered through a cycle on tap 63, as the deck does
RESET_SCHEDULE = SCHEDULE[:-1] + [(34, 63, 2), (35, 32, 2)]
RAMP = (36, 49)
END_EDGE = 49
ALPHA = 0.94


def reference_offset(t, edges):
    """Fine reference offset: staircases 0.04 LSB of overdrive apart, then a ramp down."""
    offset = np.zeros_like(t)
    for r, start in enumerate(REPEATS):
        offset[t >= edges[start]] = -r * 0.04 * LSB / ALPHA
    offset[t >= edges[34]] = 0.40 * LSB / ALPHA
    ramp = (t >= edges[RAMP[0]]) & (t < edges[RAMP[1]])
    fraction = (t[ramp] - edges[RAMP[0]]) / (edges[RAMP[1]] - edges[RAMP[0]])
    offset[ramp] = (0.40 - 0.52 * fraction) * LSB / ALPHA
    offset[t >= edges[RAMP[1]]] = -0.12 * LSB / ALPHA
    return offset


def record(static_threshold, staircase_threshold, spacing=0.16 * LSB, columns=10, centre=-0.15 * LSB,
           schedule=SCHEDULE):
    """A bank whose comparators trip at one threshold on the staircase and another when settled.

    VR settles 0.98 LSB a tap and follows the reference with ALPHA; on the staircase it lags
    0.1 LSB at the read, and a tripped comparator kicks it 0.03 LSB lower.
    """
    t = np.arange(0, 10 + 20 * END_EDGE + 5, 0.05) * NS
    edges = (10 + 20 * np.arange(END_EDGE + 1)) * NS
    clk = np.where(((t - 10 * NS) % (20 * NS) < 10 * NS) & (t >= 10 * NS), SUPPLY, 0.0)
    tap_at = np.zeros(edges.size - 1, dtype=int)
    phase_at = np.zeros(edges.size - 1, dtype=int)
    for n, tap, phase in schedule:
        tap_at[n:] = tap
        phase_at[n:] = phase
    cycle = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, edges.size - 2)
    before = t < edges[0]
    tap_marker = np.where(before, 16, tap_at[cycle]) * 0.01
    phase_marker = np.where(before, 0, phase_at[cycle]).astype(float)
    reference = 0.8451 + reference_offset(t, edges)
    read = edges[:-1] + 12.5 * NS
    reference_read = np.interp(read, t, reference)
    strobe_time = edges[:-1] + 14.5 * NS
    data = [t, clk, tap_marker, phase_marker, reference]
    for i in range(columns):
        vs = 0.9 + centre + (i - (columns - 1) / 2) * spacing
        settled = 0.9 + (tap_at - 32) * 0.98 * LSB + ALPHA * (reference_read - 0.8451)
        overdrive = vs - settled
        threshold = np.where(phase_at == 2, static_threshold, staircase_threshold)
        decided = (overdrive > threshold) & (phase_at > 0) & (tap_at != 63)
        lag = np.where(phase_at == 1, 0.1 * LSB, 0.0)
        kick = np.where(np.r_[False, decided[:-1]], -0.03 * LSB, 0.0)
        vr = np.where(before, 1.392, (settled + lag + kick)[cycle])
        shown = np.where(t >= strobe_time[cycle] + 1 * NS, decided[cycle], np.r_[False, decided[:-1]][cycle])
        out = np.where(before, 0.0, shown * SUPPLY)
        data += [np.full_like(t, vs), vr, out]
    return np.column_stack(data)


def test_early_trip_reads_negative():
    figures = fine_staircase.measure(record(0.05 * LSB, -0.25 * LSB))
    assert figures["resolution_lsb"] == pytest.approx(-0.30, abs=0.045)
    assert figures["settled_threshold_lsb"] == pytest.approx(0.05, abs=0.02)
    assert figures["staircase_threshold_lsb"] == pytest.approx(-0.25, abs=0.025)


def test_late_trip_reads_positive():
    figures = fine_staircase.measure(record(-0.10 * LSB, 0.05 * LSB))
    assert figures["resolution_lsb"] == pytest.approx(0.15, abs=0.045)


def test_late_trip_read_on_columns_tripped_all_through_the_ramp():
    figures = fine_staircase.measure(record(-0.10 * LSB, 0.45 * LSB, centre=0.3 * LSB))
    assert figures["resolution_lsb"] == pytest.approx(0.55, abs=0.045)


def test_a_cycle_on_63_before_the_settled_ramp_is_not_read():
    figures = fine_staircase.measure(record(-0.10 * LSB, 0.05 * LSB, schedule=RESET_SCHEDULE))
    assert figures["resolution_lsb"] == pytest.approx(0.15, abs=0.045)
    assert figures["settled_threshold_lsb"] == pytest.approx(-0.10, abs=0.02)


def test_decision_bounds_hold_the_figure():
    figures = fine_staircase.measure(record(0.05 * LSB, -0.25 * LSB))
    assert figures["resolution_low_lsb"] <= -0.30 <= figures["resolution_high_lsb"]
    assert figures["resolution_low_lsb"] <= figures["resolution_lsb"] <= figures["resolution_high_lsb"]
    assert figures["resolution_high_lsb"] - figures["resolution_low_lsb"] < 0.09


def test_bracket_in_either_order():
    points = [(0.10 * LSB, False), (0.30 * LSB, True), (-0.5 * LSB, False), (0.9 * LSB, True)]
    for order in (points, points[::-1]):
        assert fine_staircase.bracket(order) == (0.10 * LSB, 0.30 * LSB)


def test_bracket_needs_both_decisions():
    with pytest.raises(fine_staircase.MeasurementError):
        fine_staircase.bracket([(0.1 * LSB, True), (0.3 * LSB, True)])


def test_bracket_refuses_unordered_decisions():
    with pytest.raises(fine_staircase.MeasurementError):
        fine_staircase.bracket([(0.3 * LSB, False), (0.1 * LSB, True)])


def test_approach_starts_untripped_and_stops_at_the_first_trip():
    cycles = [(True, 0.5), (False, -0.2), (False, -0.1), (True, 0.0), (False, 0.1)]
    assert fine_staircase.approach(cycles) == [(-0.2, False), (-0.1, False), (0.0, True)]


def test_a_bank_far_from_its_threshold_fails():
    with pytest.raises(fine_staircase.MeasurementError):
        fine_staircase.measure(record(2.5 * LSB, 2.5 * LSB, spacing=0.01 * LSB))


def test_missing_record_fails():
    with pytest.raises(fine_staircase.MeasurementError):
        fine_staircase.load_record(CASES / "no_such_record.txt")


def test_garbled_record_fails():
    with pytest.raises(fine_staircase.MeasurementError):
        fine_staircase.load_record(CASES / "fine_staircase_garbled.txt")


def test_record_of_part_of_a_column_fails():
    with pytest.raises(fine_staircase.MeasurementError):
        fine_staircase.load_record(CASES / "fine_staircase_short.txt")


def test_main_exits_nonzero_without_a_record(tmp_path):
    assert fine_staircase.main(tmp_path) == 1
