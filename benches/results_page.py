#!/usr/bin/env python3
# Results page from a sign-off run

import argparse
import csv
import json
import os
import pathlib
import re
import sys
import tempfile
import tomllib

SOURCES = ("schematic", "extracted", "model", "logic simulation")
TIMES_KEYS = ("commit", "date", "cores", "wall_minutes", "cpu_minutes")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(Exception):
    pass


def say(text):
    print(f"results_page: {text}", file=sys.stderr, flush=True)


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")


def as_number(text, where):
    if not re.fullmatch(NUMBER, text.strip()):
        raise InputError(f"{where}: '{text}' is not a number")
    return float(text)


# Configuration: rows in order, with their bench, limits and description

def config_rows(path):
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}")
    rows, corners = [], []
    if "include" in data:
        rows, corners = config_rows(pathlib.Path(data["include"]))
    corners += [corner["name"] for corner in data.get("corner", [])]
    for row in data.get("spec", []):
        if "name" not in row or "." not in row.get("figure", ""):
            raise InputError(f"{path}: a [[spec]] row has no name or no BENCH.NAME figure")
        rows.append(row)
    return rows, corners


def read_config(path):
    rows, corners = config_rows(path)
    if not rows:
        raise InputError(f"{path}: no [[spec]] rows")
    if not corners:
        raise InputError(f"{path}: no [[corner]] entries")
    return rows, corners


# Bench sources and the extra figures

def read_sources(path):
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}")
    benches = data.get("bench")
    if not benches:
        raise InputError(f"{path}: no [bench.NAME] tables")
    for name, entry in benches.items():
        if entry.get("source") not in SOURCES or not entry.get("runs"):
            raise InputError(f"{path}: bench {name} needs a source ({', '.join(SOURCES)}) and a runs text")
    design = data.get("design")
    if not design or not all(design.get(key) for key in ("title", "text", "figure")):
        raise InputError(f"{path}: no [design] table with a title, a text and [[design.figure]] entries")
    tables = [design, *data.get("table", [])]
    for table in tables[1:]:
        if not all(table.get(key) for key in ("title", "text", "figure")):
            raise InputError(f"{path}: a [[table]] needs a title, a text and [[table.figure]] entries")
    for table in tables:
        for figure in table["figure"]:
            if not all(figure.get(key) for key in ("bench", "name", "about")):
                raise InputError(f"{path}: a figure of '{table['title']}' needs bench, name and about")
    return benches, tables


# CI run times, written by .ci/run

def read_times(path):
    times = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in TIMES_KEYS or match[1] in times:
            raise InputError(f"{path}:{number}: unparsed line '{line}'")
        times[match[1]] = match[2]
    missing = [key for key in TIMES_KEYS if key not in times]
    if missing:
        raise InputError(f"{path}: missing {', '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{7,40}", times["commit"]):
        raise InputError(f"{path}: commit '{times['commit']}' is not a hash")
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", times["date"]):
        raise InputError(f"{path}: date '{times['date']}' is not YYYY-MM-DD")
    if not times["cores"].isdigit():
        raise InputError(f"{path}: cores '{times['cores']}' is not a count")
    for key in ("wall_minutes", "cpu_minutes"):
        as_number(times[key], f"{path}: {key}")
    return times


# Pending list

def read_pending(path):
    pending = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\S+)\s+(\S.*\S)\s*", line)
        if not match:
            raise InputError(f"{path}:{number}: unparsed line '{line}'")
        pending.append((match[1], match[2]))
    return pending


# Sign-off report and spec tables

def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}")
    if not isinstance(report, dict):
        raise InputError(f"{path}: not a report")
    for key in ("verdict", "checks", "not_run"):
        if key not in report:
            raise InputError(f"{path}: no {key} section")
    if "spec" not in report["checks"]:
        raise InputError(f"{path}: no spec check; the run left it out")
    for name, check in report["checks"].items():
        if "status" not in check or not isinstance(check.get("items"), list):
            raise InputError(f"{path}: check {name} has no status or items")
        for item in check["items"]:
            if "name" not in item or "status" not in item:
                raise InputError(f"{path}: an item of check {name} has no name or status")
    return report


