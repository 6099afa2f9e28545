import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import cellhash  # noqa: E402
import logic  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TT = "model/params/tt.txt"


def read(name):
    return (CASES / name).read_text()


def test_passing_case():
    line, failures, verdict = logic.parse_case(read("logic_case_pass.txt"), "cold_4g0", TT)
    assert failures == 0 and verdict == "pass"
    assert line.startswith("* case cold_4g0: pass (")


def test_failing_case_counts_every_check():
    line, failures, verdict = logic.parse_case(read("logic_case_fail.txt"), "standby_1us", TT)
    assert failures == 2 and verdict == "FAIL"
    assert line.startswith("* case standby_1us: FAIL (")


def test_case_name_must_match():
    with pytest.raises(logic.LogicError):
        logic.parse_case(read("logic_case_pass.txt"), "cold_3g0", TT)


def test_cut_output_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_case(read("logic_case_cut.txt"), "standby_1us", TT)


def test_verdict_against_count_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_case(read("logic_case_contradiction.txt"), "standby_1us", TT)


def test_two_runs_in_one_output_fail():
    with pytest.raises(logic.LogicError):
        logic.parse_case(read("logic_case_pass.txt") * 2, "cold_4g0", TT)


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


def test_case_not_run_counts_no_failure():
    line, failures, verdict = logic.parse_case(read("logic_case_not_run.txt"), "below_range", "model/params/ss_hot.txt")
    assert (failures, verdict) == (0, "not run")
    assert line.startswith("* case below_range: not run (band 3 is fitted only down to 0.348 V")


def test_case_run_with_another_corner_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_case(read("logic_case_pass.txt"), "cold_4g0", "model/params/ss_hot.txt")
    with pytest.raises(logic.LogicError):
        logic.parse_case(read("logic_case_not_run.txt"), "below_range", TT)


def test_case_without_parameters_line_fails():
    text = read("logic_case_pass.txt").replace("parameters model/params/tt.txt\n", "")
    with pytest.raises(logic.LogicError):
        logic.parse_case(text, "cold_4g0", TT)


def test_case_list():
    names = logic.case_names(read("logic_list_good.txt"))
    assert len(names) == 30
    assert names[:3] == ["cold_3g0", "cold_3g5", "cold_4g0"] and names[-1] == "lock_window"


def test_garbled_case_list_fails():
    with pytest.raises(logic.LogicError):
        logic.case_names(read("logic_list_garbled.txt"))
    with pytest.raises(logic.LogicError):
        logic.case_names("case cold_3g0\ncase bypass\ncase cold_3g0\n")


def test_tally_per_corner():
    results = [("tt", "pass", 0), ("tt", "FAIL", 2), ("ss_hot", "FAIL", 1), ("ss_hot", "not run", 0),
               ("ss_hot", "not run", 0), ("ff_cold", "FAIL", 3), ("ff_cold", "pass", 0)]
    expected = {"failures_tt": 2, "not_run_tt": 0, "failures_ss_hot": 1, "not_run_ss_hot": 2,
                "failures_ff_cold": 3, "not_run_ff_cold": 0, "failures": 6, "not_run": 2}
    assert logic.tally(results) == expected
    assert logic.tally(results[::-1]) == expected


def test_tally_without_a_corner_fails():
    with pytest.raises(logic.LogicError):
        logic.tally([("tt", "pass", 0), ("ff_cold", "pass", 0)])
    with pytest.raises(logic.LogicError):
        logic.tally([("tt", "pass", 0), ("ss_hot", "pass", 0), ("ff_cold", "pass", 0), ("nokit", "pass", 0)])


def test_fit_to_these_cells_passes(tmp_path):
    params = tmp_path / "tt.txt"
    params.write_text("# fitted for this test\n" + cellhash.header_line() + "\nvdd_v 0.7\n")
    logic.check_fit(params)


def test_fit_to_other_cells_fails():
    with pytest.raises(logic.LogicError, match="other cells"):
        logic.check_fit(CASES / "logic_params_wrong_hash.txt")


def test_fit_without_fingerprint_fails():
    with pytest.raises(logic.LogicError, match="no cells_sha256"):
        logic.check_fit(CASES / "logic_params_no_hash.txt")


def test_fit_follows_a_cell_change(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "dll_a.sp").write_text(".subckt dll_a a b\nR1 a b {1k*res_scale}\n.ends\n")
    params = tmp_path / "tt.txt"
    params.write_text(cellhash.header_line(cells) + "\n")
    logic.check_fit(params, cells)
    (cells / "dll_a.sp").write_text(".subckt dll_a a b\nR1 a b {2k*res_scale}\n.ends\n")
    with pytest.raises(logic.LogicError, match="other cells"):
        logic.check_fit(params, cells)


def test_fit_to_a_known_cell_folder():
    cells = CASES / "logic_cells"
    logic.check_fit(CASES / "logic_params_match.txt", cells)
    with pytest.raises(logic.LogicError, match="other cells"):
        logic.check_fit(CASES / "logic_params_wrong_hash.txt", cells)
    with pytest.raises(logic.LogicError, match="no cells_sha256"):
        logic.check_fit(CASES / "logic_params_no_hash.txt", cells)
    with pytest.raises(logic.LogicError, match="other cells"):
        logic.check_fit(CASES / "logic_params_match.txt")
