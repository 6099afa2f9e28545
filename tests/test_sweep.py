import json
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import sweep  # noqa: E402

CASES = ROOT / "tests/cases"
CONFIG = "tests/cases/sweep_config.toml"
BLOCKS = "tests/cases/sweep_blocks.toml"
CORNERS = ["tt", "ss_hot", "ff_cold"]

DELAY_MAX = sweep.Row("line_delay_max", "line.delay_max_ps", minimum=333, unit="ps")
OFFSET = sweep.Row("window_threshold", "window.offset_mv", maximum=20, unit="mV")
THRESHOLD = sweep.Row("falselock_threshold", "falselock.threshold_periods", minimum=1.25, maximum=1.5, unit="T")
WRONG_WAY = sweep.Row("pairing_wrong_direction", "pairing.wrong_direction", maximum=0)


@pytest.fixture
def config():
    return sweep.load_config(CONFIG)


def result(bench, case, corner, row, value, error=""):
    return {"bench": bench, "case": case, "corner": corner, "row": row, "figure": "", "value": value,
            "error": error, "run": "build/sweeps/x", "commit": "899abf9", "wall_s": "1", "cpu_s": "1"}


# configuration

def test_config_merges_the_included_limits(config):
    rows = {row.name: row for row in sweep.rows_of(config)}
    assert set(rows) == {"line_delay_max", "interp_dnl_4g", "falselock_threshold", "window_threshold",
                         "pairing_wrong_direction"}
    assert rows["line_delay_max"].minimum == 333 and rows["line_delay_max"].maximum is None
    assert rows["falselock_threshold"].bench == "falselock"
    assert rows["interp_dnl_4g"].corners == ("tt",)
    assert [corner["name"] for corner in config["corner"]] == ["tt", "ss_hot", "ff_cold"]
    assert "interp" not in sweep.benches_of(config)


def test_missing_config_fails():
    with pytest.raises(sweep.SweepError):
        sweep.load_config("tests/cases/sweep_nothing.toml")


def test_crossings_from_the_corner_ranges(config):
    for corners in (config["corner"], config["corner"][::-1]):
        cases = sweep.crossing_cases(corners)
        assert cases["ss_cold"][:2] == ("ss_hot", {"vdd": 0.665, "temp": -40})
        assert cases["ff_hot"][:2] == ("ff_cold", {"vdd": 0.665, "temp": 125})
        assert cases["ss_rc_low"][:2] == ("ss_hot", {"res_scale": 0.8, "cap_scale": 0.8})
        assert cases["ff_rc_high"][:2] == ("ff_cold", {"res_scale": 1.2, "cap_scale": 1.2})
    with pytest.raises(sweep.SweepError):
        sweep.crossing_cases([corner for corner in config["corner"] if corner["process"] != "ff"])


# limit check

def test_judge_lone_limits_and_the_limit_itself():
    assert sweep.judge(OFFSET, [0.25]) == "pass"
    assert sweep.judge(OFFSET, [20.0]) == "pass"
    assert sweep.judge(OFFSET, [20.01]) == "miss"
    assert sweep.judge(OFFSET, [40.0]) == "miss"
    assert sweep.judge(DELAY_MAX, [333.0]) == "pass"
    assert sweep.judge(DELAY_MAX, [332.9]) == "miss"
    assert sweep.judge(DELAY_MAX, [166.5]) == "miss"
    assert sweep.judge(WRONG_WAY, [0.0]) == "pass"
    assert sweep.judge(WRONG_WAY, [1.0]) == "miss"


def test_judge_both_limits():
    assert sweep.judge(THRESHOLD, [1.25]) == "pass"
    assert sweep.judge(THRESHOLD, [1.5]) == "pass"
    assert sweep.judge(THRESHOLD, [1.24]) == "miss"
    assert sweep.judge(THRESHOLD, [1.51]) == "miss"
    assert sweep.judge(THRESHOLD, [0.69]) == "miss"


