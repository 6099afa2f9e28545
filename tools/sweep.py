#!/usr/bin/env python3
"""Crossing corners and doubled wire loads for the sign-off benches, recorded in doc/ and drawn into the README."""

import argparse
import csv
import dataclasses
import io
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/capvane.toml"
OUT = pathlib.Path("build/sweeps")
CROSSINGS_CSV = ROOT / "doc/crossings.csv"
WIRES_CSV = ROOT / "doc/wires.csv"
README = ROOT / "README.md"

# A whole sign-off run writes every row's value at every corner here; its report.json keeps only the worst.
WHOLE_RUN = pathlib.Path("build/signoff/capvane/spec/values.csv")

# signoff stops a bench after 30 minutes unless it sets its own
DEFAULT_MINUTES = 30

COLUMNS = ["bench", "case", "corner", "row", "figure", "value", "error", "run", "commit", "wall_s", "cpu_s"]
SIGNOFF_COLUMNS = ["row", "where", "value", "unit", "netlist"]
BASELINE = "wire_scale=1"
DOUBLED = "wire_scale=2"


class SweepError(RuntimeError):
    pass


# Configuration

def load_config(path, root=ROOT):
    """A sign-off configuration with its included files merged in, as signoff reads it."""
    path = root / path
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{path}: {error}") from None
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in load_config(name, root).items():
            if isinstance(value, list):
                data[key] = value + data.get(key, [])
            elif isinstance(value, dict):
                data[key] = value | data.get(key, {})
            else:
                data.setdefault(key, value)
    return data


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    corners: tuple = ()
    stretch: bool = False
    cell: str = ""
    at: tuple = ()

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}"
        return "none"

    def margin(self, value):
        """Distance inside the nearer limit, in the row's unit; negative outside."""
        distances = [value - self.minimum] if self.minimum is not None else []
        distances += [self.maximum - value] if self.maximum is not None else []
        return min(distances, default=math.inf)

    def nearer_limit(self, value):
        if self.minimum is None or (self.maximum is not None and self.maximum - value < value - self.minimum):
            return self.maximum
        return self.minimum


def rows_of(config):
    """Every row that a bench's figure judges, in the configuration's order."""
    rows = []
    for entry in config.get("spec", []):
        figure = entry.get("figure", "")
        if "." not in figure:
            continue
        at = tuple(sorted((name, tuple(float(value) for value in (values if isinstance(values, list) else [values])))
                          for name, values in entry.get("at", {}).items()))
        rows.append(Row(entry["name"], figure, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        tuple(entry.get("corners", ())), bool(entry.get("stretch", False)), entry.get("cell", ""),
                        at))
    return rows


def benches_of(config):
    return {entry["name"]: entry for entry in config.get("bench", [])}


def blocks_of(config):
    """Every block, in the library's order and then any other that a row names."""
    blocks = list(config.get("library", {}).get("cells", []))
    for row in rows_of(config):
        if row.cell and row.cell not in blocks:
            blocks.append(row.cell)
    return blocks


def block_benches(config):
    """{block: benches that hold a row of the block}, each bench being a row's figure prefix."""
    found = {block: [] for block in blocks_of(config)}
    for row in rows_of(config):
        if row.cell and row.bench not in found[row.cell]:
            found[row.cell].append(row.bench)
    return found


def shortest_bench(config, block):
    """The configured bench with the fewest minutes among those holding a row of the block, or None.

    Equal allowances go by name, so the choice does not hang on the configuration's order.
    """
    benches = benches_of(config)
    held = [name for name in block_benches(config).get(block, []) if name in benches]
    if not held:
        return None
    return min(held, key=lambda name: (float(benches[name].get("minutes", DEFAULT_MINUTES)), name))


def crossing_benches(config):
    """{block: shortest bench} for the blocks that have one, in the blocks' order."""
    picked = {block: shortest_bench(config, block) for block in blocks_of(config)}
    return {block: bench for block, bench in picked.items() if bench}


