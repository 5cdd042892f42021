import pytest

import logic

FINISH = "benches/logic_bench.sv:244: $finish called at 1256430000 (1ps)\n"


def test_counts_read_a_clean_run():
    found = logic.counts("checks = 2404\nfailures = 0\n" + FINISH)
    assert found == {"checks": 2404, "failures": 0}


def test_counts_read_failures_that_the_run_lists():
    text = ("FAIL at 12 ns: code 0, VS 0.400500 V: D = 992, expected 0\n"
            "FAIL at 40 ns: code 1023, VS 1.423500 V: D = 991, expected 1023\n"
            "checks = 17\nfailures = 2\n" + FINISH)
    assert logic.counts(text)["failures"] == 2


def test_counts_reject_a_count_that_disagrees_with_the_listed_failures():
    with pytest.raises(logic.LogicError):
        logic.counts("FAIL at 12 ns: D = 992, expected 0\nchecks = 17\nfailures = 0\n" + FINISH)


def test_counts_reject_a_run_that_stopped_early():
    with pytest.raises(logic.LogicError):
        logic.counts("checks = 17\nfailures = 0\n")


def test_counts_reject_a_fatal_error():
    with pytest.raises(logic.LogicError):
        logic.counts("FATAL: model parameters, line 3: unknown parameter 'x'\nchecks = 1\nfailures = 0\n" + FINISH)


def test_counts_reject_missing_or_garbled_counts():
    with pytest.raises(logic.LogicError):
        logic.counts("checks = 17\n" + FINISH)
    with pytest.raises(logic.LogicError):
        logic.counts("checks = seventeen\nfailures = 0\n" + FINISH)
    with pytest.raises(logic.LogicError):
        logic.counts("checks = 0\nfailures = 0\n" + FINISH)


def test_reset_counts_read_unknown_outputs():
    text = "unknown_outputs = 5\nreset_checks = 73\nreset_failures = 3\n" + FINISH
    assert logic.reset_counts(text) == {"unknown_outputs": 5, "reset_checks": 73, "reset_failures": 3}


def test_reset_counts_reject_a_missing_count():
    with pytest.raises(logic.LogicError):
        logic.reset_counts("reset_checks = 73\nreset_failures = 0\n" + FINISH)
    with pytest.raises(logic.LogicError):
        logic.reset_counts("unknown_outputs = 0\nreset_checks = 73\nreset_failures = 0\n")
