#!/usr/bin/env python3
# Phase spacing by mismatch group

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_LIBRARY = PDK / "libs.tech/combined/sky130.lib.spice"
KIT_CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MEASURE = ROOT / "build/model/slarix-phases"

# Instances of each group, by block and name. The kit draws every device's
# mismatch from AGAUSS / sqrt(l w mult), and mult appears nowhere else in its
# models, so a device given mult = 1e12 keeps its draw but loses its mismatch.
GROUPS = {
    "ring_pair": {"ring": [r"xpair_\w+"]},
    "ring_loads": {"ring": [r"xdiode_\w+", r"xcross_\w+"]},
    "ring_tails": {"ring": [r"xtail", r"xmaster"]},
    "ring_bank": {"ring": [r"xcap\d", r"xswitch\d", r"xinv_\w+"]},
    "buffer_input": {"phasebuf": [r"xcoupl\w+", r"xfirst_\w+", r"xfeedback_\w+",
                                  r"xopen_\w+", r"xpark_\w+", r"xen_\w+"]},
    "buffer_drivers": {"phasebuf": [r"xrestore_\w+", r"xjoin_\w+", r"xdrive\w+", r"xtap\w+"]},
    # parts of buffer_input
    "buffer_inverters": {"phasebuf": [r"xfirst_\w+"]},
    "buffer_enable": {"phasebuf": [r"xopen_\w+", r"xpark_\w+", r"xen_\w+"]},
    "buffer_passives": {"phasebuf": [r"xcoupl\w+", r"xfeedback_\w+"]},
}
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+")


class BenchFailure(Exception):
    pass


def say(text):
    print(f"phase_groups: {text}", file=sys.stderr, flush=True)