def expected_points(row, corners):
    """(corner, {condition: value}) at which a run must print the row: each of its corners, or each given,
    times every combination of its `at` values."""
    names = list(row.corners or corners)
    points = [{}]
    for name, values in row.at:
        points = [point | {name: value} for point in points for value in values]
    return [(corner, point) for corner in names for point in points]


def split_where(where):
    """(corner, {condition: value}) of a signoff 'where' such as 'tt fin_ghz=4.0 wire_scale=2.0'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise SweepError(f"{where!r} names no corner")
    conditions = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        try:
            conditions[name] = float(value)
        except ValueError:
            raise SweepError(f"{where!r}: {word!r} is not a condition") from None
    return words[0], conditions


def at_point(where, corner, point):
    """True when a 'where' is the corner and carries each condition of the point."""
    name, conditions = split_where(where)
    return name == corner and all(key in conditions and math.isclose(conditions[key], value, rel_tol=1e-9)
                                  for key, value in point.items())


def point_words(corner, point):
    return " ".join([corner] + [f"{name}={value:g}" for name, value in sorted(point.items())])


def missing_points(row, values, corners):
    """The expected points of a row at which none of values, as (where, value) pairs, was printed."""
    return [(corner, point) for corner, point in expected_points(row, corners)
            if not any(at_point(where, corner, point) for where, _ in values)]


def crossing_cases(corners):
    """The crossings the corners' ranges allow: slow and cold, fast and hot at low supply, and the passives
    turned against the transistors. Each is (base corner, {parameter: value}, words)."""
    by_process = {corner["process"]: corner for corner in corners}
    if "ss" not in by_process or "ff" not in by_process:
        raise SweepError("the configuration has no ss or no ff corner")
    low_vdd = min(corner["vdd"] for corner in corners)
    cold = min(corner["temp"] for corner in corners)
    hot = max(corner["temp"] for corner in corners)
    scales = {}
    for name in ("res_scale", "cap_scale"):
        values = [corner.get("params", {}).get(name) for corner in corners]
        if None in values:
            raise SweepError(f"a corner does not set {name}")
        scales[name] = (min(values), max(values))
    slow, fast = by_process["ss"]["name"], by_process["ff"]["name"]
    low = {name: pair[0] for name, pair in scales.items()}
    high = {name: pair[1] for name, pair in scales.items()}
    return {
        "ss_cold": (slow, {"vdd": low_vdd, "temp": cold}, f"ss, {low_vdd:g} V, {cold:g} °C"),
        "ff_hot": (fast, {"vdd": low_vdd, "temp": hot}, f"ff, {low_vdd:g} V, {hot:g} °C"),
        "ss_rc_low": (slow, low, f"{slow} with R and C at {low['res_scale']:g}"),
        "ff_rc_high": (fast, high, f"{fast} with R and C at {high['res_scale']:g}"),
    }


# Runs

def commit():
    """HEAD, marked dirty when a tracked circuit, bench or sign-off file differs from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    try:
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no", "--", "cells", "benches", "signoff")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + "-dirty" * bool(changed)


