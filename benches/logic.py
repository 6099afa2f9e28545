#!/usr/bin/env python3
"""Logic bench: lint, the Icarus reset test and the closed-loop testbench around every corner's model fit."""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import cellhash

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ["rtl/capvane_sync.sv", "rtl/capvane_sequencer.sv", "rtl/capvane_logic.sv"]
MODEL = "model/capvane_model.sv"
CORNERS = ("tt", "ss_hot", "ff_cold")
PARAMS = {corner: f"model/params/{corner}.txt" for corner in CORNERS}

# A case ends long before this, since the testbench limits itself by input cycles.
CASE_TIMEOUT_S = 600

CASE_LINE = re.compile(r"^\* case (\S+): (pass|FAIL|not run) \((.*)\)$")
CASE_FAILURES = re.compile(r"^case_failures = (\d+)$")
PARAMETERS_LINE = re.compile(r"^parameters (\S+)$")
UNKNOWN_OUTPUTS = re.compile(r"^unknown_outputs = (\d+)$")
LIST_LINE = re.compile(r"^case (\w+)$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class LogicError(RuntimeError):
    pass


def run(command, what, timeout=CASE_TIMEOUT_S):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{what} timed out after {timeout} s") from error
    if result.returncode != 0:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise LogicError(f"{what} exited with {result.returncode}: {tail}")
    return result.stdout + result.stderr


def check_fit(params, cells=None):
    """Refuse a parameter file that was not fitted to the cells in `cells` (cells/ by default)."""
    params = pathlib.Path(params)
    text = params.read_text()
    if params.is_absolute() and params.is_relative_to(ROOT):
        params = params.relative_to(ROOT)
    recorded = cellhash.recorded_hash(text)
    if recorded is None:
        raise LogicError(f"{params} has no cells_sha256 line, so the cells it was fitted to are unknown")
    present = cellhash.cells_hash(cells)
    if recorded != present:
        raise LogicError(f"{params} was fitted to other cells (cells_sha256 {recorded[:12]}, "
                         f"the cells here give {present[:12]}); run the model bench at its corner again")


def parse_case(text, name, params):
    """The case line, failure count and verdict that one testbench run with `params` printed for case `name`."""
    lines = [line for line in text.splitlines() if CASE_LINE.match(line)]
    counts = [CASE_FAILURES.match(line) for line in text.splitlines() if CASE_FAILURES.match(line)]
    files = [PARAMETERS_LINE.match(line).group(1) for line in text.splitlines() if PARAMETERS_LINE.match(line)]
    if len(lines) != 1 or len(counts) != 1:
        raise LogicError(f"case {name}: expected one case line and one failure count in its output")
    if files != [params]:
        raise LogicError(f"case {name}: the run did not read {params} (it names {', '.join(files) or 'none'})")
    found, verdict, _ = CASE_LINE.match(lines[0]).groups()
    failures = int(counts[0].group(1))
    if found != name:
        raise LogicError(f"case {name}: the run reported case {found}")
    if (verdict == "FAIL") != (failures != 0):
        raise LogicError(f"case {name}: verdict {verdict} disagrees with {failures} failures")
    return lines[0], failures, verdict


def parse_unknown_outputs(text):
    counts = [UNKNOWN_OUTPUTS.match(line) for line in text.splitlines() if UNKNOWN_OUTPUTS.match(line)]
    if len(counts) != 1:
        raise LogicError("reset test: no unknown_outputs line in its output")
    return int(counts[0].group(1))


def case_names(text):
    names = []
    for line in text.splitlines():
        if LIST_LINE.match(line):
            names.append(LIST_LINE.match(line).group(1))
        elif line.strip() and not FINISH_LINE.match(line):
            raise LogicError(f"case list: unexpected line '{line.strip()}'")
    if not names:
        raise LogicError("the testbench listed no cases")
    if len(set(names)) != len(names):
        raise LogicError("case list: a case is listed twice")
    return names


def tally(results):
    """Failures and cases not run per corner and in total from (corner, verdict, failures) triples."""
    figures = {}
    for corner in CORNERS:
        mine = [(verdict, failures) for where, verdict, failures in results if where == corner]
        if not mine:
            raise LogicError(f"no case ran at {corner}")
        figures[f"failures_{corner}"] = sum(failures for _, failures in mine)
        figures[f"not_run_{corner}"] = sum(verdict == "not run" for verdict, _ in mine)
    unknown = {where for where, _, _ in results} - set(CORNERS)
    if unknown:
        raise LogicError(f"results for an unknown corner: {', '.join(sorted(unknown))}")
    figures["failures"] = sum(figures[f"failures_{corner}"] for corner in CORNERS)
    figures["not_run"] = sum(figures[f"not_run_{corner}"] for corner in CORNERS)
    return figures


def main():
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    for path in RTL + [MODEL, "tb/reset_tb.sv", "tb/capvane_tb.sv"] + list(PARAMS.values()):
        if not (ROOT / path).is_file():
            raise LogicError(f"{path} is missing")
    for corner in CORNERS:
        check_fit(ROOT / PARAMS[corner])
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # lint
    lint = run(["verilator", "--lint-only", "-Wall", "--top-module", "capvane_logic"] + RTL, "verilator lint")
    warnings = [line for line in lint.splitlines() if line.startswith("%")]
    if warnings:
        raise LogicError("RTL is not lint-clean: " + warnings[0])

    # reset test
    reset_image = str(folder / "reset_tb.vvp")
    run(["iverilog", "-g2012", "-o", reset_image] + RTL + ["tb/reset_tb.sv"], "reset test compile")
    unknown_outputs = parse_unknown_outputs(run(["vvp", "-n", reset_image], "reset test"))

    # closed-loop cases at every corner's fit, one run each so that every case starts the model from zero
    bench_image = str(folder / "capvane_tb.vvp")
    run(["iverilog", "-g2012", "-o", bench_image] + RTL + [MODEL, "tb/capvane_tb.sv"], "testbench compile")
    names = case_names(run(["vvp", "-n", bench_image, f"+params={PARAMS['tt']}", "+list"], "case list"))
    results = []
    broken = []
    for corner in CORNERS:
        params = PARAMS[corner]
        for name in names:
            try:
                text = run(["vvp", "-n", bench_image, f"+params={params}", f"+case={name}"], f"{corner} case {name}")
                (folder / f"case_{corner}_{name}.log").write_text(text)
                line, count, verdict = parse_case(text, name, params)
            except LogicError as error:
                broken.append(f"{corner}: {error}")
                line, count, verdict = f"* case {name}: FAIL (did not complete)", 1, "FAIL"
            print(line.replace("* case", f"* {corner} case", 1))
            results.append((corner, verdict, count))

    for figure, value in tally(results).items():
        print(f"{figure} = {value}")
    print(f"unknown_outputs = {unknown_outputs}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if broken:
        raise LogicError(broken[0] + (f" (and {len(broken) - 1} more)" if len(broken) > 1 else ""))


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"Error: {error}")
        sys.exit(1)