def test_judge_takes_the_worst_in_both_orders():
    assert sweep.judge(THRESHOLD, [1.38, 1.55]) == "miss"
    assert sweep.judge(THRESHOLD, [1.55, 1.38]) == "miss"
    assert sweep.worst(OFFSET, [0.044, 0.05]) == 0.05
    assert sweep.worst(OFFSET, [0.05, 0.044]) == 0.05
    assert sweep.worst(DELAY_MAX, [472.7, 352.3]) == 352.3
    assert sweep.worst(DELAY_MAX, [352.3, 472.7]) == 352.3


def test_missing_figure_is_not_a_pass():
    assert sweep.judge(OFFSET, []) == "missing"
    assert sweep.worst_corner(OFFSET, {"tt": [], "ss_hot": []}) is None


def test_worst_corner_in_both_orders():
    corners = {"tt": [0.05, 0.044], "ss_hot": [0.251, 0.095], "ff_cold": [0.048]}
    assert sweep.worst_corner(OFFSET, corners) == "ss_hot"
    assert sweep.worst_corner(OFFSET, dict(reversed(corners.items()))) == "ss_hot"

    # nearest the upper limit at one corner, the lower at another
    corners = {"tt": [1.381], "ss_hot": [1.489], "ff_cold": [1.27]}
    assert sweep.worst_corner(THRESHOLD, corners) == "ss_hot"
    assert sweep.worst_corner(THRESHOLD, dict(reversed(corners.items()))) == "ss_hot"
    corners["ss_hot"] = [1.45]
    assert sweep.worst_corner(THRESHOLD, corners) == "ff_cold"
    assert sweep.worst_corner(THRESHOLD, dict(reversed(corners.items()))) == "ff_cold"


def test_margin_moved_sign_and_share():
    # offset doubles, so margin is lost
    moved, share = sweep.margin_moved(OFFSET, 0.25, 0.5)
    assert moved == pytest.approx(-0.25)
    assert share == pytest.approx(-0.0125)

    # a longer longest delay gains margin against its lower limit
    moved, share = sweep.margin_moved(DELAY_MAX, 352.3, 362.3)
    assert moved == pytest.approx(10.0)
    assert share == pytest.approx(10.0 / 333)
    moved, _ = sweep.margin_moved(DELAY_MAX, 362.3, 352.3)
    assert moved == pytest.approx(-10.0)

    # towards the upper limit of a band, from the lower half
    moved, share = sweep.margin_moved(THRESHOLD, 1.30, 1.46)
    assert moved == pytest.approx(0.04 - 0.05)
    assert share == pytest.approx(-0.01 / 1.5)

    # a limit of zero has no share
    moved, share = sweep.margin_moved(WRONG_WAY, 0.0, 1.0)
    assert moved == pytest.approx(-1.0)
    assert share is None


# result files

def test_signoff_values_are_read():
    values = sweep.read_values(CASES / "sweep_values_window.csv")
    assert len(values) == 6
    assert values[2] == ("window_threshold", "ss_hot", 0.251)


@pytest.mark.parametrize("name", ["sweep_values_garbled.csv", "sweep_values_cut.csv", "sweep_results_garbled.csv",
                                  "sweep_nothing.csv"])
def test_garbled_signoff_values_fail(name):
    with pytest.raises(sweep.SweepError):
        sweep.read_values(CASES / name)