def run_commit(path):
    """The commit at which a signoff values.csv was written: HEAD of the work tree that holds it.

    A file older than that commit, or a tree whose circuits, benches or sign-off files differ from it, has no
    commit that can be named, so it raises.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")

    def git(*words):
        return subprocess.run(["git", "-C", str(path.parent), *words], capture_output=True, text=True,
                              check=True).stdout.strip()

    try:
        top = git("rev-parse", "--show-toplevel")
        head = git("rev-parse", "--short", "HEAD")
        made = int(git("log", "-1", "--format=%ct", "HEAD"))
        changed = subprocess.run(["git", "-C", top, "status", "--porcelain", "--untracked-files=no", "--",
                                  "cells", "benches", "signoff"], capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, ValueError, subprocess.CalledProcessError):
        raise SweepError(f"{path} is not inside a git work tree, so its commit is unknown") from None
    if path.stat().st_mtime < made:
        raise SweepError(f"{path} is older than {head}, the commit its tree holds now")
    if changed:
        raise SweepError(f"{path}: its tree has changes to cells, benches or signoff since {head}")
    return head


def same_commit(first, second):
    """True when both name one clean commit, whatever the length of their hashes."""
    clean = [name for name in (first, second) if name and name != "unknown" and not name.endswith("-dirty")]
    if len(clean) != 2 or min(len(first), len(second)) < 7:
        return False
    return first.startswith(second) or second.startswith(first)


def read_header(text):
    """Temperature and parameters of a sign-off header.spice."""
    found = {}
    for line in text.splitlines():
        temp = re.match(r"^\.temp\s+(\S+)", line, re.IGNORECASE)
        param = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if temp:
            found["temp"] = float(temp.group(1))
        elif param:
            try:
                found[param.group(1).lower()] = float(param.group(2))
            except ValueError:
                pass
    return found


def header_mismatch(folder, at):
    """The first run header under folder that does not carry the conditions asked for, or ''."""
    headers = sorted(pathlib.Path(folder).glob("spec/*/*/header.spice"))
    if not headers:
        return "no run header was written"
    for path in headers:
        found = read_header(path.read_text())
        for name, value in at.items():
            if name not in found or not math.isclose(found[name], value, rel_tol=1e-9, abs_tol=1e-12):
                return f"{path.parent.name}: the header sets {name} to {found.get(name)}, not {value:g}"
    return ""


def run_bench(bench, out, corner=None, at=None, inner_jobs=2):
    """One signoff sim of a bench into its own folder, with its wall and CPU time."""
    at = at or {}
    out = pathlib.Path(out)
    (ROOT / out).parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "-j", "1", "--out", str(out)]
    if corner:
        command += ["--corner", corner]
    for name, value in at.items():
        command += ["--at", f"{name}={value:g}"]

    # Benches that start two ngspice processes take one each when two runs share the machine.
    environ = os.environ | {"CAPVANE_JOBS": str(inner_jobs)}
    record = {"bench": bench, "command": command, "commit": commit()}
    started = time.monotonic()
    with open(ROOT / f"{out}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=environ)
        _, status, usage = os.wait4(process.pid, 0)
    record["returncode"] = os.waitstatus_to_exitcode(status)
    record["wall_s"] = round(time.monotonic() - started, 1)
    record["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    record["header"] = header_mismatch(ROOT / out, at) if at else ""
    (ROOT / f"{out}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{bench} {out.name}: exit {record['returncode']}, {record['wall_s']:.0f} s wall, "
          f"{record['cpu_s']:.0f} s CPU", flush=True)
    return record


def run_all(jobs, cases, collect=False):
    """Run (bench, out, corner, at) cases, at most `jobs` at a time, or collect the records of earlier runs
    (None for a case that has none)."""
    if collect:
        records = [ROOT / f"{out}.json" for _, out, _, _ in cases]
        return [json.loads(path.read_text()) if path.is_file() else None for path in records]
    inner = 2 if jobs == 1 else 1
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_bench, bench, out, corner, at, inner) for bench, out, corner, at in cases]
        return [future.result() for future in futures]


# Results of a run

def read_values(path):
    """(row, where, value) of a signoff values.csv; a missing or garbled file raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    lines = list(csv.reader(io.StringIO(path.read_text())))
    if not lines or lines[0] != SIGNOFF_COLUMNS:
        raise SweepError(f"{path} does not start with the columns {','.join(SIGNOFF_COLUMNS)}")
    values = []
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(SIGNOFF_COLUMNS):
            raise SweepError(f"{path}:{index} has {len(line)} fields")
        try:
            value = float(line[2])
        except ValueError:
            raise SweepError(f"{path}:{index}: {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}:{index}: {line[2]!r} is not a finite number")
        values.append((line[0], line[1], value))
    return values


def plain_corner(where):
    """A signoff 'where' without its wire_scale condition, so that both studies name a corner alike."""
    return " ".join(word for word in where.split() if not word.startswith("wire_scale="))


def error_line(folder, log_text, record):
    """The line that says why a run failed."""
    for path in sorted(pathlib.Path(folder).glob("spec/*/*/command.log")):
        for line in path.read_text(errors="replace").splitlines():
            if line.startswith("Error"):
                return line.strip()
    for line in log_text.splitlines():
        if re.search(r"\bfailed\b|\berror\b|cannot|can't|there is no", line, re.IGNORECASE) and "met on" not in line:
            return line.strip()
    return f"signoff exited with {record['returncode']} and printed no reason"


