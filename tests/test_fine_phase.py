from pathlib import Path

import make_fine_phase as deck

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def test_the_deck_is_the_generators():
    assert (BENCHES / "fine_phase.sp").read_text() == deck.DECK


def test_each_column_jumps_four_taps_above_its_expected_trip():
    taps = dict(deck.SCHEDULE)
    for level, start, length in zip(deck.LEVELS, deck.STARTS, deck.LENGTHS):
        assert taps[start] - deck.ABOVE == 16 + level
        assert [taps[start + n] for n in range(length)] == [taps[start] - n for n in range(length)]


def test_the_columns_trip_in_order_on_a_falling_staircase():
    assert deck.LEVELS == sorted(deck.LEVELS, reverse=True)
    after_63 = [tap for edge, tap in deck.SCHEDULE if edge >= deck.JUMP_EDGE]
    assert all(later < earlier for earlier, later in zip(after_63, after_63[1:]))
    assert deck.STOP == deck.TE + (deck.STARTS[-1] + deck.LENGTHS[-1]) * deck.PERIOD


def test_every_column_prints_its_error_and_only_with_no_failure():
    first = deck.lines.index("if failures = 0")
    last = deck.lines.index("end", first)
    printed = [line for line in deck.lines if "fine_error_lsb =" in line]
    assert printed == [f'  echo "fine_error_lsb = $&err{level}"' for level in deck.LEVELS]
    assert all(first < deck.lines.index(line) < last for line in printed)
