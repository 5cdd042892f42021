import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402
import trim  # noqa: E402

CASES = ROOT / "tests" / "cases"
NAMES = trim.span_names((16,))


def test_span_of_63_steps_is_64_lsb():
    assert trim.span_lsb(0.900, 0.837) == pytest.approx(64.0, abs=1e-9)
    assert trim.span_lsb(0.900, 0.8055) == pytest.approx(96.0, abs=1e-9)


def test_span_keeps_its_sign():
    assert trim.span_lsb(0.837, 0.900) == pytest.approx(-64.0, abs=1e-9)


def test_span_rejects_a_missing_level():
    with pytest.raises(trim.TrimError):
        trim.span_lsb(float("nan"), 0.9)
    with pytest.raises(trim.TrimError):
        trim.span_lsb(None, 0.9)


def test_droop_between_the_two_top_readings_cancels():
    # held level falls 1 mV over the sequence: 0.963 before, 0.962 after, 62.5 mV from the bottom
    assert trim.span_from_levels(0.963, 0.900, 0.962) == pytest.approx(62.5 * 64 / 63, abs=1e-9)
    assert trim.span_from_levels(0.962, 0.900, 0.963) == pytest.approx(62.5 * 64 / 63, abs=1e-9)


def test_code_nearest_64_in_either_order():
    assert trim.choose_code({7: 63.2, 8: 63.9, 9: 64.6}) == 8
    assert trim.choose_code({9: 64.6, 8: 63.9, 7: 63.2}) == 8
    assert trim.choose_code({3: 64.3, 4: 63.8}) == 4
    assert trim.choose_code({4: 63.8, 3: 64.3}) == 4
    assert trim.choose_code({12: 64.05, 13: 63.7}) == 12


def test_code_tie_goes_to_the_nominal_side():
    assert trim.choose_code({5: 63.5, 9: 64.5}) == 9
    assert trim.choose_code({9: 64.5, 5: 63.5}) == 9


def test_code_search_needs_codes():
    with pytest.raises(trim.TrimError):
        trim.choose_code({})


def test_worst_span_in_either_order():
    assert trim.worst_span([63.5, 64.6]) == 64.6
    assert trim.worst_span([64.6, 63.5]) == 64.6
    assert trim.worst_span([64.2, 63.7]) == 63.7
    assert trim.worst_span([63.7, 64.2]) == 63.7
    assert trim.worst_span([64.1, 62.0, 64.9]) == 62.0
    with pytest.raises(trim.TrimError):
        trim.worst_span([])


def test_predicted_span_scales_with_gain_and_string():
    spans = trim.predicted_spans([0.91, 0.93], {8: 0.0692, 9: 0.0697})
    assert spans[8] == pytest.approx([0.91 * 69.2 * 64 / 63, 0.93 * 69.2 * 64 / 63], abs=1e-6)
    assert spans[9] == pytest.approx([0.91 * 69.7 * 64 / 63, 0.93 * 69.7 * 64 / 63], abs=1e-6)


def test_code_choice_minds_the_worst_held_level():
    # code 8 is nearest at one level but 0.9 away at the other; code 9 is within 0.4 at both
    spans = {8: [64.0, 63.1], 9: [64.4, 63.6]}
    assert trim.choose_code(spans) == 9
    spans = {9: [63.6, 64.4], 8: [63.1, 64.0]}
    assert trim.choose_code(spans) == 9
    assert trim.deviation([63.6, 64.4]) == pytest.approx(0.4)
    assert trim.deviation([64.4, 62.9]) == pytest.approx(1.1)


def test_held_spans_from_a_log():
    text = (CASES / "trim_span_ok.log").read_text()
    found = trim.read_figures(text, NAMES)
    spans, gains = trim.held_spans(found, (16,))
    assert spans[16] == pytest.approx(62.5 * 64 / 63, abs=1e-6)
    assert gains[16] == pytest.approx(0.0625 / 0.0692, abs=1e-6)


@pytest.mark.parametrize("case", ["trim_span_garbled.log", "trim_span_missing.log",
                                  "trim_span_unmeasured.log", "trim_span_error.log"])
def test_bad_logs_raise(case):
    text = (CASES / case).read_text()
    with pytest.raises((trim.TrimError, spice_run.SpiceError)):
        trim.read_figures(text, NAMES)


def test_empty_log_raises():
    with pytest.raises((trim.TrimError, spice_run.SpiceError)):
        trim.read_figures("", NAMES)


def test_flat_tap_line_raises():
    found = trim.read_figures((CASES / "trim_span_ok.log").read_text(), NAMES)
    found["rise_f_16"] = 0.0
    with pytest.raises(trim.TrimError):
        trim.held_spans(found, (16,))


def test_search_header_moves_to_27_c():
    header = "* ss_m20\n.include models.spice\n.temp -20\n.param vdd=1.7\n"
    moved = trim.at_temperature(header, 27.0)
    assert ".temp 27\n" in moved and ".temp -20" not in moved
    assert ".param vdd=1.7" in moved
    with pytest.raises(trim.TrimError):
        trim.at_temperature("* no temperature\n", 27.0)


def test_committed_code_of_each_process():
    table = CASES / "trim_codes_ok.toml"
    assert [trim.committed_code(p, table) for p in ("tt", "ss", "ff")] == [10, 9, 11]


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "unknown"])
def test_committed_code_refuses_a_bad_entry(process):
    with pytest.raises(trim.TrimError):
        trim.committed_code(process, CASES / "trim_codes_out_of_range.toml")


def test_committed_code_refuses_a_garbled_or_missing_table(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.committed_code("tt", CASES / "trim_codes_garbled.toml")
    with pytest.raises(trim.TrimError):
        trim.committed_code("tt", tmp_path / "absent.toml")


def test_the_committed_table_has_a_code_for_every_process_of_the_corners():
    for entry in spice_run.corners().values():
        assert trim.committed_code(entry["process"]) in trim.CODES


def test_trim_codes_reads_the_code_from_a_failed_run(tmp_path):
    import trim_codes
    assert trim_codes.searched_code(CASES / "trim_run_stale_table.log") == 10
    (tmp_path / "command.log").write_text("trim_code = 10\ntrim_code = 11\n")
    with pytest.raises(trim.TrimError):
        trim_codes.searched_code(tmp_path / "command.log")
    with pytest.raises(trim.TrimError):
        trim_codes.searched_code(tmp_path / "absent.log")


def test_trim_codes_table_text_round_trips(tmp_path):
    import trim_codes
    path = tmp_path / "codes.toml"
    path.write_text(trim_codes.table({"tt": 10, "ss": 9, "ff": 11}))
    assert path.read_text().startswith("# Generated by benches/trim_codes.py")
    assert [trim.committed_code(p, path) for p in ("tt", "ss", "ff")] == [10, 9, 11]