def lines_of_run(record, folder, rows, case, corners):
    """Result lines of one bench run: one per printed value of each row, and one with the error for every
    corner (and `at` value) of a row that the run did not print."""
    log = ROOT / f"{folder}.log"
    log_text = log.read_text(errors="replace") if log.is_file() else ""
    common = {"bench": record["bench"], "case": case, "run": str(folder),
              "commit": record["commit"], "wall_s": f"{record['wall_s']:.0f}", "cpu_s": f"{record['cpu_s']:.0f}"}
    failure = ""
    if record.get("header"):
        failure = "conditions not applied: " + record["header"]
    folder = ROOT / folder
    values = []
    if not failure:
        try:
            values = read_values(folder / "spec/values.csv")
        except SweepError as error:
            failure = error_line(folder, log_text, record) if record["returncode"] else str(error)
    lines = []
    for row in rows:
        found = [(where, value) for name, where, value in values if name == row.name]
        for where, value in found:
            lines.append(common | {"corner": plain_corner(where), "row": row.name, "figure": row.figure,
                                   "value": f"{value:.6g}", "error": ""})
        for corner, point in missing_points(row, found, corners):
            reason = failure or (error_line(folder, log_text, record) if record["returncode"]
                                 else f"missing: the run printed no value at {point_words(corner, point)}")
            lines.append(common | {"corner": point_words(corner, point), "row": row.name, "figure": row.figure,
                                   "value": "", "error": one_line(reason)})
    return lines


def one_line(text, length=200):
    """An error as one short table cell; the run folder is given beside it, so log paths are dropped."""
    text = re.sub(r"\s*\(see [^)]*\)|;\s*see \S+", "", str(text))
    return " ".join(text.split()).replace("|", "/")[:length]


# Result files

def read_results(path):
    """Lines of doc/crossings.csv or doc/wires.csv; a garbled file raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        return []
    lines = list(csv.reader(io.StringIO(path.read_text())))
    if not lines or lines[0] != COLUMNS:
        raise SweepError(f"{path} does not start with the columns {','.join(COLUMNS)}")
    results = []
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise SweepError(f"{path}:{index} has {len(line)} fields, not {len(COLUMNS)}")
        entry = dict(zip(COLUMNS, line))
        if not entry["bench"] or not entry["case"] or not entry["row"]:
            raise SweepError(f"{path}:{index} names no bench, case or row")
        if entry["value"] == "":
            if not entry["error"]:
                raise SweepError(f"{path}:{index} has neither a value nor an error")
        else:
            try:
                if not math.isfinite(float(entry["value"])):
                    raise ValueError
            except ValueError:
                raise SweepError(f"{path}:{index}: {entry['value']!r} is not a number") from None
        results.append(entry)
    return results


def write_results(path, old, new):
    """Keep the old lines of every bench and case that the new lines do not cover."""
    replaced = {(line["bench"], line["case"]) for line in new}
    kept = [line for line in old if (line["bench"], line["case"]) not in replaced]
    every = sorted(kept + new, key=lambda line: (line["bench"], line["case"], line["row"], line["corner"]))
    stream = io.StringIO()
    writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(every)
    pathlib.Path(path).write_text(stream.getvalue())
    return every


def baseline_lines(paths, rows, benches, corners, commit_of=None):
    """wire_scale 1 lines for the given benches from signoff values.csv files of one commit, with an error line
    for every corner of a row that they lack; a row given by two files, or files of two commits, raise."""
    by_name = {row.name: row for row in rows}
    seen = {}
    lines = []
    if len(set(map(str, paths))) != len(paths):
        raise SweepError("a baseline file is given twice")
    commit_of = commit_of or run_commit
    commits = {str(path): commit_of(ROOT / path) for path in paths}
    if len(set(commits.values())) > 1:
        raise SweepError("the baseline files come from different commits: "
                         + ", ".join(f"{path} at {name}" for path, name in commits.items()))
    found = {}
    for path in paths:
        common = {"case": BASELINE, "run": str(path), "commit": commits[str(path)], "wall_s": "", "cpu_s": ""}
        for name, where, value in read_values(ROOT / path):
            row = by_name.get(name)
            if row is None or row.bench not in benches:
                continue
            if seen.setdefault(name, path) != path:
                raise SweepError(f"row {name} is in both {seen[name]} and {path}")
            if plain_corner(where) != where and not re.search(r"\bwire_scale=1(\.0*)?\b", where):
                raise SweepError(f"{path}: {name} at {where} was not run with wire_scale 1")
            found.setdefault(name, []).append((where, value))
            lines.append(common | {"bench": row.bench, "corner": plain_corner(where), "row": name,
                                   "figure": row.figure, "value": f"{value:.6g}", "error": ""})
    source = ", ".join(map(str, paths))
    for row in rows:
        if row.bench not in benches:
            continue
        for corner, point in missing_points(row, found.get(row.name, []), corners):
            where = point_words(corner, point)
            lines.append({"bench": row.bench, "case": BASELINE, "corner": where, "row": row.name,
                          "figure": row.figure, "value": "", "error": f"missing: {source} has no value at {where}",
                          "run": source, "commit": next(iter(commits.values()), ""), "wall_s": "", "cpu_s": ""})
    return lines


# Judging

def judge(row, values):
    """'pass' or 'miss' for the worst of values, or 'missing' when there is none."""
    if not values:
        return "missing"
    return "pass" if min(row.margin(value) for value in values) >= 0 else "miss"


def worst(row, values):
    return min(values, key=row.margin)


def worst_corner(row, by_corner):
    """The corner whose worst value has the least margin, from {corner: [values]}; the first one on a tie."""
    measured = {corner: values for corner, values in by_corner.items() if values}
    if not measured:
        return None
    return min(measured, key=lambda corner: row.margin(worst(row, measured[corner])))


def margin_moved(row, before, after):
    """Change of margin from before to after, in the row's unit and as a share of the nearer limit (or None)."""
    moved = row.margin(after) - row.margin(before)
    limit = row.nearer_limit(after)
    share = moved / abs(limit) if limit else None
    return moved, share