def kit_section(path, name):
    """The lines of a section of the kit's library, with its calls written out."""
    text = path.read_text()
    body = re.search(rf"(?ms)^\.lib {name}[ \t]*$(.*?)^\.endl", text)[1]
    lines = []
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += kit_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            lines.append(f".include {path.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def masked_block(name, kept, path=None):
    """The block with every kit device outside the kept patterns stripped of mismatch."""
    lines = []
    matched = set()
    for line in (path or ROOT / f"blocks/{name}.spice").read_text().split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and any(KIT_DEVICE.fullmatch(word) for word in words):
            hits = [pattern for pattern in kept if re.fullmatch(pattern, words[0].lower())]
            matched.update(hits)
            if not hits:
                line += " mult=1e12"
        lines.append(line)

    # refuse a group pattern that names no device, which would give a spread of zero
    for pattern in kept:
        if pattern not in matched:
            raise BenchFailure(f"pattern {pattern} matches no device of {name}")
    return "\n".join(lines)


def kit_cell(name):
    return re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", KIT_CELLS.read_text())[0]


def bench_netlist(quiet_bench):
    """The phases bench's circuit, without its control section."""
    text = (ROOT / "benches/phases.sp").read_text()
    body = text[text.index("\n") + 1:text.index(".control")]
    # Inline the shared set-up, so that the quiet bench can reach its clock devices
    setup = (ROOT / "benches/ring_setup.spice").read_text()
    setup = setup.replace(".include spine.spice", f".include {ROOT / 'benches/spine.spice'}")
    body = body.replace(".include ring_setup.spice", setup)
    if quiet_bench:
        body = re.sub(r"(?m)^(xclk[np] .*)$", r"\1 mult=1e12", body)
    return body


def control(band, vctrl, step):
    bits = [(band >> k) & 1 for k in range(5)]
    lines = [".control", "set num_threads=1"]
    lines += [f"alter vband{k} dc = {bit * 1.8}" for k, bit in enumerate(bits)]
    lines += [f"alter vcontrol dc = {vctrl}", f"tran 100p 42n 29n {step}"]
    lines += [f"let phase{k} = v(out{k})" for k in range(8)]
    lines += [f"let ring{k} = v(p{k}) - v(p{(k + 4) % 8})" for k in range(8)]
    lines += ["set wr_vecnames", "set wr_singlescale",
              "wrdata phases.dat " + " ".join([f"phase{k}" for k in range(8)] + [f"ring{k}" for k in range(8)]),
              ".endc"]
    return "\n".join(lines)


def run(folder, group, seed, band, vctrl, phasebuf, tolerance):
    folder.mkdir(parents=True, exist_ok=True)
    kept = {"ring": [], "phasebuf": []}
    if group == "all":
        kept = {"ring": [r"x\w+"], "phasebuf": [r"x\w+"]}
    elif group != "none":
        for block, patterns in GROUPS[group].items():
            kept[block] = patterns
    deck = [
        f"* phases at tt, mismatch in {group}, seed {seed}",
        *kit_section(KIT_LIBRARY, "tt_mm"),
        f".option seed={seed}",
        ".temp 27",
        ".param vdd=1.8",
        kit_cell("sky130_fd_sc_hd__buf_2"),
        # The bias and the converter feed every cell alike, so their mismatch moves the
        # frequency and not the spacing, and is left out
        masked_block("bias", []),
        masked_block("v2i", []),
        masked_block("ring", kept["ring"]),
        masked_block("phasebuf", kept["phasebuf"], phasebuf),
        bench_netlist(quiet_bench=group != "all"),
        control(band, vctrl, "20p"),
        ".end",
    ]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small", text):
        raise BenchFailure(f"ngspice failed in {folder} (exit {done.returncode})")
    measured = subprocess.run([str(MEASURE), "--vdd", "1.8", "--ring", "ring", "--tolerance-pct", str(tolerance),
                               str(folder / "phases.dat")], capture_output=True, text=True)
    if measured.returncode != 0:
        raise BenchFailure(f"slarix-phases failed in {folder}: {measured.stderr.strip().splitlines()[-1]}")
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", measured.stdout))
    return [float(figures[f"spacing{k}_error_ps"]) for k in range(8)], float(figures["ring_spacing_error_ps"])


def main():
    parser = argparse.ArgumentParser(description="phase spacing at tt with mismatch in one device group at a time")
    parser.add_argument("--seeds", type=int, default=8, help="seeds 1 to N")
    parser.add_argument("--band", type=int, required=True, help="band word of the nominal tt run")
    parser.add_argument("--vctrl", type=float, required=True, help="vctrl of the nominal tt run")
    parser.add_argument("--groups", default=",".join(["all", *GROUPS]), help="comma-separated groups, or all")
    parser.add_argument("--phasebuf", type=pathlib.Path, help="another phase buffer netlist to try in place of the block's")
    parser.add_argument("--tolerance-pct", type=float, default=2.0,
                        help="largest frequency offset from 800 MHz at the fixed band and vctrl")
    parser.add_argument("--out", default=str(ROOT / "build/phase_groups"))
    arguments = parser.parse_args()

    if not MEASURE.exists():
        raise SystemExit(f"phase_groups: {MEASURE} is missing; run make build")
    for group in arguments.groups.split(","):
        if group not in GROUPS and group not in ("all", "none"):
            raise SystemExit(f"phase_groups: unknown group {group}")

    # Run each group and seed
    results = {}
    failures = 0
    for group in arguments.groups.split(","):
        errors = []
        # Without mismatch every seed gives the same circuit
        for seed in range(1, 2 if group == "none" else arguments.seeds + 1):
            try:
                spacings, ring = run(pathlib.Path(arguments.out) / group / f"seed{seed}", group, seed,
                                     arguments.band, arguments.vctrl, arguments.phasebuf,
                                     arguments.tolerance_pct)
            except BenchFailure as failure:
                say(f"{group} seed {seed}: FAILED, {failure}")
                failures += 1
                continue
            worst = max(abs(value) for value in spacings)
            say(f"{group} seed {seed}: worst {worst:.2f} ps, ring nodes {ring:.2f} ps")
            errors.append(spacings)
        results[group] = errors

    # Report the spread of each group about the run without mismatch
    if "none" not in results or not results["none"]:
        raise SystemExit("phase_groups: the group none gives the spacing without mismatch and must run")
    baseline = results["none"][0]
    variances = {}
    for group, errors in results.items():
        if group == "none" or not errors:
            continue
        values = [value - base for sample in errors for value, base in zip(sample, baseline)]
        variances[group] = sum(value * value for value in values) / len(values)
        worst = max(max(abs(value) for value in sample) for sample in errors)
        print(f"{group}_rms_ps = {variances[group] ** 0.5:.3f}")
        print(f"{group}_worst_ps = {worst:.3f}")
        print(f"{group}_samples = {len(errors)}")
    groups = [group for group in variances if group != "all" and not group.startswith("buffer_") or group in ("buffer_input", "buffer_drivers")]
    total = sum(variances[group] for group in groups)
    for group in groups:
        print(f"{group}_share_pct = {100 * variances[group] / total:.1f}")
    if failures:
        raise SystemExit(f"phase_groups: {failures} runs failed")


if __name__ == "__main__":
    main()