def test_garbled_results_file_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_results(CASES / "sweep_results_garbled.csv")
    with pytest.raises(sweep.SweepError):
        sweep.read_results(CASES / "sweep_values_window.csv")
    path = tmp_path / "wires.csv"
    path.write_text(",".join(sweep.COLUMNS) + "\nwindow,wire_scale=2,tt,window_threshold,window.offset_mv,0.0.5,,"
                    "run,899abf9,1,1\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_results(path)


def test_results_round_trip_and_keep_other_cases(tmp_path):
    path = tmp_path / "crossings.csv"
    old = [result("window", "ss_cold", "ss_hot temp=-40.0 vdd=0.665", "window_threshold", "0.05"),
           result("window", "ff_hot", "ff_cold temp=125.0 vdd=0.665", "window_threshold", "0.251")]
    sweep.write_results(path, [], old)
    new = [result("window", "ff_hot", "", "window_threshold", "", "Error: the sweep is empty")]
    every = sweep.write_results(path, sweep.read_results(path), new)
    assert every == sweep.read_results(path)
    assert [(line["case"], line["value"], line["error"]) for line in every] == [
        ("ff_hot", "", "Error: the sweep is empty"), ("ss_cold", "0.05", "")]


def test_baseline_from_values_files(config, tmp_path):
    rows = sweep.rows_of(config)
    lines = sweep.baseline_lines(["tests/cases/sweep_values_window.csv", "tests/cases/sweep_values_falselock.csv"],
                                 rows, {"window"}, CORNERS, commit_of=same)
    assert {line["row"] for line in lines} == {"window_threshold"}
    assert len(lines) == 6 and all(line["case"] == sweep.BASELINE for line in lines)
    assert all(line["commit"] == "899abf9" and not line["error"] for line in lines)

    # the same row twice, or doubled wires, is no baseline
    copy = tmp_path / "values.csv"
    copy.write_text((CASES / "sweep_values_window.csv").read_text())
    for paths in (["tests/cases/sweep_values_window.csv"] * 2, ["tests/cases/sweep_values_window.csv", copy]):
        with pytest.raises(sweep.SweepError):
            sweep.baseline_lines(paths, rows, {"window"}, CORNERS, commit_of=same)
    with pytest.raises(sweep.SweepError):
        sweep.baseline_lines(["tests/cases/sweep_values_doubled.csv"], rows, {"window"}, CORNERS, commit_of=same)
    with pytest.raises(sweep.SweepError):
        sweep.baseline_lines(["build/signoff/nothing/spec/values.csv"], rows, {"window"}, CORNERS)


def same(path):
    return "899abf9"


def test_baseline_missing_a_corner_gives_its_error_lines(config):
    rows = sweep.rows_of(config)
    lines = sweep.baseline_lines(["tests/cases/sweep_values_two_corners.csv"], rows, {"window"}, CORNERS,
                                 commit_of=same)
    errors = [line for line in lines if line["error"]]
    assert [(line["row"], line["corner"]) for line in errors] == [("window_threshold", "ff_cold")]
    assert errors[0]["value"] == "" and "ff_cold" in errors[0]["error"]
    assert len(lines) == 5

    # falselock has no value at all in that file, so every corner is an error
    lines = sweep.baseline_lines(["tests/cases/sweep_values_two_corners.csv"], rows, {"falselock"}, CORNERS,
                                 commit_of=same)
    assert [(line["corner"], line["value"]) for line in lines] == [(corner, "") for corner in CORNERS]


def test_baseline_files_of_two_commits_fail(config):
    commits = {"sweep_values_window.csv": "899abf9", "sweep_values_falselock.csv": "d79f50f"}
    with pytest.raises(sweep.SweepError, match="different commits"):
        sweep.baseline_lines(["tests/cases/sweep_values_window.csv", "tests/cases/sweep_values_falselock.csv"],
                             sweep.rows_of(config), {"window", "falselock"}, CORNERS,
                             commit_of=lambda path: commits[path.name])


def test_baseline_from_another_commit_is_refused(config, tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "run_commit", lambda path: "899abf9")
    monkeypatch.setattr(sweep, "WIRES_CSV", tmp_path / "wires.csv")

    def no_runs(*args, **kwargs):
        raise AssertionError("a run was started against another commit's baseline")

    monkeypatch.setattr(sweep, "run_all", no_runs)
    for head in ("d79f50f", "899abf9-dirty", "unknown"):
        monkeypatch.setattr(sweep, "commit", lambda head=head: head)
        with pytest.raises(sweep.SweepError, match="cannot be compared"):
            sweep.wires(config, {"window"}, 1, ["tests/cases/sweep_values_window.csv"])
    assert not (tmp_path / "wires.csv").exists()


def test_collected_run_of_another_commit_is_an_error(config, tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "run_commit", lambda path: "899abf9")
    monkeypatch.setattr(sweep, "WIRES_CSV", tmp_path / "wires.csv")
    folder = tmp_path / "window"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec/values.csv").write_text((CASES / "sweep_values_doubled.csv").read_text())
    monkeypatch.setattr(sweep, "OUT", tmp_path)
    monkeypatch.setattr(sweep, "ROOT", ROOT)
    (tmp_path / "wires").mkdir()
    (tmp_path / "wires/window").symlink_to(folder)
    for name, errors in (("899abf9", 0), ("d79f50f", 4)):
        (tmp_path / "wires/window.json").write_text(json.dumps(RECORD | {"commit": name}))
        lines = sweep.wires(config, {"window"}, 1, ["tests/cases/sweep_values_window.csv"], collect=True)
        assert sum(bool(line["error"]) for line in lines) == errors
        assert all("the baseline at 899abf9" in line["error"] for line in lines if line["error"])


def git(folder, *words):
    subprocess.run(["git", "-C", str(folder), *words], check=True, capture_output=True,
                   env=os.environ | {"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                                     "GIT_COMMITTER_EMAIL": "t@t"})


def test_run_commit_of_a_values_file(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/dll_cp.sp").write_text("* dll_cp\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", "cells")
    git(tmp_path, "commit", "-q", "-m", "cells")
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    values = tmp_path / "build/signoff/capvane/spec/values.csv"
    values.parent.mkdir(parents=True)
    values.write_text((CASES / "sweep_values_window.csv").read_text())
    assert sweep.run_commit(values) == head

    # written before the commit the tree holds
    os.utime(values, (0, 0))
    with pytest.raises(sweep.SweepError, match="older"):
        sweep.run_commit(values)
    os.utime(values)

    # a cell changed since
    (tmp_path / "cells/dll_cp.sp").write_text("* dll_cp changed\n")
    with pytest.raises(sweep.SweepError, match="changes"):
        sweep.run_commit(values)
    with pytest.raises(sweep.SweepError):
        sweep.run_commit(tmp_path / "nothing.csv")


def test_same_commit_needs_one_clean_commit():
    assert sweep.same_commit("899abf9", "899abf9")
    assert sweep.same_commit("899abf9c", "899abf9")
    assert sweep.same_commit("899abf9", "899abf9c")
    assert not sweep.same_commit("899abf9", "d79f50f")
    assert not sweep.same_commit("899abf9-dirty", "899abf9")
    assert not sweep.same_commit("899abf9", "899abf9-dirty")
    assert not sweep.same_commit("unknown", "unknown")
    assert not sweep.same_commit("", "")
    assert not sweep.same_commit("899", "899abf9")


# runs

def run_folder(tmp_path, values=None, log="", header=""):
    folder = tmp_path / "window.ss_cold"
    point = folder / "spec/window/ss_hot_temp_-40.0_vdd_0.665"
    point.mkdir(parents=True)
    (point / "command.log").write_text(log)
    (point / "header.spice").write_text(header)
    if values is not None:
        (folder / "spec/values.csv").write_text(values)
    return folder


RECORD = {"bench": "window", "commit": "899abf9", "wall_s": 29.0, "cpu_s": 28.9, "returncode": 0, "header": ""}


def test_run_lines_carry_each_value(tmp_path):
    folder = run_folder(tmp_path, "row,where,value,unit,netlist\nwindow_threshold,ss_hot temp=-40.0 vdd=0.665,"
                                  "0.05,mV,schematic\nwindow_threshold,ss_hot temp=-40.0 vdd=0.665,0.07,mV,"
                                  "schematic\n")
    lines = sweep.lines_of_run(RECORD, folder, [OFFSET], "ss_cold", ["ss_hot"])
    assert [(line["corner"], line["value"], line["error"]) for line in lines] == [
        ("ss_hot temp=-40.0 vdd=0.665", "0.05", ""), ("ss_hot temp=-40.0 vdd=0.665", "0.07", "")]


def test_run_without_a_corner_gives_an_error_line_for_it(tmp_path):
    folder = run_folder(tmp_path, "row,where,value,unit,netlist\nwindow_threshold,tt wire_scale=2.0,0.05,mV,"
                                  "schematic\nwindow_threshold,ss_hot wire_scale=2.0,0.25,mV,schematic\n")
    for corners in (CORNERS, CORNERS[::-1]):
        lines = sweep.lines_of_run(RECORD, folder, [OFFSET], sweep.DOUBLED, corners)
        assert [(line["corner"], line["value"]) for line in lines] == [("tt", "0.05"), ("ss_hot", "0.25"),
                                                                        ("ff_cold", "")]
        assert lines[2]["error"] == "missing: the run printed no value at ff_cold"

    # a row held at one corner expects that corner only
    held = sweep.Row("window_threshold", "window.offset_mv", maximum=20, corners=("tt",))
    assert [line["error"] for line in sweep.lines_of_run(RECORD, folder, [held], sweep.DOUBLED, CORNERS)] == [
        "", ""]


def test_expected_points_cover_corners_and_at_values():
    row = sweep.Row("lock_corners", "loop.locked", minimum=1, at=(("fin_ghz", (3.0, 4.0)),))
    assert sweep.expected_points(row, ["tt", "ss_hot"]) == [
        ("tt", {"fin_ghz": 3.0}), ("tt", {"fin_ghz": 4.0}), ("ss_hot", {"fin_ghz": 3.0}),
        ("ss_hot", {"fin_ghz": 4.0})]
    values = [("tt fin_ghz=3.0", 1.0), ("tt fin_ghz=4.0", 1.0), ("ss_hot fin_ghz=4.0 wire_scale=2.0", 1.0)]
    assert sweep.missing_points(row, values, ["tt", "ss_hot"]) == [("ss_hot", {"fin_ghz": 3.0})]
    assert sweep.point_words("ss_hot", {"fin_ghz": 3.0}) == "ss_hot fin_ghz=3"
    assert sweep.missing_points(row, values[::-1], ["ss_hot", "tt"]) == [("ss_hot", {"fin_ghz": 3.0})]
    for where in ("fin_ghz=3.0", "tt fin_ghz", "tt fin_ghz=fast", ""):
        with pytest.raises(sweep.SweepError):
            sweep.split_where(where)


def test_failed_run_gives_its_error_line(tmp_path):
    folder = run_folder(tmp_path, log="trip_low_v = 0.19\nError: output crosses mid-rail 2 times (see /tmp/a.log)\n")
    lines = sweep.lines_of_run(RECORD | {"returncode": 1}, folder, [OFFSET], "ss_cold", ["ss_hot"])
    assert len(lines) == 1
    assert lines[0]["value"] == "" and lines[0]["error"] == "Error: output crosses mid-rail 2 times"
    assert lines[0]["corner"] == "ss_hot"

    # every corner of a failed run gets its own error line
    lines = sweep.lines_of_run(RECORD | {"returncode": 1}, folder, [OFFSET], sweep.DOUBLED, CORNERS)
    assert [line["corner"] for line in lines] == CORNERS
    assert all(line["error"] == "Error: output crosses mid-rail 2 times" for line in lines)


def test_row_without_value_is_missing(tmp_path):
    folder = run_folder(tmp_path, "row,where,value,unit,netlist\n")
    lines = sweep.lines_of_run(RECORD, folder, [OFFSET], "ss_cold", ["ss_hot"])
    assert lines[0]["value"] == "" and lines[0]["error"].startswith("missing")


def test_header_must_carry_the_conditions(tmp_path):
    header = "* ss_hot\n.temp 125\n.param vdd=0.665\n.param res_scale=1.2\n"
    folder = run_folder(tmp_path, "row,where,value,unit,netlist\n", header=header)
    assert sweep.header_mismatch(folder, {"vdd": 0.665}) == ""
    assert "temp" in sweep.header_mismatch(folder, {"vdd": 0.665, "temp": -40})
    assert "res_scale" in sweep.header_mismatch(folder, {"res_scale": 0.8})
    assert "cap_scale" in sweep.header_mismatch(folder, {"cap_scale": 0.8})
    assert sweep.header_mismatch(tmp_path / "elsewhere", {"temp": -40}) == "no run header was written"

    record = RECORD | {"header": sweep.header_mismatch(folder, {"temp": -40})}
    lines = sweep.lines_of_run(record, folder, [OFFSET], "ss_cold", ["ss_hot"])
    assert lines[0]["error"].startswith("conditions not applied")


# tables

def test_readme_rewrite_touches_only_its_markers():
    text = (CASES / "sweep_readme.md").read_text()
    changed = sweep.replace_between(text, "crossings", "| new | table |\n|---|---|\n| a | b |")
    head, tail = text.split("<!-- crossings -->")[0], text.split("<!-- /crossings -->")[1]
    assert changed.startswith(head + "<!-- crossings -->\n| new | table |")
    assert changed.endswith("| a | b |\n<!-- /crossings -->" + tail)
    assert "| old | table |" not in changed
    assert sweep.replace_between(changed, "crossings", "| old | table |\n|---|---|") == text

    # a lost or doubled marker
    for broken in (text.replace("<!-- /crossings -->", ""), text + "\n<!-- crossings -->\n"):
        with pytest.raises(sweep.SweepError):
            sweep.replace_between(broken, "crossings", "table")


def test_readme_without_markers_fails():
    with pytest.raises(sweep.SweepError):
        sweep.replace_between("# Capvane\n", "wires", "table")
    reversed_markers = "<!-- /wires -->\n<!-- wires -->\n"
    with pytest.raises(sweep.SweepError):
        sweep.replace_between(reversed_markers, "wires", "table")


def blocks_config(reverse=False):
    config = sweep.load_config(BLOCKS)
    if reverse:
        config["bench"] = config["bench"][::-1]
        config["spec"] = config["spec"][::-1]
    return config


@pytest.mark.parametrize("reverse", [False, True])
def test_each_block_gets_its_shortest_bench_with_a_row_of_it(reverse):
    config = blocks_config(reverse)
    assert sweep.block_benches(config)["dll_bias"] == []
    assert set(sweep.block_benches(config)["dll_cp"]) == {"model", "pump", "loop"}

    # the regulator's rows are on its own bench, not on the shorter pump bench; line and spacing tie
    assert sweep.crossing_benches(config) == {"dll_cp": "pump", "dll_ldo": "regulator", "dll_stage": "line"}
    assert sweep.shortest_bench(config, "dll_bias") is None
    assert sweep.shortest_bench(config, "dll_interp") is None


def test_a_longer_bench_wins_only_when_it_holds_the_row():
    config = blocks_config()
    for entry in config["bench"]:
        if entry["name"] == "pump":
            entry["minutes"] = 120
    assert sweep.shortest_bench(config, "dll_cp") == "model"
    del config["bench"][[entry["name"] for entry in config["bench"]].index("model")]
    assert sweep.shortest_bench(config, "dll_cp") == "pump"


def test_crossings_run_only_the_chosen_benches(tmp_path, monkeypatch):
    planned = []

    def plan(jobs, cases, collect=False):
        planned.extend(cases)
        return [None] * len(cases)

    monkeypatch.setattr(sweep, "run_all", plan)
    monkeypatch.setattr(sweep, "CROSSINGS_CSV", tmp_path / "crossings.csv")
    assert sweep.crossings(blocks_config(), set(), 1) == []
    assert sorted({bench for bench, _, _, _ in planned}) == ["line", "pump", "regulator"]
    assert len(planned) == 12


def test_crossing_run_without_its_value_gives_an_error_line(tmp_path):
    row = sweep.Row("pump_mismatch", "pump.mismatch_pct", maximum=10, cell="dll_cp")
    folder = run_folder(tmp_path, "row,where,value,unit,netlist\n")
    lines = sweep.lines_of_run(RECORD | {"bench": "pump"}, folder, [row], "ss_cold", ["ss_hot"])
    assert [(line["corner"], line["value"]) for line in lines] == [("ss_hot", "")]


def test_crossings_table_credits_only_rows_that_ran():
    config = blocks_config()
    results = [result("pump", "ss_cold", "ss_hot temp=-40.0 vdd=0.665", "pump_mismatch", "0.056"),
               result("pump", "ff_hot", "ff_cold temp=125.0 vdd=0.665", "pump_mismatch", "12.5"),
               result("regulator", "ss_cold", "ss_hot", "regulator_bandwidth", "", "Error: no crossing"),
               result("line", "ss_cold", "ss_hot temp=-40.0 vdd=0.665", "line_delay_floor", "183")]
    table = sweep.crossings_table(config, results)
    assert "| dll_cp | pump | pump_mismatch | 2 of 4 crossings run, missed at ff, 0.665 V, 125 °C |" in table
    assert ("| dll_ldo | regulator | regulator_bandwidth | 1 of 4 crossings run, failed to run at ss, 0.665 V, "
            "-40 °C |") in table
    assert "| dll_stage | line | line_delay_floor | 1 of 4 crossings run |" in table
    assert "| dll_bias | none | | not run: no row of the specification names this block |" in table
    assert "| dll_interp | none | | not run: the configuration has no bench interp yet |" in table
    assert "| pump | ss, 0.665 V, -40 °C | pump.mismatch_pct | 0.056 % | at most 10 | pass |" in table
    assert "| pump | ff, 0.665 V, 125 °C | pump.mismatch_pct | 12.5 % | at most 10 | miss |" in table
    assert "failed to run: Error: no crossing" in table

    # a pump run credits no regulator row
    table = sweep.crossings_table(config, results[:2])
    assert "| dll_ldo | regulator | regulator_bandwidth | not run yet |" in table


def test_wires_table_worst_corner_and_moved_margin(config):
    rows = sweep.rows_of(config)
    results = sweep.baseline_lines(["tests/cases/sweep_values_window.csv"], rows, {"window"}, CORNERS,
                                   commit_of=same)
    for name, where, value in sweep.read_values(CASES / "sweep_values_doubled.csv"):
        results.append(result("window", sweep.DOUBLED, sweep.plain_corner(where), name, f"{value:g}"))
    results.append(result("falselock", sweep.DOUBLED, "", "falselock_threshold", "", "Error: fl never set"))
    table = sweep.wires_table(config, results)
    line = next(line for line in table.splitlines() if line.startswith("| falselock_threshold"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2:5] == ["", "", ""] and cells[5] == "1.25 to 1.5 T"
    assert cells[10] == "failed to run: Error: fl never set"
    line = next(line for line in table.splitlines() if line.startswith("| window_threshold"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2:5] == ["ss_hot", "0.251", "0.31"]
    assert cells[6:9] == ["19.75", "19.69", "-0.059"]
    assert cells[9] == "-0.3%"
    assert "Not run with wire_scale 2 yet: line." in table
    assert "The wire_scale 1 values come from `tests/cases/sweep_values_window.csv`." in table

    # a baseline of another commit is not compared
    other = [line | {"commit": "d79f50f"} if line["case"] == sweep.BASELINE else line for line in results]
    line = next(line for line in sweep.wires_table(config, other).splitlines() if line.startswith("| window_thr"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[3] == "only from d79f50f, not 899abf9" and cells[6] == cells[8] == ""


def test_wires_table_shows_a_missing_corner_as_a_failure(config):
    results = [result("window", sweep.DOUBLED, "tt", "window_threshold", "0.06"),
               result("window", sweep.DOUBLED, "ff_cold", "window_threshold", "",
                      "missing: the run printed no value at ff_cold")]
    line = next(line for line in sweep.wires_table(config, results).splitlines() if line.startswith("| window_thr"))
    assert line.endswith("| missing: the run printed no value at ff_cold |")


def test_run_records_are_json(tmp_path, monkeypatch):
    # a bench that signoff does not know fails to run, and its record says so
    monkeypatch.setattr(sweep, "commit", lambda: "899abf9")
    record = sweep.run_bench("nobench", tmp_path / "nobench", inner_jobs=1)
    assert record["returncode"] != 0
    assert json.loads((tmp_path / "nobench.json").read_text())["returncode"] == record["returncode"]
    lines = sweep.lines_of_run(record, tmp_path / "nobench", [OFFSET], "ss_cold", ["ss_hot"])
    assert "there is no bench" in lines[0]["error"]


def test_collect_reads_earlier_records_only(tmp_path):
    (tmp_path / "window.ss_cold.json").write_text(json.dumps(RECORD))
    cases = [("window", tmp_path / "window.ss_cold", "ss_hot", {"temp": -40}),
             ("window", tmp_path / "window.ff_hot", "ff_cold", {"temp": 125})]
    assert sweep.run_all(2, cases, collect=True) == [RECORD, None]