# Tables

def replace_between(text, name, body):
    """text with what stands between <!-- name --> and <!-- /name --> replaced by body."""
    start, end = f"<!-- {name} -->", f"<!-- /{name} -->"
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise SweepError(f"the README needs one {start} followed by one {end}")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return head + start + "\n" + body.strip("\n") + "\n" + end + tail


def number(value):
    return f"{float(value):.4g}"


def crossings_table(config, results):
    rows = rows_of(config)
    held = block_benches(config)
    picked = crossing_benches(config)
    cases = crossing_cases(config["corner"])
    found = {}
    for line in results:
        found.setdefault((line["bench"], line["case"], line["row"]), []).append(line)

    # blocks
    out = ["| block | shortest bench | its rows there | state |", "|---|---|---|---|"]
    for block in blocks_of(config):
        bench = picked.get(block)
        if not held[block]:
            out.append(f"| {block} | none | | not run: no row of the specification names this block |")
            continue
        if bench is None:
            out.append(f"| {block} | none | | not run: the configuration has no bench {', '.join(held[block])} yet |")
            continue
        own = [row for row in rows if row.cell == block and row.bench == bench]
        ran, failed, missed = set(), set(), set()
        for row in own:
            for case in cases:
                group = found.get((bench, case, row.name))
                if not group:
                    continue
                ran.add(case)
                if any(line["error"] for line in group):
                    failed.add(case)
                elif not row.stretch and judge(row, [float(line["value"]) for line in group]) == "miss":
                    missed.add(case)
        if not ran:
            state = "not run yet"
        else:
            failed = "; ".join(words for case, (_, _, words) in cases.items() if case in failed)
            missed = "; ".join(words for case, (_, _, words) in cases.items() if case in missed)
            state = f"{len(ran)} of {len(cases)} crossings run"
            state += f", failed to run at {failed}" * bool(failed) + f", missed at {missed}" * bool(missed)
        out.append(f"| {block} | {bench} | {', '.join(row.name for row in own)} | {state} |")

    # figures of the credited rows
    out += ["", "| bench | crossing | figure | value | limit | result | run | commit |", "|---" * 8 + "|"]
    credited = [row for row in rows if row.cell and picked.get(row.cell) == row.bench]
    for bench in dict.fromkeys(picked.values()):
        for case, (_, _, words) in cases.items():
            for row in [row for row in credited if row.bench == bench]:
                group = found.get((bench, case, row.name))
                if not group:
                    continue
                values = [float(line["value"]) for line in group if line["value"]]
                errors = [line["error"] for line in group if line["error"]]
                if errors:
                    value, result = "", failure_words(errors[0])
                else:
                    value, result = number(worst(row, values)), judge(row, values)
                if row.stretch:
                    result += " (stretch)"
                elif row.corners:
                    result += f" (held at {', '.join(row.corners)} only)"
                unit = f" {row.unit}" * bool(row.unit and value)
                out.append(f"| {bench} | {words} | {row.figure} | {value}{unit} | {row.limit} | {result} | "
                           f"{group[0]['run']} | {group[0]['commit']} |")
    return "\n".join(out)


