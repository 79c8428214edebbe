#!/usr/bin/env python3
# Slarix loop bench

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MEASURE = ROOT / "build/model/slarix-measure"
COSIM = ROOT / "build/cosim/ctrl_cosim.so"

REF_FREQUENCY = 50e6
REF_PERIOD = 1 / REF_FREQUENCY
REF_EDGE = 100e-12
FIRST_EDGE = 5e-9
RESET_RELEASE = 100e-9
RATIO = 16
PHASE_STEP = -2e-9
SUPPLIES = ["logic", "bias", "pfd", "pump", "osc", "buf", "div"]

# The logic enables the bias on reference edge 7, precharges for 64 cycles, starts the ring
# on edge 71, drops div_en on edge 75, restarts the divider on edge 76 and enables the pump
# on edge 77. From edge 77 on the reference comes 2 ns early, so the loop starts with the
# reference leading, and the run checks that the pump followed that edge.
PUMP_EDGE = 77
SETTLED_CYCLES = 35

# The band that the search leaves at each corner (highest not counting fast at vmid),
# from benches/ring.sp. The bench checks that the band still sits within one step below
# the fast count, and searches at a corner that is not listed.
PRESET_BANDS = {"tt": 28, "ss_hot": 30}
BAND_STEP_LIMIT = 0.08


class BenchError(Exception):
    pass


def say(text):
    print(f"slarix_bench: {text}", file=sys.stderr, flush=True)


def corner():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run this bench through signoff ({', '.join(missing)} unset)")
    return {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ["SIGNOFF_CORNER"],
    }


def kit_cells(netlist, top):
    """Subcircuits of kit cells that the top uses and the block netlist lacks."""
    have = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text()))
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", top.read_text())) - have
    text = KIT_CELLS.read_text()
    found = []
    for name in sorted(wanted):
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not match:
            raise BenchError(f"kit cell {name} not found in {KIT_CELLS}")
        found.append(match.group(0))
    return "\n\n".join(found) + "\n"


def run_spice(deck, folder, name, cosim=False, may_fail=()):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    environment = dict(os.environ)
    if cosim:
        # d_cosim hands a bare file name to dlopen
        environment["LD_LIBRARY_PATH"] = f"{COSIM.parent}:{environment.get('LD_LIBRARY_PATH', '')}"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if re.search(r"(?i)\bmeas\b.*\bfailed", line)
              and not any(re.search(rf"(?i)\bmeas\w*\s+tran\s+{word}\b", line) for word in may_fail)]
    errors = [line for line in text.splitlines() if re.match(r"(?i)^\s*error\b", line) and "measure" not in line.lower()
              or "simulation(s) aborted" in line] + failed
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {path} (exit {done.returncode}): {errors[:3]}")
    return text