def markdown_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or markdown_cells(lines[0]) != TABLE_HEADER:
        raise InputError(f"{path}: no table with the columns {' | '.join(TABLE_HEADER)}")
    table = []
    for number, line in enumerate(lines[2:], 3):
        cells = markdown_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise InputError(f"{path}:{number}: unparsed line '{line}'")
        table.append(dict(zip(TABLE_HEADER, cells)))
    return table


def read_values(path):
    if not path.is_file():
        raise InputError(f"cannot read {path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise InputError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
        values = {}
        for number, record in enumerate(reader, 2):
            if len(record) != len(VALUES_HEADER):
                raise InputError(f"{path}:{number}: unparsed line {','.join(record)}")
            row, where, value, unit, netlist = record
            if netlist not in NETLISTS:
                raise InputError(f"{path}:{number}: netlist '{netlist}' is not one that benches/results_sources.toml "
                                 "describes; update the bench sources first")
            values.setdefault(row, []).append({"where": where, "value": value, "number": as_number(value, f"{path}:{number}"),
                                               "unit": unit})
    return values


# Figures printed in the runs' logs

def run_label(folder, corners):
    for corner in sorted(corners, key=len, reverse=True):
        if folder == corner:
            return corner, ""
        if folder.startswith(corner + "_"):
            rest = folder[len(corner) + 1:]
            sample = re.fullmatch(r"sample_(\d+)", rest)
            if sample:
                return corner, f"sample {sample[1]}"
            moved = re.fullmatch(r"([a-z]+)_(" + NUMBER + ")", rest)
            if moved:
                return corner, f"{moved[1]}={moved[2]}"
    raise InputError(f"run folder '{folder}' names no corner of the configuration")


def cpu_name(name):
    return name == "cpu_s" or name.endswith("_cpu_s")


def printed_figures(run, corners):
    """Every NAME = number line of each run's logs, by bench and run, fault reruns apart."""
    found = {}
    folders = [(run / "spec", "")]
    if (run / "faults").is_dir():
        folders += [(fault / "run/spec", f" under fault {fault.name}") for fault in sorted((run / "faults").iterdir())
                    if (fault / "run/spec").is_dir()]
    for spec, label in folders:
        read_bench_logs(spec, label, corners, found)
    return found


def read_bench_logs(spec, label, corners, found):
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner, condition = run_label(folder.name, corners)
            figures = {}
            for log in ("run.log", "post.log", "command.log"):
                if not (folder / log).exists():
                    continue
                for number, line in enumerate(read_text(folder / log).splitlines(), 1):
                    match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
                    if match:
                        figures[match[1]] = float(match[2])
                    elif cpu_name(line.split("=", 1)[0].strip()):
                        raise InputError(f"{folder / log}:{number}: unparsed line '{line}'")
            found.setdefault(bench.name + label, []).append((corner, condition, figures))


# Page

def number_text(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit and text else text


def corner_cell(entries, row, unit):
    """One corner's figures of a row: the value, the worst of its samples, or the value at a moved condition."""
    plain = [entry for entry in entries if " " not in entry["where"]]
    samples = [entry for entry in entries if " sample " in entry["where"]]
    moved = [entry for entry in entries if entry not in plain and entry not in samples]
    parts = [with_unit(entry["value"], unit) for entry in plain]
    if samples:
        numbers = [entry["number"] for entry in samples]
        if "max" in row and "min" not in row:
            parts.append(f"{with_unit(number_text(max(numbers)), unit)}, worst of {len(numbers)} samples")
        elif "min" in row and "max" not in row:
            parts.append(f"{with_unit(number_text(min(numbers)), unit)}, worst of {len(numbers)} samples")
        else:
            parts.append(f"{number_text(min(numbers))} to {with_unit(number_text(max(numbers)), unit)}, "
                         f"{len(numbers)} samples")
    for entry in moved:
        condition = entry["where"].split(" ", 1)[1]
        parts.append(f"{with_unit(entry['value'], unit)} at {condition}")
    return "; ".join(parts)


def spec_rows(rows, corners, table, values, report, sources):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    if len(table) != len(rows):
        raise InputError(f"spec/table.md has {len(table)} rows and the configuration {len(rows)}; "
                         "the run and the configuration differ")
    lines = []
    for row, line in zip(rows, table):
        name = row["name"]
        if line["Row"] not in (name, row.get("about")):
            raise InputError(f"spec/table.md gives '{line['Row']}' where the configuration has row {name}")
        bench = row["figure"].split(".", 1)[0]
        found = values.get(name, [])
        unit = line["Unit"]
        if found:
            if bench not in sources:
                raise InputError(f"bench {bench} of row {name} has no source in the bench sources")
            source = f"{sources[bench]['runs']}, {sources[bench]['source']}"
            cells = []
            for corner in corners:
                here = [entry for entry in found if entry["where"].split(" ", 1)[0] == corner]
                cells.append(corner_cell(here, row, unit))
            unknown = [entry["where"] for entry in found if entry["where"].split(" ", 1)[0] not in corners]
            if unknown:
                raise InputError(f"spec/values.csv: row {name} at '{unknown[0]}', which is no corner")
        else:
            source = "no figure"
            cells = ["" for _ in corners]
        status = line["Status"]
        if not row.get("stretch"):
            if name not in items:
                raise InputError(f"report.json has no spec item for row {name}")
            item = items[name]
            if "pending" in item:
                status += ", open in signoff/pending"
            elif item["status"] != "pass":
                status += f" ({item.get('text', item['status'])})"
        limit = with_unit(line["Limit"], unit) if line["Limit"] else "none"
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + f" | {status} | {source} |")
    return lines


def table_of_figures(found, wanted, corners, samples):
    """Rows of figures by corner, each cell the value or, with samples, the range over a corner's runs."""
    lines = []
    for bench, name, about, unit in wanted:
        cells = []
        for corner in corners:
            runs = [(condition, figures[name]) for run_corner, condition, figures in found.get(bench, [])
                    if run_corner == corner and name in figures]
            plain = [value for condition, value in runs if not condition or (samples and condition.startswith("sample"))]
            parts = []
            if len(plain) == 1:
                parts.append(with_unit(number_text(plain[0]), unit))
            elif plain and min(plain) == max(plain):
                parts.append(f"{with_unit(number_text(plain[0]), unit)} over {len(plain)} runs")
            elif plain:
                parts.append(f"{number_text(min(plain))} to {with_unit(number_text(max(plain)), unit)} "
                             f"over {len(plain)} runs")
            parts += [f"{with_unit(number_text(value), unit)} at {condition}" for condition, value in runs
                      if condition and not condition.startswith("sample")]
            if not plain and not samples and any(condition.startswith("sample") for condition, _ in runs):
                parts.insert(0, "samples only")
            if not samples and any(run_corner == corner and not condition and name not in figures
                                   for run_corner, condition, figures in found.get(bench, [])):
                parts.insert(0, "not printed")
            cells.append("; ".join(parts))
        lines.append(f"| {about} | " + " | ".join(cells) + " |")
    return lines


def cpu_figures(found):
    wanted = set()
    for bench, runs in found.items():
        for _, _, figures in runs:
            wanted |= {(bench, name) for name in figures if cpu_name(name)}
    return [(bench, name, f"{bench}: {name}", "s") for bench, name in sorted(wanted)]


def design_figures(found, design):
    wanted = []
    for figure in design["figure"]:
        runs = found.get(figure["bench"])
        if not runs:
            raise InputError(f"no runs of bench {figure['bench']}, whose figure {figure['name']} the page shows")
        wanted.append((figure["bench"], figure["name"], figure["about"], figure.get("unit", "")))
    return wanted


def check_lines(report):
    lines = []
    for name, check in report["checks"].items():
        passed = sum(1 for item in check["items"] if item["status"] == "pass")
        failed = [item["name"] + (" (pending)" if "pending" in item else "") for item in check["items"]
                  if item["status"] != "pass"]
        lines.append(f"| {name} | {check['status']} | {passed} of {len(check['items'])} | {', '.join(failed)} |")
    return lines


def page(options):
    say(f"reading {options.run}")
    report = read_report(options.run / "report.json")
    table = read_table(options.run / "spec/table.md")
    values = read_values(options.run / "spec/values.csv")
    rows, corners = read_config(options.config)
    sources, tables = read_sources(options.sources)
    times = read_times(options.times)
    pending = read_pending(options.pending)
    found = printed_figures(options.run, corners)
    say(f"{len(rows)} rows, {sum(len(entries) for entries in values.values())} values, "
        f"{sum(len(runs) for runs in found.values())} run folders")

    heading = " | ".join(corners)
    rule = "|".join("---" for _ in corners)
    not_run = ", ".join(report["not_run"]) if report["not_run"] else "none"
    text = [
        "# Slarix results", "",
        f"Generated by `make results` (`benches/results_page.py`) from the sign-off run in `{options.run}` "
        "(`report.json`, `spec/table.md`, `spec/values.csv` and the run logs), the CI run's times in "
        f"`{options.times}`, the configuration `{options.config}`, the bench sources `{options.sources}` and "
        f"the open items in `{options.pending}`. Edit the generator or its inputs, never this page.", "",
        "## Run", "",
        "| Commit | Date | Cores | Wall time | CPU time (user and system) | Verdict |",
        "|---|---|---|---|---|---|",
        f"| {times['commit']} | {times['date']} | {times['cores']} | {times['wall_minutes']} min | "
        f"{times['cpu_minutes']} min | SIGNOFF {report['verdict']} |", "",
        f"Checks not run: {not_run}.", "",
        "## Specification rows", "",
        "Each row gives the figure at each corner, the worst of the mismatch samples where the row has them, "
        "and the figure at a moved temperature or supply beside its corner. The status is the sign-off run's.", "",
        f"| Row | Limit | {heading} | Status | Source |",
        f"|---|---|{rule}|---|---|",
        *spec_rows(rows, corners, table, values, report, sources), "",
        "## Open items", "",
        "These are the rows of `signoff/pending`. Keys with a colon are rows of the sign-off run, and the others "
        "are the project's own open items.", "",
        "| Key | Reason |", "|---|---|",
        *[f"| {key} | {reason} |" for key, reason in pending], "",
        *[line for table in tables for line in (
            f"## {table['title']}", "",
            table["text"].strip(), "",
            f"| Figure | {heading} |", f"|---|{rule}|",
            *table_of_figures(found, design_figures(found, table), corners, samples=False), "")],
        "## Bench CPU time", "",
        "Every figure that a bench prints under a name ending in `_cpu_s`, in seconds of CPU (user and system) "
        "of that bench's run. A cell with a range covers the runs of the mismatch samples, and the reruns "
        "of a fault are listed apart.", "",
        f"| Bench and figure | {heading} |", f"|---|{rule}|",
        *table_of_figures(found, cpu_figures(found), corners, samples=True), "",
        "## Checks", "",
        "| Check | Status | Items passed | Items not passed |", "|---|---|---|---|",
        *check_lines(report),
    ]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the results page from a signoff run")
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/signoff/slarix"))
    parser.add_argument("--times", type=pathlib.Path, default=pathlib.Path("build/ci_times.txt"))
    parser.add_argument("--config", type=pathlib.Path, default=pathlib.Path("signoff/slarix.toml"))
    parser.add_argument("--sources", type=pathlib.Path, default=pathlib.Path("benches/results_sources.toml"))
    parser.add_argument("--pending", type=pathlib.Path, default=pathlib.Path("signoff/pending"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/results.md"))
    options = parser.parse_args()

    try:
        text = page(options)
    except InputError as error:
        say(f"FAILED, no page written: {error}")
        return 1

    # Write beside the page and rename, so that a failure never leaves half a page
    options.out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=options.out.parent, prefix=".results.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.chmod(temporary, 0o644)
    os.replace(temporary, options.out)
    say(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
