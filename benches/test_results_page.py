#!/usr/bin/env python3
# Results page tests

import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/results"
GENERATOR = ROOT / "benches/results_page.py"
OLD_PAGE = "# page from an earlier run\n"


def run(case, out):
    arguments = ["--run", "run", "--times", "ci_times.txt", "--config", "slarix.toml", "--sources", "sources.toml",
                 "--pending", "pending", "--out", str(out)]
    return subprocess.run([sys.executable, str(GENERATOR), *arguments], cwd=case, capture_output=True, text=True)


def edit(path, old, new):
    text = path.read_text()
    if old not in text:
        raise SystemExit(f"test_results_page: the case has no '{old}' in {path.name}")
    path.write_text(text.replace(old, new, 1))


# Broken inputs, each applied to a fresh copy of the case
BROKEN = {
    "values.csv missing": lambda case: (case / "run/spec/values.csv").unlink(),
    "report.json missing": lambda case: (case / "run/report.json").unlink(),
    "no spec check in report.json": lambda case: edit(case / "run/report.json", '"spec": {', '"spec_gone": {'),
    "report.json cut short": lambda case: (case / "run/report.json").write_text(
        (case / "run/report.json").read_text()[:400]),
    "garbled table.md row": lambda case: edit(case / "run/spec/table.md", "| precharge_cold |", "precharge_cold |"),
    "values.csv row short of a column": lambda case: edit(case / "run/spec/values.csv", ",1.2966,mV,schematic",
                                                          ",1.2966,mV"),
    "values.csv figure not a number": lambda case: edit(case / "run/spec/values.csv", ",0.1346,", ",0.13x6,"),
    "CPU time missing from ci_times.txt": lambda case: edit(case / "ci_times.txt", "cpu_minutes = 0.25\n", ""),
    "unparsed line in ci_times.txt": lambda case: edit(case / "ci_times.txt", "cores = 1", "cores: 1"),
    "unparsed CPU line in a log": lambda case: edit(case / "run/spec/tail_startup/tt/run.log",
                                                     "tail_startup_cpu_s = ", "tail_startup_cpu_s = about "),
    "design figure's bench with no runs": lambda case: shutil.rmtree(case / "run/spec/tail_startup"),
    "unparsed line in pending": lambda case: edit(case / "pending", "layout_ring ", "layout_ring_without_reason\n"),
    "run folder of no corner": lambda case: (case / "run/spec/tail_startup/tt").rename(case / "run/spec/tail_startup/typical"),
    "bench with no source": lambda case: edit(case / "sources.toml", "[bench.reset]", "[bench.reset_gone]"),
    "table.md and configuration differ": lambda case: edit(case / "slarix.toml", 'name = "precharge_cold"',
                                                           'name = "precharge_frozen"'),
    "extra table without its text": lambda case: (case / "sources.toml").write_text(
        (case / "sources.toml").read_text() + EXTRA_TABLE.replace('text = "Block figures."\n', "")),
}

EXTRA_TABLE = """
[[table]]
title = "Bias figures"
text = "Block figures."

[[table.figure]]
bench = "bias_hold"
name = "vmid_v"
about = "vmid again"
unit = "V"
"""


def main():
    failures = 0
    with tempfile.TemporaryDirectory() as scratch:
        scratch = pathlib.Path(scratch)

        # Known page
        done = run(CASE, scratch / "page.md")
        expected = (CASE / "expected.md").read_text()
        if done.returncode != 0 or (scratch / "page.md").read_text() != expected:
            print(f"test_results_page: FAIL known page (status {done.returncode})\n{done.stderr}", flush=True)
            failures += 1
        else:
            print("test_results_page: ok   known page", flush=True)

        # A run that printed no design figure, as a failed run does, still gets its page
        case = scratch / "case"
        shutil.copytree(CASE, case)
        edit(case / "run/spec/bias_hold/ff_cold/run.log", "vmid_v = ", "vmid_volts = ")
        done = run(case, scratch / "page.md")
        if done.returncode == 0 and "| vmid | 0.8444 V | 0.7965 V; 0.798 V at temp=-40 | not printed |" in (
                scratch / "page.md").read_text():
            print("test_results_page: ok   design figure missing from a run, printed as such", flush=True)
        else:
            print(f"test_results_page: FAIL design figure missing from a run (status {done.returncode})", flush=True)
            failures += 1

        # A second table of figures follows the design table, with its moved runs
        case = scratch / "extra"
        shutil.copytree(CASE, case)
        (case / "sources.toml").write_text((case / "sources.toml").read_text() + EXTRA_TABLE)
        done = run(case, scratch / "extra.md")
        text = (scratch / "extra.md").read_text() if done.returncode == 0 else ""
        if "## Bias figures\n\nBlock figures.\n" in text and "| vmid again | 0.8444 V | 0.7965 V; 0.798 V at temp=-40 |" in text:
            print("test_results_page: ok   extra table of figures", flush=True)
        else:
            print(f"test_results_page: FAIL extra table of figures (status {done.returncode})", flush=True)
            failures += 1

        # Broken inputs fail and leave the earlier page alone
        for name, breaking in BROKEN.items():
            case = scratch / "case"
            shutil.rmtree(case, ignore_errors=True)
            shutil.copytree(CASE, case)
            breaking(case)
            page = scratch / "old.md"
            page.write_text(OLD_PAGE)
            done = run(case, page)
            message = done.stderr.strip().splitlines()[-1] if done.stderr.strip() else ""
            if done.returncode != 0 and "FAILED" in message and page.read_text() == OLD_PAGE:
                print(f"test_results_page: ok   {name} ({message})", flush=True)
            else:
                print(f"test_results_page: FAIL {name} (status {done.returncode}, '{message}')", flush=True)
                failures += 1

    print(f"test_results_page: {2 + len(BROKEN) - failures} passed, {failures} failed", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