def failure_words(error):
    return error if error.startswith("missing") else "failed to run: " + error


def wires_table(config, results):
    rows = rows_of(config)
    benches = benches_of(config)
    out = ["| row | figure | worst corner | wire_scale 1 | wire_scale 2 | limit | margin 1 | margin 2 | "
           "moved | share of limit | result at 2 |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    ran = set()
    for row in rows:
        doubled = [line for line in results if line["row"] == row.name and line["case"] == DOUBLED]
        if not doubled:
            continue
        ran.add(row.bench)
        errors = [line["error"] for line in doubled if line["error"]]
        if errors:
            cells = [row.name, row.figure, "", "", "", f"{row.limit} {row.unit}".strip(), "", "", "", ""]
            out.append("| " + " | ".join(cells + [failure_words(errors[0])]) + " |")
            continue
        by_corner = {}
        for line in doubled:
            by_corner.setdefault(line["corner"], []).append(float(line["value"]))
        corner = worst_corner(row, by_corner)
        after = worst(row, by_corner[corner])
        run_commit_name = doubled[0]["commit"]
        baseline = [line for line in results if line["row"] == row.name and line["case"] == BASELINE]
        before_values = [float(line["value"]) for line in baseline if line["corner"] == corner and line["value"]
                         and same_commit(line["commit"], run_commit_name)]
        limit = f"{row.limit} {row.unit}".strip()
        cells = [row.name, row.figure, corner, "", number(after), limit, "", number(row.margin(after)), "", ""]
        if before_values:
            before = worst(row, before_values)
            moved, share = margin_moved(row, before, after)
            cells[3], cells[6], cells[8] = number(before), number(row.margin(before)), f"{moved:+.3g}"
            cells[9] = f"{share * 100:+.1f}%" if share is not None else "no share (limit 0)"
        elif baseline and not any(same_commit(line["commit"], run_commit_name) for line in baseline):
            cells[3] = f"only from {baseline[0]['commit'] or 'an unknown commit'}, not {run_commit_name}"
        else:
            cells[3] = "missing"
        result = judge(row, by_corner[corner]) + " (stretch)" * row.stretch
        out.append("| " + " | ".join(cells + [result]) + " |")
    sources = sorted({line["run"] for line in results if line["case"] == BASELINE})
    if sources:
        out += ["", f"The wire_scale 1 values come from {', '.join(f'`{source}`' for source in sources)}."]
    waiting = [name for name, entry in benches.items() if name not in ran and not entry.get("no_corners")]
    if waiting:
        out += ["", f"Not run with wire_scale 2 yet: {', '.join(waiting)}."]
    return "\n".join(out)


def draw(config):
    text = README.read_text()
    text = replace_between(text, "crossings", crossings_table(config, read_results(CROSSINGS_CSV)))
    text = replace_between(text, "wires", wires_table(config, read_results(WIRES_CSV)))
    README.write_text(text)


# Studies

def crossings(config, only, jobs, collect=False):
    rows = rows_of(config)
    cases = crossing_cases(config["corner"])
    picked = crossing_benches(config)
    for block in blocks_of(config):
        if block not in picked:
            print(f"{block}: not run, no configured bench holds a row of it")
    wanted = [bench for bench in dict.fromkeys(picked.values()) if not only or bench in only]
    plan = [(bench, case, OUT / "crossings" / f"{bench}.{case}", corner, at)
            for bench in wanted for case, (corner, at, _) in cases.items()]
    records = run_all(jobs, [(bench, out, corner, at) for bench, _, out, corner, at in plan], collect)
    lines = []
    for (bench, case, out, corner, _), record in zip(plan, records):
        if record:
            # --corner runs a row at that corner whatever corners it is held at
            own = [dataclasses.replace(row, corners=(corner,)) for row in rows if row.bench == bench]
            lines += lines_of_run(record, out, own, case, [corner])
    write_results(CROSSINGS_CSV, read_results(CROSSINGS_CSV), lines)
    return lines


def wires(config, only, jobs, baselines, collect=False):
    rows = rows_of(config)
    benches = benches_of(config)
    corners = [corner["name"] for corner in config["corner"]]
    wanted = [name for name in benches if not only or name in only]
    for name in wanted:
        if benches[name].get("no_corners"):
            print(f"{name}: not run, {benches[name]['no_corners']}")
    wanted = [name for name in wanted if not benches[name].get("no_corners")]
    if not baselines:
        raise SweepError("no baseline values.csv is given")
    baseline = baseline_lines(baselines, rows, set(wanted), corners)
    base = run_commit(ROOT / baselines[0])
    if not collect and not same_commit(commit(), base):
        raise SweepError(f"the baseline is from {base} and the tree is at {commit()}, so they cannot be compared; "
                         "run the whole sign-off at this commit first")
    plan = [(name, OUT / "wires" / name, None, {"wire_scale": 2.0}) for name in wanted]
    records = run_all(jobs, plan, collect)
    lines = []
    for (name, out, _, _), record in zip(plan, records):
        if not record:
            continue
        own = [row for row in rows if row.bench == name]
        found = lines_of_run(record, out, own, DOUBLED, corners)
        if not same_commit(record["commit"], base):
            reason = f"run at {record['commit']}, the baseline at {base}"
            found = [line | {"value": "", "error": reason} for line in found]
        lines += found
    ran = {line["bench"] for line in lines}
    baseline = [line for line in baseline if line["bench"] in ran]
    write_results(WIRES_CSV, read_results(WIRES_CSV), baseline + lines)
    return [line for line in baseline if line["error"]] + lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", choices=["crossings", "wires", "draw"])
    parser.add_argument("--only", nargs="*", default=[], help="these benches only")
    parser.add_argument("--jobs", type=int, default=2, help="sign-off runs at a time (each one ngspice process)")
    parser.add_argument("--baseline", nargs="*", default=[str(WHOLE_RUN)],
                        help="values.csv files of the wire_scale 1 runs (default: the whole sign-off run's)")
    parser.add_argument("--draw", action="store_true", help="redraw the README tables from doc/ without running")
    parser.add_argument("--collect", action="store_true",
                        help="record the runs that build/sweeps holds, without running them again")
    args = parser.parse_args(argv)
    if args.jobs not in (1, 2):
        parser.error("--jobs is 1 or 2, since two ngspice processes at a time is the share of the machine")
    only = set(" ".join(args.only).replace(",", " ").split())

    try:
        config = load_config(CONFIG)
        lines = []
        if args.study == "crossings" and not args.draw:
            lines = crossings(config, only, args.jobs, args.collect)
        elif args.study == "wires" and not args.draw:
            lines = wires(config, only, args.jobs, args.baseline, args.collect)
        draw(config)
    except SweepError as error:
        print(f"Error: {error}")
        return 1

    # The results are recorded either way, but a run that could not finish fails the target.
    failed = {(line["bench"], line["case"]): line["error"] for line in lines if line["error"]}
    for (bench, case), error in failed.items():
        print(f"Error: {bench} at {case}: {error}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
