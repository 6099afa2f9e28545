#!/usr/bin/env python3
"""Logic bench: lint, the Icarus reset test and the closed-loop testbench around the loop model."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ["rtl/capvane_sync.sv", "rtl/capvane_sequencer.sv", "rtl/capvane_logic.sv"]
MODEL = "model/capvane_model.sv"
PARAMS = "model/params/tt.txt"

# A case ends long before this, since the testbench limits itself by input cycles.
CASE_TIMEOUT_S = 600

CASE_LINE = re.compile(r"^\* case (\S+): (pass|FAIL) \((.*)\)$")
CASE_FAILURES = re.compile(r"^case_failures = (\d+)$")
UNKNOWN_OUTPUTS = re.compile(r"^unknown_outputs = (\d+)$")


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


def parse_case(text, name):
    """The case line and failure count that one testbench run printed for case `name`."""
    lines = [line for line in text.splitlines() if CASE_LINE.match(line)]
    counts = [CASE_FAILURES.match(line) for line in text.splitlines() if CASE_FAILURES.match(line)]
    if len(lines) != 1 or len(counts) != 1:
        raise LogicError(f"case {name}: expected one case line and one failure count in its output")
    found, verdict, _ = CASE_LINE.match(lines[0]).groups()
    failures = int(counts[0].group(1))
    if found != name:
        raise LogicError(f"case {name}: the run reported case {found}")
    if (verdict == "pass") != (failures == 0):
        raise LogicError(f"case {name}: verdict {verdict} disagrees with {failures} failures")
    return lines[0], failures


def parse_unknown_outputs(text):
    counts = [UNKNOWN_OUTPUTS.match(line) for line in text.splitlines() if UNKNOWN_OUTPUTS.match(line)]
    if len(counts) != 1:
        raise LogicError("reset test: no unknown_outputs line in its output")
    return int(counts[0].group(1))


def case_names(text):
    names = [line.split()[1] for line in text.splitlines() if re.match(r"^case \S+$", line)]
    if not names:
        raise LogicError("the testbench listed no cases")
    return names


def main():
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    for path in RTL + [MODEL, PARAMS, "tb/reset_tb.sv", "tb/capvane_tb.sv"]:
        if not (ROOT / path).is_file():
            raise LogicError(f"{path} is missing")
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

    # closed-loop cases, one run each so that every case starts the model from zero
    bench_image = str(folder / "capvane_tb.vvp")
    run(["iverilog", "-g2012", "-o", bench_image] + RTL + [MODEL, "tb/capvane_tb.sv"], "testbench compile")
    names = case_names(run(["vvp", "-n", bench_image, f"+params={PARAMS}", "+list"], "case list"))
    failures = 0
    broken = []
    for name in names:
        try:
            text = run(["vvp", "-n", bench_image, f"+params={PARAMS}", f"+case={name}"], f"case {name}")
            (folder / f"case_{name}.log").write_text(text)
            line, count = parse_case(text, name)
        except LogicError as error:
            broken.append(str(error))
            line, count = f"* case {name}: FAIL (did not complete)", 1
        print(line)
        failures += count

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    if broken:
        raise LogicError(broken[0] + (f" (and {len(broken) - 1} more)" if len(broken) > 1 else ""))


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"Error: {error}")
        sys.exit(1)
