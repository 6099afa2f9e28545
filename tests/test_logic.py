import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_passing_case():
    line, failures = logic.parse_case(read("logic_case_pass.txt"), "cold_4g0")
    assert failures == 0
    assert line.startswith("* case cold_4g0: pass (")


def test_failing_case_counts_every_check():
    line, failures = logic.parse_case(read("logic_case_fail.txt"), "standby_1us")
    assert failures == 2
    assert line.startswith("* case standby_1us: FAIL (")


def test_case_name_must_match():
    with pytest.raises(logic.LogicError):
        logic.parse_case(read("logic_case_pass.txt"), "cold_3g0")


def test_cut_output_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_case(read("logic_case_cut.txt"), "standby_1us")


def test_verdict_against_count_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_case(read("logic_case_contradiction.txt"), "standby_1us")


def test_two_runs_in_one_output_fail():
    with pytest.raises(logic.LogicError):
        logic.parse_case(read("logic_case_pass.txt") * 2, "cold_4g0")


def test_reset_count():
    assert logic.parse_unknown_outputs(read("logic_reset.txt")) == 0
    assert logic.parse_unknown_outputs("  in reset: icode = xxxxxx\nunknown_outputs = 13\n") == 13


def test_reset_without_count_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_unknown_outputs(read("logic_case_pass.txt"))


def test_empty_case_list_fails():
    assert logic.case_names("case cold_3g0\ncase bypass\n") == ["cold_3g0", "bypass"]
    with pytest.raises(logic.LogicError):
        logic.case_names("FATAL: capvane_model: no +params=FILE given\n")