def figure(text, name):
    match = re.search(rf"(?im)^{name}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    return float(match.group(1))


def preamble(site, extra):
    return "\n".join([
        f".include {site['header']}",
        f".include {site['netlist']}",
        f".include {extra}",
        f".include {ROOT / 'blocks/slarix.spice'}",
        f".include {ROOT / 'benches/spine.spice'}",
        # A trtol of 20 cut a band deck from 63 to 26 steps a nanosecond and moved its
        # frequency by 0.4 %; the whole loop still takes about 160 steps an output cycle.
        ".option method=trap klu trtol=20",
        *(f"vsup_{group} vdd_{group} 0 {{vdd}}" for group in SUPPLIES),
        "xspine0 ph0 spine", "xspine1 ph1 spine", "xspine2 ph2 spine", "xspine3 ph3 spine",
        "xspine4 ph4 spine", "xspine5 ph5 spine", "xspine6 ph6 spine", "xspine7 ph7 spine",
        "",
    ])


TOP = ("xtop vdd_logic vdd_bias vdd_pfd vdd_pump vdd_osc vdd_buf vdd_div 0 ref_in band0 band1 band2 band3 band4 sel0 sel1 sel2\n"
       "+ cnt_sel hold pump_en bias_en osc_en div_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 refclk cntclk inwin vctrl slarix\n")


def band_frequency(site, extra, band):
    """Output frequency at one band with the control voltage held at vmid."""
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    levels |= {"sel0": 0, "sel1": 1, "sel2": 1, "cnt_sel": 0, "hold": 1, "pump_en": 0, "bias_en": 1, "osc_en": 1, "div_en": 0}
    sources = "\n".join(f"vctl_{name} {name} 0 {'{vdd}' if level else '0'}" for name, level in levels.items())
    deck = "\n".join([
        f"Slarix ring at band {band}",
        preamble(site, extra),
        sources,
        "vref ref_in 0 0",
        TOP,
        # Start the ring from an unbalanced state, because ngspice's devices are silent
        ".ic v(xtop.p0)={vdd} v(xtop.p4)={vdd*0.5}",
        ".control",
        "set num_threads=1",
        "tran 10p 80n 0 20p",
        f"meas tran first when v(ph0)={site['vdd'] / 2} rise=15",
        f"meas tran last when v(ph0)={site['vdd'] / 2} rise=30",
        "let band_mhz = 15/(last-first)/1e6",
        "print band_mhz",
        ".endc",
        ".end",
        "",
    ])
    text = run_spice(deck, site["dir"], f"band{band:02d}")
    return figure(text, "band_mhz")


def preset_band(site, extra):
    """The band that the search would pick: the highest one not counting fast at vmid."""
    target = RATIO * REF_FREQUENCY
    measured = {}

    def fast(band):
        if band not in measured:
            measured[band] = band_frequency(site, extra, band)
            say(f"band {band}: {measured[band]:.1f} MHz at vmid")
        return int(64 * measured[band] * 1e6 / target) > 64

    word = 16
    for step in (8, 4, 2, 1):
        word += -step if fast(word) else step
    if fast(word):
        word -= 1
    if word == 0 and fast(0):
        raise BenchError("band 0 counts fast at vmid: the target lies below the ring's range")
    if word == 31 and not fast(31):
        raise BenchError("band 31 counts slow at vmid: the target lies above the ring's range")
    return word, measured


def reference_pwl(vdd, stop):
    points = ["0 0"]
    edge = 0
    while True:
        start = FIRST_EDGE + edge * REF_PERIOD + (PHASE_STEP if edge >= PUMP_EDGE else 0)
        if start > stop:
            break
        fall = start + REF_PERIOD / 2
        points += [f"{start:.6e} 0", f"{start + REF_EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + REF_EDGE:.6e} 0"]
        edge += 1
    lines, row = [], []
    for point in points:
        row.append(point)
        if len(row) == 6:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    return "vref_source ref_source 0 pwl(\n" + "\n".join(lines) + ")\n"


def host_writes(band):
    """Reset, then a write of BAND with override on one reference edge."""
    write = FIRST_EDGE + 15 * REF_PERIOD
    word = 0x80 | band
    lines = [f"vhost_rst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 1e-10:.4e} {{vdd}})",
             f"vhost_we we 0 pwl(0 0 {write - 5e-9:.4e} 0 {write - 4.9e-9:.4e} {{vdd}} {write + 5e-9:.4e} {{vdd}} {write + 5.1e-9:.4e} 0)"]
    for bit, level in zip(range(3, -1, -1), (0, 0, 1, 0)):
        lines.append(f"vhost_a{bit} a{bit} 0 {'{vdd}' if level else '0'}")
    for bit in range(7, -1, -1):
        lines.append(f"vhost_d{bit} d{bit} 0 {'{vdd}' if (word >> bit) & 1 else '0'}")
    return "\n".join(lines) + "\n"


def loop_deck(site, extra, band, stop):
    kick = FIRST_EDGE + (PUMP_EDGE - 6) * REF_PERIOD + 5e-9
    logic_in = "refclk cntclk inwin rst_n we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0"
    logic_out = "band4 band3 band2 band1 band0 sel2 sel1 sel0 cnt_sel hold pump_en bias_en osc_en div_en lock lol cal_fail"
    digital_in = " ".join(f"{name}_d" for name in logic_in.split())
    digital_out = " ".join(f"{name}_d" for name in logic_out.split())
    saved = ["refclk", "xtop.divclk_b", "xspine0.s4", "vctrl", "inwin", "pump_en", "div_en", "hold", "lock",
             *(f"vdd_{group}" for group in SUPPLIES), *(f"vsup_{group}#branch" for group in SUPPLIES)]
    return "\n".join([
        "Slarix transistor loop",
        preamble(site, extra),
        "* reference through 50 ohm with 100 ps edges",
        reference_pwl(site["vdd"], stop),
        "rref_source ref_source ref_in 50",
        "* host",
        host_writes(band),
        "* control logic in cosimulation",
        f"aadc [{logic_in}]\n+ [{digital_in}] to_logic",
        ".model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)",
        f"actrl [{digital_in}]\n+ [{digital_out}] ctrl",
        f'.model ctrl d_cosim(simulation="{COSIM.name}" delay=100p)',
        f"adac [{digital_out}]\n+ [{logic_out}] to_volts",
        ".model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)",
        TOP,
        # Kick the ring when it is enabled, because ngspice's devices are silent and a
        # balanced ring would never start. It stands in for device noise only.
        f"ikick xtop.p4 xtop.p0 pwl(0 0 {kick:.6e} 0 {kick + 5e-11:.6e} 20u {kick + 1.5e-10:.6e} 20u {kick + 2e-10:.6e} 0)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"save {' '.join(f'v({name})' if '#' not in name else name for name in saved)}",
        # Let the step follow the circuit, so the quiet precharge costs little; the run
        # reports how many steps each output cycle got in the settled window.
        f"tran 1n {stop:.4e}",
        f"wrdata loop.dat {' '.join(f'v({name})' if '#' not in name else name for name in saved)}",
        f"meas tran pump_on when v(pump_en)={site['vdd'] / 2} rise=1",
        f"meas tran lock_at when v(lock)={site['vdd'] / 2} rise=1",
        ".endc",
        ".end",
        "",
    ])


def loop(site, whole_deck_corners):
    if site["name"] not in whole_deck_corners:
        raise BenchError(f"the whole transistor loop is not run at {site['name']} here: it needs about 90 minutes at tt "
                         "(5 s of CPU for each nanosecond with the ring running), and the split run that takes its place "
                         "(behavioural oscillator and dividers, then ten cycles on transistors) is not built yet")
    for path in (MEASURE, COSIM):
        if not path.exists():
            raise BenchError(f"{path} is missing: run 'make build' first")
    extra = site["dir"] / "kit_cells.spice"
    extra.write_text(kit_cells(site["netlist"], ROOT / "blocks/slarix.spice"))

    band = PRESET_BANDS.get(site["name"])
    if band is None:
        say(f"corner {site['name']}: no preset band listed, searching at vmid")
        band, measured = preset_band(site, extra)
        frequency = measured[band]
    else:
        frequency = band_frequency(site, extra, band)
        limit = RATIO * REF_FREQUENCY * 65 / 64 / 1e6
        if not limit / (1 + BAND_STEP_LIMIT) < frequency <= limit:
            raise BenchError(f"preset band {band} runs at {frequency:.1f} MHz at vmid, outside the one band step below "
                             f"{limit:.1f} MHz that the search would leave")
    say(f"preset band {band} ({frequency:.1f} MHz at vmid)")
    print(f"preset_band = {band}")
    print(f"preset_band_mhz = {frequency:.2f}")

    stop = FIRST_EDGE + PHASE_STEP + (PUMP_EDGE + SETTLED_CYCLES) * REF_PERIOD
    say(f"running the transistor loop to {stop * 1e6:.2f} us")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # The lock flag needs 64 in-window cycles, which a short settling run may not reach
    text = run_spice(loop_deck(site, extra, band, stop), site["dir"], "loop", cosim=True, may_fail=("lock_at",))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop_cpu_s = {after.ru_utime - before.ru_utime:.1f}")

    pump_on = figure(text, "pump_on")
    edge = FIRST_EDGE + PUMP_EDGE * REF_PERIOD + PHASE_STEP
    if not edge < pump_on < edge + REF_PERIOD / 4:
        raise BenchError(f"the pump came on at {pump_on * 1e9:.2f} ns, not just after reference edge {PUMP_EDGE} at {edge * 1e9:.2f} ns")
    lock_at = re.search(r"(?im)^lock_at\s*=\s*([-+0-9.eE]+)", text)
    if lock_at:
        print(f"lock_flag_us = {float(lock_at.group(1)) * 1e6:.3f}")
    else:
        say("the logic did not declare lock within the run")

    data = site["dir"] / "loop.dat"
    window = 20 * REF_PERIOD
    with open(data) as rows:
        next(rows)
        steps = sum(1 for row in rows if float(row.split(None, 1)[0]) > stop - window)
    print(f"steps_per_output_cycle = {steps / (20 * RATIO):.1f}")

    # Compare the last 10 cycles with the last 20 to show whether the error has settled
    earlier = subprocess.run([str(MEASURE), "--vdd", str(site["vdd"]), "--singlescale", "--ref", "v(refclk)",
                              "--div", "v(xtop.divclk_b)", "--cycles", "10", str(data)], capture_output=True, text=True)
    if earlier.returncode != 0:
        raise BenchError(f"slarix-measure failed: {earlier.stderr.strip()}")
    mean10 = re.search(r"(?m)^mean_offset_ps = (\S+)", earlier.stdout)
    if not mean10:
        raise BenchError("slarix-measure printed no mean_offset_ps")
    print(f"mean_offset_10_ps = {float(mean10.group(1)):.2f}")

    command = [str(MEASURE), "--vdd", str(site["vdd"]), "--singlescale",
               "--ref", "v(refclk)", "--div", "v(xtop.divclk_b)", "--clock", "v(xspine0.s4)",
               "--cycles", "20", "--spur-cycles", "20"]
    # Leave out the control drivers, which are static in lock and draw only leakage, so the
    # measurement would refuse them as a supply that delivers no power
    for group in SUPPLIES[1:]:
        command += ["--supply", f"{group}:v(vdd_{group}):vsup_{group}#branch"]
    command.append(str(data))
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"slarix-measure failed: {done.stderr.strip()}")
    print(done.stdout, end="")


def main():
    parser = argparse.ArgumentParser(description="Slarix loop bench, run by signoff")
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--whole-deck", default="", help="corners, with commas between them, at which to run the whole transistor deck")
    options = parser.parse_args()
    try:
        loop(corner(), [name for name in options.whole_deck.split(",") if name])
    except BenchError as error:
        print(f"slarix_bench: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
