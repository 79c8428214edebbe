#!/usr/bin/env python3
# Slarix loop and model benches

import argparse
import concurrent.futures
import datetime
import math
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
WHOLE_DECK_CYCLES = 100

# The band that the search leaves at each corner (highest not counting fast at vmid),
# from the ring bench's preset_band through signoff sim. The bench checks that the band
# still sits within one step below the fast count, and searches at a corner that is not listed.
PRESET_BANDS = {"tt": 26, "ss_hot": 28, "ff_cold": 17}
BAND_STEP_LIMIT = 0.08

# Split run. The fit runs one deck at each control level, side by side: vmid, 0.15 V above, 0.15 V
# below and 0.35 V above. Each deck holds vctrl from its operating point, so the converter needs no
# time to follow a step, and only the vmid deck releases the divider, once the ring has started. The
# settling run's parabola takes the first three points; the model's ring table takes all four,
# because after the phase step vctrl rises about 0.13 V above its settled level (0.12 V above vmid
# at ss_hot), past vmid + 0.15 V where a three-point table ends.
FIT_OFFSETS = [0.0, 0.15, -0.15, 0.35]
FIT_PARABOLA = 3
FIT_PERIODS = 16
FIT_ENABLE = 25e-9
FIT_VMID_START = 30e-9
FIT_VMID_STOP = 80e-9
FIT_START = 12e-9
FIT_STOP = 38e-9
# The filter's zero near 440 kHz leaves a tail of about 0.4 us after the pull-in, so a preset band
# 3 % below 800 MHz (ss_hot) enters the lock window about 20 cycles after closure, and the lock flag
# needs 64 more. 80 cycles missed the flag at ss_hot and ff_cold in CI.
SETTLE_RUN_CYCLES = 130
# The settling run precharges at a trtol of 20 and drops to ngspice's 1 for XSPICE decks a cycle
# before the logic starts the ring on edge 71, so the ring starts, the divider restarts and the loop
# closes and settles at the tight step control (doc/failures/loop-settling-wander.md). The loose
# precharge took a sixth of the run's Newton iterations off and moved no offset by 0.01 ps at tt
# (doc/failures/loop-settling-speed.md).
SETTLE_PRECHARGE_TRTOL = 20
SETTLE_SWITCH = FIRST_EDGE + (PUMP_EDGE - 7) * REF_PERIOD - REF_PERIOD / 4
SETTLE_EDGES = "vco_edges.txt"
SETTLE_MEASURE_CYCLES = 20
SEGMENT_ENABLE = 20e-9
SEGMENT_LOCKED_EDGES = 3
SEGMENT_STEP_EDGES = 10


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
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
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


def preamble(site, extra, top=ROOT / "blocks/slarix.spice", spines=True):
    lines = [
        f".include {site['header']}",
        f".include {site['netlist']}",
        f".include {extra}",
        f".include {top}",
        f".include {ROOT / 'benches/spine.spice'}",
        # A trtol of 20 cut a band deck from 63 to 26 steps a nanosecond and moved its
        # frequency by 0.4 %. ngspice replaces it with 1 in a deck with XSPICE devices
        # unless the control section sets xtrtol.
        ".option method=trap klu trtol=20",
        *(f"vsup_{group} vdd_{group} 0 {{vdd}}" for group in SUPPLIES),
    ]
    if spines:
        lines += [f"xspine{k} ph{k} spine" for k in range(8)]
    return "\n".join(lines + [""])


def transient(site, stop):
    """The transient line of the decks that run the ring on transistors."""
    # Below 0 C a step over about 20 ps that spans a slow edge still fails Newton now and
    # then, and each failure costs 100 iterations. In the 80 ns ff_cold fit deck at vmid
    # (phase buffers' nfets at L 0.18) no cap gave 1168 rejected points, 62100 iterations
    # and 272 s of CPU, a 20 ps cap 1, 24500 and 140 s, a 15 ps cap none, 27100 and 156 s,
    # with the ring at 788.09, 787.86 and 788.19 MHz. With the buffers' nfets at L 0.15 the
    # cap had to be 10 ps (214 s there).
    if site["temp"] < 0:
        return f"tran 1n {stop:.4e} 0 20p"
    return f"tran 1n {stop:.4e}"


def control_sources(band, **levels):
    """Static control levels for a deck that runs without the logic."""
    values = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    values |= {"sel0": 0, "sel1": 1, "sel2": 1, "cnt_sel": 0, "hold": 0, "pump_en": 0, "bias_en": 1, "osc_en": 1, "div_en": 0}
    values |= levels
    return "\n".join(f"vctl_{name} {name} 0 {'{vdd}' if level else '0'}" for name, level in values.items() if level is not None)


TOP = ("xtop vdd_logic vdd_bias vdd_pfd vdd_pump vdd_osc vdd_buf vdd_div 0 ref_in band0 band1 band2 band3 band4 sel0 sel1 sel2\n"
       "+ cnt_sel hold pump_en bias_en osc_en div_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 refclk cntclk inwin vctrl slarix\n")


def band_frequency(site, extra, band):
    """Output frequency at one band with the control voltage held at vmid."""
    sources = control_sources(band, hold=1)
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


def logic_lines():
    """The control logic in cosimulation, with its bridges."""
    logic_in = "refclk cntclk inwin rst_n we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0"
    logic_out = "band4 band3 band2 band1 band0 sel2 sel1 sel0 cnt_sel hold pump_en bias_en osc_en div_en lock lol cal_fail"
    digital_in = " ".join(f"{name}_d" for name in logic_in.split())
    digital_out = " ".join(f"{name}_d" for name in logic_out.split())
    return "\n".join([
        "* control logic in cosimulation",
        f"aadc [{logic_in}]\n+ [{digital_in}] to_logic",
        ".model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)",
        f"actrl [{digital_in}]\n+ [{digital_out}] ctrl",
        f'.model ctrl d_cosim(simulation="{COSIM.name}" delay=100p)',
        f"adac [{digital_out}]\n+ [{logic_out}] to_volts",
        ".model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)",
        "",
    ])


def closed_loop_sources(site, band, stop):
    """The stepped reference, the host's band write and the logic, for a loop run from reset."""
    return "\n".join([
        "* reference through 50 ohm with 100 ps edges",
        reference_pwl(site["vdd"], stop),
        "rref_source ref_source ref_in 50",
        "* host",
        host_writes(band),
        logic_lines(),
    ])


def loop_deck(site, extra, band, stop):
    kick = FIRST_EDGE + (PUMP_EDGE - 6) * REF_PERIOD + 5e-9
    saved = ["refclk", "xtop.divclk_b", "xspine0.s4", "vctrl", "inwin", "pump_en", "div_en", "hold", "lock",
             *(f"vdd_{group}" for group in SUPPLIES), *(f"vsup_{group}#branch" for group in SUPPLIES)]
    return "\n".join([
        "Slarix transistor loop",
        preamble(site, extra),
        closed_loop_sources(site, band, stop),
        TOP,
        # Kick the ring when it is enabled, because ngspice's devices are silent and a
        # balanced ring would never start. It stands in for device noise only.
        f"ikick xtop.p4 xtop.p0 pwl(0 0 {kick:.6e} 0 {kick + 5e-11:.6e} 20u {kick + 1.5e-10:.6e} 20u {kick + 2e-10:.6e} 0)",
        ".control",
        "set num_threads=1",
        # ngspice drops trtol to 1 for a deck with XSPICE devices unless xtrtol is set
        "set xtrtol=20",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"save {' '.join(f'v({name})' if '#' not in name else name for name in saved)}",
        # Let the step follow the circuit, so the quiet precharge costs little; the run
        # reports how many steps each output cycle got in the settled window.
        transient(site, stop),
        f"wrdata loop.dat {' '.join(f'v({name})' if '#' not in name else name for name in saved)}",
        f"meas tran pump_on when v(pump_en)={site['vdd'] / 2} rise=1",
        f"meas tran lock_at when v(lock)={site['vdd'] / 2} rise=1",
        ".endc",
        ".end",
        "",
    ])


def pwl_text(points):
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def fit_deck(site, extra, band, index):
    """One control level of the fit: the ring frequency there, and at vmid the divider's timing."""
    half = site["vdd"] / 2
    offset = FIT_OFFSETS[index]
    start, stop = (FIT_VMID_START, FIT_VMID_STOP) if index == 0 else (FIT_START, FIT_STOP)
    measures = [f"meas tran fit_first when v(xtop.tap0)={half} rise=1 from={start:.4e}",
                f"meas tran fit_last when v(xtop.tap0)={half} rise={FIT_PERIODS + 1} from={start:.4e}",
                f"let fit_mhz = {FIT_PERIODS}/(fit_last - fit_first)/1e6",
                f"meas tran vmid_v find v(xtop.vmid) at={start:.4e}",
                "print fit_mhz vmid_v"]
    enable = "vfit_enable div_en 0 0"
    if index == 0:
        enable = f"vfit_enable div_en 0 pwl(0 0 {FIT_ENABLE:.4e} 0 {FIT_ENABLE + 1e-10:.4e} {{vdd}})"
        # Find the divider's delay from the tap edge before each divided edge, and the number
        # of tap edges from the enable to the first divided edge
        measures += [
            f"meas tran enable_at when v(xtop.div_en_d)={half} rise=1",
            f"meas tran divided_first when v(xtop.divclk)={half} rise=1 from={FIT_ENABLE:.4e}",
            f"meas tran divided_second when v(xtop.divclk)={half} rise=2 from={FIT_ENABLE:.4e}",
            "let ring_period = 1/(fit_mhz*1e6)",
            "let divider_first_delay_ps = (divided_first - fit_first - ring_period*floor((divided_first - fit_first)/ring_period))*1e12",
            "let divider_delay_ps = (divided_second - fit_first - ring_period*floor((divided_second - fit_first)/ring_period))*1e12",
            "let divider_first_count = floor((divided_first - divider_first_delay_ps*1e-12 - enable_at)/ring_period) + 1",
            "let divider_ratio = (divided_second - divided_first)/ring_period",
            "print divider_first_delay_ps divider_delay_ps divider_first_count divider_ratio",
        ]
    deck = "\n".join([
        f"Slarix ring fit at band {band}, vctrl at vmid {offset:+.2f} V",
        preamble(site, extra),
        control_sources(band, div_en=None),
        enable,
        "vref ref_in 0 0",
        f"bfit vctrl 0 v = v(xtop.vmid) + {offset}",
        TOP,
        ".ic v(xtop.p0)={vdd} v(xtop.p4)={vdd*0.5}",
        ".control",
        "set num_threads=1",
        # The same step control as the loop decks, so that the fit matches the segment
        transient(site, stop),
        *measures,
        ".endc",
        ".end",
        "",
    ])
    return run_spice(deck, site["dir"], f"fit{index}")


def fit_blocks(site, extra, band):
    """Ring frequency at four control voltages and the divider's delay, on transistors."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(FIT_OFFSETS)) as pool:
        texts = list(pool.map(lambda index: fit_deck(site, extra, band, index), range(len(FIT_OFFSETS))))
    fit = {name: figure(texts[0], name) for name in
           ("vmid_v", "divider_first_delay_ps", "divider_delay_ps", "divider_first_count", "divider_ratio")}
    fit["volts"] = [figure(text, "vmid_v") + offset for text, offset in zip(texts, FIT_OFFSETS)]
    fit["mhz"] = [figure(text, "fit_mhz") for text in texts]
    if abs(fit["divider_ratio"] - RATIO) > 0.05:
        raise BenchError(f"the divider gave {fit['divider_ratio']:.2f} ring periods between its first two edges, not {RATIO}")
    if not 0 < fit["divider_delay_ps"] < 1e12 / (fit["mhz"][0] * 1e6):
        raise BenchError(f"divider delay {fit['divider_delay_ps']:.0f} ps lies outside one ring period")

    points = sorted(zip(fit["volts"], fit["mhz"]))
    if any(after[1] <= before[1] for before, after in zip(points, points[1:])):
        raise BenchError(f"the ring frequency does not rise with vctrl: {fit['mhz']} MHz at {fit['volts']} V")
    # Fit a parabola through vmid and 0.15 V either side
    low, middle, high = sorted(zip(fit["volts"][:FIT_PARABOLA], fit["mhz"][:FIT_PARABOLA]))
    step = middle[0] - low[0]
    fit["gain_mhz_per_v"] = (high[1] - low[1]) / (2 * step)
    fit["curvature_mhz_per_v2"] = (high[1] + low[1] - 2 * middle[1]) / (2 * step * step)
    fit["centre_v"] = middle[0]
    fit["centre_mhz"] = middle[1]
    return fit


def fitted_mhz(fit, volts):
    offset = volts - fit["centre_v"]
    return fit["centre_mhz"] + fit["gain_mhz_per_v"] * offset + fit["curvature_mhz_per_v2"] * offset * offset


def settle_top(site, fit):
    """The top netlist with the oscillator, its buffers and the divider replaced by fitted models."""
    text = (ROOT / "blocks/slarix.spice").read_text()
    replaced = re.compile(r"(?i)^\s*x(v2i|ring|pb\d|div)\s")
    lines = [line for line in text.splitlines() if not replaced.match(line)]
    if len(lines) != len(text.splitlines()) - 11:
        raise BenchError("the top netlist no longer has the converter, ring, eight buffers and divider where expected")
    text = "\n".join(lines)
    text = text.replace(".subckt slarix ", ".subckt slarix_settle ").replace(".ends slarix", ".ends slarix_settle")
    centre, gain, curve = fit["centre_v"], fit["gain_mhz_per_v"], fit["curvature_mhz_per_v2"]
    # Clamp vctrl near the control window, so the parabola stays positive while the filter
    # starts from 0 V
    model = "\n".join([
        "* fitted oscillator, tap 0 of the phase buffers",
        f"bvco vco_ghz vss v = ({fit['centre_mhz']:.6f} + {gain:.6f}*(min(max(v(vctrl), 0.35), 1.35) - {centre:.6f})",
        f"+ + {curve:.6f}*pwr(min(max(v(vctrl), 0.35), 1.35) - {centre:.6f}, 2))/1000",
        "aenable [osc_en_d div_en_d] [osc_run div_run] settle_bridge",
        "avco vco_ghz vco_free settle_vco",
        "agate [vco_free osc_run] vco settle_gate",
        "* fitted divider, held while div_en is low",
        "ahold div_run div_held settle_inverter",
        "apull one settle_pullup",
        "adiv [one] vco div_held [divided] settle_divider",
        # The spur is read from the oscillator's event node, not from tap0, whose 50 ps ramps the
        # steps often span. The analog copy stays because its breakpoints put a time point on each
        # edge, without which the fitted oscillator's edges moved by about 1 ps from cycle to cycle
        # (doc/failures/loop-settling-speed.md).
        "aout [vco divided divided] [tap0 divclk cntclk] settle_dac",
        ".ends slarix_settle",
    ])
    text = text.replace(".ends slarix_settle", model)
    path = site["dir"] / "slarix_settle.spice"
    path.write_text(text + "\n")

    # Count from the release as the transistor divider does, then every RATIO edges
    first = int(round(fit["divider_first_count"]))
    if not 1 <= first <= 2 * RATIO:
        raise BenchError(f"the divider's first edge came {first} ring edges after its enable")
    states = ["* divider states, written by the loop bench"]
    for state in range(first + RATIO):
        high = state >= first and state - first < RATIO // 2
        following = state + 1 if state + 1 < first + RATIO else first
        states.append(f"{state} {'1s' if high else '0s'} 1 -> {following}")
    (site["dir"] / "divider_states.txt").write_text("\n".join(states) + "\n")
    return path


def settle_models(fit):
    return "\n".join([
        ".model settle_bridge adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)",
        ".model settle_vco d_osc(cntl_array=[0 4] freq_array=[0 4e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)",
        ".model settle_gate d_and(rise_delay=1p fall_delay=1p)",
        ".model settle_inverter d_inverter(rise_delay=1p fall_delay=1p)",
        ".model settle_pullup d_pullup",
        f'.model settle_divider d_state(clk_delay={fit["divider_delay_ps"] * 1e-12:.4e} reset_delay=1p '
        'state_file="divider_states.txt" reset_state=0)',
        ".model settle_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)",
        "",
    ])


def settling_run(site, extra, band, fit):
    """The loop from reset with the fitted oscillator and divider and every other block on transistors."""
    half = site["vdd"] / 2
    stop = FIRST_EDGE + PHASE_STEP + (PUMP_EDGE + SETTLE_RUN_CYCLES) * REF_PERIOD
    top = settle_top(site, fit)
    saved = ["refclk", "xtop.divclk_b", "vctrl", "xtop.xfilter.zero", "ref_source", "inwin", "pump_en", "lock", "lol"]
    deck = "\n".join([
        "Slarix settling run with the fitted oscillator and divider",
        preamble(site, extra, top=top, spines=False),
        closed_loop_sources(site, band, stop),
        settle_models(fit),
        TOP.replace(" slarix\n", " slarix_settle\n"),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"save {' '.join(f'v({name})' for name in saved)}",
        # Precharge at a loose step control, then keep the truncation tolerance of 1 that ngspice
        # sets for XSPICE decks. At 20 the edge offsets wandered by 50 ps from cycle to cycle and
        # never settled (doc/failures/loop-settling-wander.md), and at 2 the mean offset moved by
        # 1.4 ps (doc/failures/loop-settling-speed.md).
        f"set xtrtol={SETTLE_PRECHARGE_TRTOL}",
        f"stop when time > {SETTLE_SWITCH:.4e}",
        f"tran 1n {stop:.4e}",
        "unset xtrtol",
        "delete all",
        "resume",
        f"eprint xtop.vco > {SETTLE_EDGES}",
        f"wrdata settle.dat {' '.join(f'v({name})' for name in saved)}",
        f"meas tran pump_on when v(pump_en)={half} rise=1",
        f"meas tran lock_at when v(lock)={half} rise=1",
        f"meas tran lost_at when v(lol)={half} rise=1",
        f"meas tran end_vctrl avg v(vctrl) from={stop - REF_PERIOD:.4e} to={stop:.4e}",
        f"meas tran end_zero avg v(xtop.xfilter.zero) from={stop - REF_PERIOD:.4e} to={stop:.4e}",
        "print end_vctrl end_zero",
        ".endc",
        ".end",
        "",
    ])
    # The lock flag must rise and loss of lock must not, so both measures may find nothing
    text = run_spice(deck, site["dir"], "settle", cosim=True, may_fail=("lock_at", "lost_at"))
    pump_on = figure(text, "pump_on")
    edge = FIRST_EDGE + PUMP_EDGE * REF_PERIOD + PHASE_STEP
    if not edge < pump_on < edge + REF_PERIOD / 4:
        raise BenchError(f"the pump came on at {pump_on * 1e9:.2f} ns, not just after reference edge {PUMP_EDGE} at {edge * 1e9:.2f} ns")
    settled = {name: figure(text, name) for name in ("end_vctrl", "end_zero")}
    # The delay of the reference buffer is the same on every edge, but one crossing read between
    # time points of 10 to 30 ps moves by about 1 ps with the steps, so take the mean over the
    # cycles of the offsets below
    data = read_wrdata(site["dir"] / "settle.dat")
    settled["reference_delay"] = buffer_delay(data["time"], data["v(ref_source)"], data["v(refclk)"], half, SETTLE_MEASURE_CYCLES)
    lock_at = re.search(r"(?im)^lock_at\s*=\s*([-+0-9.eE]+)", text)
    if not lock_at:
        raise BenchError(f"the logic did not declare lock within {SETTLE_RUN_CYCLES} cycles of closure")
    settled["lock_flag_us"] = float(lock_at.group(1)) * 1e6
    lost_at = re.search(r"(?im)^lost_at\s*=\s*([-+0-9.eE]+)", text)
    if lost_at:
        raise BenchError(f"the logic flagged loss of lock at {float(lost_at.group(1)) * 1e6:.3f} us")
    if not 0 < settled["reference_delay"] < 2e-9:
        raise BenchError(f"reference buffer delay of {settled['reference_delay'] * 1e12:.0f} ps")

    # Judge settling and measure over the last 20 cycles
    command = [str(MEASURE), "--vdd", str(site["vdd"]), "--ref", "v(refclk)", "--div", "v(xtop.divclk_b)",
               "--clock-events", str(site["dir"] / SETTLE_EDGES), "--cycles", str(SETTLE_MEASURE_CYCLES),
               "--spur-cycles", str(SETTLE_MEASURE_CYCLES), "--settle-cycles", "10", str(site["dir"] / "settle.dat")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"slarix-measure failed on the settling run: {done.stderr.strip()}")
    settled["figures"] = done.stdout
    settled["mean_offset"] = figure(done.stdout, "mean_offset_ps") * 1e-12
    return settled


def transistor_segment(site, extra, band, fit, settled, response):
    """Every block on transistors, started in lock from the settled state, then a phase step."""
    half = site["vdd"] / 2
    ring_mhz = fitted_mhz(fit, settled["end_vctrl"])
    ring_period = 1e-6 / ring_mhz
    divided_period = RATIO * ring_period
    # Stop after the second divided edge, then place the reference edges on the divided ones.
    # The ring's phase at the enable moves the first divided edge by up to one ring period.
    second = SEGMENT_ENABLE + (fit["divider_first_count"] + RATIO) * ring_period + fit["divider_delay_ps"] * 1e-12
    pause = second + 2 * ring_period + 1e-9
    edges = SEGMENT_LOCKED_EDGES + SEGMENT_STEP_EDGES
    stop = second + divided_period + (edges - 1) * REF_PERIOD + REF_PERIOD / 2 + 5e-9
    shift = settled["mean_offset"] + settled["reference_delay"]
    assignments = [
        f"meas tran segment_divided1 when v(xtop.divclk_b)={half} rise=1",
        f"meas tran segment_divided2 when v(xtop.divclk_b)={half} rise=2",
        f"let segment_first = 2*segment_divided2 - segment_divided1 - {shift:.6e} - {REF_EDGE / 2:.4e}",
    ]
    points = ["0 0"]
    for index in range(edges):
        late = PHASE_STEP if index >= SEGMENT_LOCKED_EDGES else 0.0
        assignments += [f"let edge{index}a = segment_first + {index * REF_PERIOD + late:.6e}",
                        f"let edge{index}b = edge{index}a + {REF_EDGE:.4e}",
                        f"let edge{index}c = edge{index}a + {REF_PERIOD / 2:.4e}",
                        f"let edge{index}d = edge{index}c + {REF_EDGE:.4e}"]
        points += [f"$&edge{index}a 0", f"$&edge{index}b {site['vdd']}", f"$&edge{index}c {site['vdd']}", f"$&edge{index}d 0"]
    assignments += ["let pump_at = segment_first + 3n", "let pump_up = pump_at + 1e-10"]
    saved = ["refclk", "xtop.divclk_b", "xtop.tap0", "xspine0.s4", "vctrl", "xtop.xfilter.zero", "inwin",
             *(f"vdd_{group}" for group in SUPPLIES), *(f"vsup_{group}#branch" for group in SUPPLIES)]
    deck = "\n".join([
        "Slarix transistor segment started in lock",
        preamble(site, extra),
        control_sources(band, div_en=None, pump_en=None),
        f"vsegment_enable div_en 0 pwl(0 0 {SEGMENT_ENABLE:.4e} 0 {SEGMENT_ENABLE + 1e-10:.4e} {{vdd}})",
        # The pump and the reference wait until the divided edges have been seen
        "vsegment_pump pump_en 0 pwl(0 0 1 0)",
        "vref_source ref_source 0 pwl(0 0 1 0)",
        "rref_source ref_source ref_in 50",
        TOP,
        f".ic v(xtop.p0)={{vdd}} v(xtop.p4)={{vdd*0.5}} v(vctrl)={settled['end_vctrl']:.6f} "
        f"v(xtop.xfilter.zero)={settled['end_zero']:.6f}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"save {' '.join(f'v({name})' if '#' not in name else name for name in saved)}",
        f"stop when time > {pause:.4e}",
        transient(site, stop),
        *assignments,
        f"alter @vref_source[pwl] = [ {' '.join(points)} ]",
        f"alter @vsegment_pump[pwl] = [ 0 0 $&pump_at 0 $&pump_up {site['vdd']} ]",
        "delete all",
        "resume",
        f"wrdata segment.dat {' '.join(f'v({name})' if '#' not in name else name for name in saved)}",
        "print segment_divided1 segment_divided2 segment_first",
        ".endc",
        ".end",
        "",
    ])
    text = run_spice(deck, site["dir"], "segment")
    divided2 = figure(text, "segment_divided2")
    first = figure(text, "segment_first")
    if not pause - 4 * ring_period - 1e-9 < divided2 < pause:
        raise BenchError(f"the second divided edge came at {divided2 * 1e9:.2f} ns, not within two ring periods "
                         f"of the {(pause - 2 * ring_period - 1e-9) * 1e9:.2f} ns that the fit expects")
    if first < pause + 1e-9:
        raise BenchError(f"the first reference edge at {first * 1e9:.2f} ns would come before the pause at {pause * 1e9:.2f} ns")

    # Check the count and the correction over the stepped edges, and read power in lock. The
    # correction is read on C1, which holds the net charge, because vctrl carries each pulse.
    step_at = first + SEGMENT_LOCKED_EDGES * REF_PERIOD + PHASE_STEP
    window = f"{first + REF_PERIOD:.6e}:{first + (SEGMENT_LOCKED_EDGES - 1) * REF_PERIOD:.6e}"
    command = [str(MEASURE), "--vdd", str(site["vdd"]), "--ref", "v(refclk)", "--div", "v(xtop.divclk_b)",
               "--clock", "v(xtop.tap0)", "--control", "v(xtop.xfilter.zero)", "--segment-from", f"{step_at:.6e}",
               "--expect-ratio", str(RATIO), "--power-window", window, "--cycles", str(SEGMENT_STEP_EDGES),
               "--response-out", str(site["dir"] / "segment_response.txt"),
               "--model-response", str(response), "--step-ps", f"{-PHASE_STEP * 1e12:.0f}"]
    for group in SUPPLIES[1:]:
        command += ["--supply", f"{group}:v(vdd_{group}):vsup_{group}#branch"]
    command.append(str(site["dir"] / "segment.dat"))
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"slarix-measure failed on the transistor segment: {done.stderr.strip()}")
    # The model holds its ring table's end values, so the comparison holds only while vctrl
    # stays within the fitted points
    data = read_wrdata(site["dir"] / "segment.dat")
    stepped = [volts for time, volts in zip(data["time"], data["v(vctrl)"]) if time >= step_at]
    if not stepped:
        raise BenchError("the transistor segment holds no vctrl after the phase step")
    if not (min(fit["volts"]) <= min(stepped) and max(stepped) <= max(fit["volts"])):
        raise BenchError(f"vctrl ran from {min(stepped):.3f} to {max(stepped):.3f} V after the step, outside the "
                         f"{min(fit['volts']):.3f} to {max(fit['volts']):.3f} V that the model's ring table spans")
    span = f"segment_vctrl_min_v = {min(stepped):.4f}\nsegment_vctrl_max_v = {max(stepped):.4f}\n"
    return span + "".join(line + "\n" for line in done.stdout.splitlines() if line.startswith(("segment_", "power_", "model_error")))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_cpu_seconds():
    """CPU time of the simulators and of this script together."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return cpu_seconds() + own.ru_utime + own.ru_stime


def split_run(site, extra, band):
    started = cpu_seconds()
    say(f"fitting the ring and divider at band {band} on transistors")
    fit = fit_blocks(site, extra, band)
    for index, (volts, mhz) in enumerate(zip(fit["volts"], fit["mhz"])):
        print(f"fit{index}_vctrl_v = {volts:.4f}")
        print(f"fit{index}_mhz = {mhz:.3f}")
    print(f"fit_gain_mhz_per_v = {fit['gain_mhz_per_v']:.2f}")
    print(f"divider_delay_ps = {fit['divider_delay_ps']:.1f}")
    print(f"divider_first_count = {int(round(fit['divider_first_count']))}")
    print(f"fit_cpu_s = {cpu_seconds() - started:.1f}")
    check_preset(band, fit["mhz"][0])

    # The model's step needs only the fit, so its block runs go side by side with the
    # settling run, and their CPU is printed together
    mark = cpu_seconds()
    say("running the settling run with the fitted oscillator and divider, and the loop model on the same phase step")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, site, extra, band, fit)
        stepped = pool.submit(model_response, site, extra, band, fit)
        settled, (response, step_figures) = settling.result(), stepped.result()
    print(settled["figures"], end="")
    print(f"settled_vctrl_v = {settled['end_vctrl']:.4f}")
    print(f"reference_delay_ps = {settled['reference_delay'] * 1e12:.1f}")
    print(f"lock_flag_us = {settled['lock_flag_us']:.3f}")
    print(step_figures, end="")
    print(f"settle_and_model_step_cpu_s = {cpu_seconds() - mark:.1f}")

    mark = cpu_seconds()
    say("running the transistor segment from the settled state")
    print(transistor_segment(site, extra, band, fit, settled, response), end="")
    print(f"segment_cpu_s = {cpu_seconds() - mark:.1f}")
    print(f"loop_cpu_s = {cpu_seconds() - started:.1f}")


def model_response(site, extra, band, fit):
    """The model's offsets after the segment's phase step, from the corner's block figures."""
    # Take the ring from this bench's own fit at the preset band, and the other blocks from the
    # model bench's measurements, so the model and the segment see the same ring
    order = sorted(range(len(fit["volts"])), key=lambda index: fit["volts"][index])
    ring = {"volts": [fit["volts"][index] for index in order],
            "table": {band: [fit["mhz"][index] * 1e6 for index in order]}}
    with concurrent.futures.ThreadPoolExecutor(max_workers=5) as pool:
        runs = [pool.submit(measure, site, extra) for measure in
                (measure_static, measure_pole, measure_detector, measure_divider, measure_startup)]
        (pump, filter_rc), pole, detector, divider, startup = (run.result() for run in runs)
    parameters = site["dir"] / "loop_params.txt"
    parameters.write_text(parameter_text(site, ring, pump, detector, divider, startup, filter_rc, pole))

    # Run the same clean step in lock, and keep its offsets in seconds
    cycles = SEGMENT_STEP_EDGES + 2
    _, text = run_model(["step", "--params", str(parameters), "--ratio", str(RATIO), "--band", str(band),
                         "--step-ps", f"{-PHASE_STEP * 1e12:.0f}", "--cycles", str(cycles)], ["settled_offset_ps"])
    lines = ["# cycle  divided less reference edge, seconds, from slarix-model step"]
    for cycle in range(cycles):
        lines.append(f"{cycle} {figure(text, f'step_offset_ps_{cycle}') * 1e-12:.6e}")
    path = site["dir"] / "model_response.txt"
    path.write_text("\n".join(lines) + "\n")
    return path, (f"model_settled_offset_ps = {figure(text, 'settled_offset_ps'):.2f}\n"
                  f"model_first_offset_ps = {figure(text, 'step_offset_ps_0'):.1f}\n")


def check_preset(band, frequency):
    """The preset band must be the one that the search leaves: not fast, and within a step of it."""
    limit = RATIO * REF_FREQUENCY * 65 / 64 / 1e6
    if not limit / (1 + BAND_STEP_LIMIT) < frequency <= limit:
        raise BenchError(f"preset band {band} runs at {frequency:.1f} MHz at vmid, outside the one band step below "
                         f"{limit:.1f} MHz that the search would leave")
    say(f"preset band {band} ({frequency:.1f} MHz at vmid)")
    print(f"preset_band = {band}")
    print(f"preset_band_mhz = {frequency:.2f}")


def loop(site, whole_deck_corners):
    for path in (MEASURE, COSIM):
        if not path.exists():
            raise BenchError(f"{path} is missing: run 'make build' first")
    extra = site["dir"] / "kit_cells.spice"
    extra.write_text(kit_cells(site["netlist"], ROOT / "blocks/slarix.spice"))

    band = PRESET_BANDS.get(site["name"])
    if band is None:
        say(f"corner {site['name']}: no preset band listed, searching at vmid")
        band, _ = preset_band(site, extra)
    if site["name"] in whole_deck_corners:
        whole_loop(site, extra, band)
    else:
        split_run(site, extra, band)


def whole_loop(site, extra, band):
    check_preset(band, band_frequency(site, extra, band))
    stop = FIRST_EDGE + PHASE_STEP + (PUMP_EDGE + WHOLE_DECK_CYCLES) * REF_PERIOD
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

    command = [str(MEASURE), "--vdd", str(site["vdd"]), "--singlescale",
               "--ref", "v(refclk)", "--div", "v(xtop.divclk_b)", "--clock", "v(xspine0.s4)",
               "--cycles", "20", "--spur-cycles", "20", "--settle-cycles", "10"]
    # Leave out the control drivers, which are static in lock and draw only leakage, so the
    # measurement would refuse them as a supply that delivers no power
    for group in SUPPLIES[1:]:
        command += ["--supply", f"{group}:v(vdd_{group}):vsup_{group}#branch"]
    command.append(str(data))
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"slarix-measure failed: {done.stderr.strip()}")
    print(done.stdout, end="")


# Model bench

MODEL = pathlib.Path(os.environ.get("SLARIX_MODEL", ROOT / "build/model/slarix-model"))
NOISE_SCRIPT = ROOT / "benches/slarix_noise.py"
MODEL_RATIOS = range(10, 17)
VCTRL_MIN = 0.40
VCTRL_MAX = 1.30
VMID_RATIO = 0.47
END_BANDS = (0, 31)

# Each control voltage is one transient that steps the band word down from 31 to 0 and
# measures every band between steps. A band step settles within one ring period, while a
# step of vctrl makes the phase buffers' self-bias drift back over about 6 ns and moves the
# ring's load, so vctrl stays fixed within a run.
RING_START_EDGES = 5
RING_SKIP_EDGES = 1
RING_MEASURE_PERIODS = 2
RING_DWELL_PERIODS = 4.3
RING_SWITCH_DELAY = 0.2e-9
RING_PROBE_GUESS_HZ = {31: 700e6, 16: 400e6, 0: 230e6}
VMID_INDEX = 2

PUMP_STEP = 0.05

# The detector run changes the phase error on every 6 ns cycle, lagging first, then leading
DETECTOR_PERIOD = 6e-9
DETECTOR_WARMUP = 3
DETECTOR_OFFSETS = [round(0.35 + 0.1 * k, 2) for k in range(10)]
DETECTOR_EDGE = 100e-12

DIVIDER_CLOCK = RATIO * REF_FREQUENCY
DIVIDER_ENABLE = 5e-9
# An enable in the clock's low half gives the later first edge, N + 2 clock edges after it
DIVIDER_PHASE = 0.75

# The logic enables the ring 64 reference cycles after the bias
START_OSC = 64 * REF_PERIOD
START_STOP = 1.6e-6
START_TOLERANCE = 0.01
START_FINAL_WINDOW = 200e-9

FILTER_PROBE = 1e6


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} values where the header names {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable value")
    return columns


def crossings(times, values, level=0.0, rising=True):
    """Times at which values cross level in one direction, interpolated linearly."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * before / (before - after))
    return found


def buffer_delay(times, source, buffered, level, edges):
    """Mean delay from each of the last EDGES rising crossings of source to the next rising crossing of buffered."""
    before = crossings(times, source, level)
    after = crossings(times, buffered, level)
    delays = []
    for edge, following in zip(before, before[1:] + [math.inf]):
        response = next((moment for moment in after if moment > edge), None)
        if response is not None and response < following:
            delays.append(response - edge)
    if len(delays) < edges:
        raise BenchError(f"only {len(delays)} buffered reference edges, where {edges} were needed")
    return sum(delays[-edges:]) / edges


def segment_frequencies(times, difference, starts, stop):
    """Ring frequency in each segment between band steps, from the rising zero crossings of a
    differential node pair. The first segment also skips the start from the unbalanced state."""
    edges = crossings(times, difference)
    found = []
    for index, begin in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else stop
        skip = RING_SKIP_EDGES + (RING_START_EDGES if index == 0 else 0)
        inside = [edge for edge in edges if begin + (0 if index == 0 else RING_SWITCH_DELAY) < edge <= end][skip:]
        if len(inside) < RING_MEASURE_PERIODS + 1:
            raise BenchError(f"only {len(inside)} ring edges in the segment from {begin * 1e9:.2f} to {end * 1e9:.2f} ns "
                             f"after the first {skip}, where {RING_MEASURE_PERIODS + 1} were needed")
        found.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return found


def settling_time(times, values, start, stop, tolerance=START_TOLERANCE, window=START_FINAL_WINDOW):
    """Time from start until values stay within tolerance of their mean over the window before stop."""
    if times[0] > start or times[-1] < stop:
        raise BenchError("the run does not cover the start-up")
    tail = [value for time, value in zip(times, values) if stop - window <= time <= stop]
    final = sum(tail) / len(tail)
    if final == 0:
        raise BenchError("the current settles at zero")
    outside = [time for time, value in zip(times, values) if start <= time <= stop and abs(value / final - 1) > tolerance]
    if not outside:
        return 0.0, final
    if outside[-1] >= stop - window:
        raise BenchError(f"still more than {100 * tolerance:g} % from its final value within {window * 1e9:.0f} ns of the end")
    return min(time for time in times if time > outside[-1]) - start, final


def filter_values(admittance, zero_ratio, frequency):
    """R, C1 and C2 from the filter's admittance at vctrl and the ratio v(zero)/v(vctrl)."""
    omega = 2 * math.pi * frequency
    if zero_ratio == 0 or zero_ratio.imag == 0:
        raise BenchError("the zero node shows no phase shift, so R and C1 cannot be told apart")
    # Y = jw C2 + jw C1 v(zero)/v(vctrl), with v(zero)/v(vctrl) = 1/(1 + jw R C1)
    c1 = -admittance.real / (omega * zero_ratio.imag)
    c2 = admittance.imag / omega - c1 * zero_ratio.real
    r = (1 / zero_ratio).imag / (omega * c1) if c1 else 0.0
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise BenchError(f"the filter gave R = {r:.4g} ohm, C1 = {c1:.4g} F and C2 = {c2:.4g} F")
    return r, c1, c2


def window_edge(offsets, inside):
    """Phase error midway between the last cycle in the window and the first one out of it."""
    if len(offsets) != len(inside) or not offsets:
        raise BenchError("the detector run gave no window samples")
    if not inside[0]:
        raise BenchError(f"inwin is already low at {offsets[0] * 1e9:.2f} ns of phase error")
    if all(inside):
        raise BenchError(f"inwin is still high at {offsets[-1] * 1e9:.2f} ns of phase error")
    first_out = inside.index(False)
    if any(inside[first_out:]):
        raise BenchError("inwin rises again beyond the window edge")
    return (offsets[first_out - 1] + offsets[first_out]) / 2


def lock_window(lagging, leading, reset):
    """The model's window: pulses must end within the narrower side's edge plus the reset pulse."""
    return min(lagging, leading) + reset


def slowest(times):
    if not times:
        raise BenchError("no start-up time to compare")
    return max(times)


def counts_fast(frequency, target):
    return frequency * 64 / target >= 65


def picked_band(frequencies, target):
    """The band that the search leaves: the highest band that does not count fast at vmid."""
    slow = [band for band, frequency in frequencies.items() if not counts_fast(frequency, target)]
    return max(slow) if slow else min(frequencies)


def interpolated_bands(measured):
    """Every band's frequency with the period linear in the band word between measured bands."""
    known = sorted(measured)
    if len(known) < 2 or known[0] != 0 or known[-1] != 31:
        raise BenchError(f"band interpolation needs bands 0 and 31, not {known}")
    found = {}
    for band in range(32):
        upper = min(word for word in known if word >= band)
        lower = max(word for word in known if word <= band)
        if upper == lower:
            found[band] = measured[band]
            continue
        share = (band - lower) / (upper - lower)
        found[band] = 1 / ((1 - share) / measured[lower] + share / measured[upper])
    return found


def drivers(vdd, **levels):
    """Static control inputs through kit buffers, as the logic drives them."""
    lines = []
    for name, level in levels.items():
        lines += [f"vsource_{name} {name}_source 0 {vdd if level else 0}",
                  f"xdrive_{name} {name}_source 0 0 vdd_logic vdd_logic {name} sky130_fd_sc_hd__buf_2"]
    return "\n".join(lines)


def block_preamble(site, extra, title, *supplies):
    return "\n".join([
        title,
        f".include {site['header']}",
        f".include {site['netlist']}",
        f".include {extra}",
        *(f"vsup_{group} vdd_{group} 0 {{vdd}}" for group in ("logic",) + supplies),
        "",
    ])


def control_start():
    return ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]


def ring_volts(site):
    vmid = VMID_RATIO * site["vdd"]
    return [VCTRL_MIN, vmid - 0.1, vmid, vmid + 0.1, VCTRL_MAX]


def band_steps(bands, guesses, vdd):
    """Segment start times and the PWL of every band bit for one staircase."""
    starts, time = [], 0.0
    for index, band in enumerate(bands):
        starts.append(time)
        periods = RING_DWELL_PERIODS + (RING_START_EDGES if index == 0 else 0)
        time += periods / guesses[band]
    sources = []
    for bit in range(5):
        levels = [vdd if (band >> bit) & 1 else 0 for band in bands]
        points = [(0.0, levels[0])]
        for start, before, after in zip(starts[1:], levels, levels[1:]):
            points += [(start, before), (start + 50e-12, after)]
        sources.append(pwl_text(points))
    return starts, time, sources


def ring_staircases(site, extra, name, bands, volts, guesses):
    """Ring frequency of each band at each control voltage, on transistors. guesses holds a low
    estimate of each band's frequency at each voltage, which sets the time spent on it."""
    lines = [
        block_preamble(site, extra, "Slarix ring, bank, converter and bias, loaded by the phase buffers", "bias", "osc", "buf"),
        f".include {ROOT / 'benches/spine.spice'}",
        ".option method=trap klu trtol=20",
        # Hold shorts the converter's gate filter, as it does before the search, so the fixed
        # tail current follows the operating point without a microsecond settling
        drivers(site["vdd"], band0=0, band1=0, band2=0, band3=0, band4=0, bias_en=1, osc_en=1, hold=1),
        "xbias vdd_bias 0 bias_en ib_pump ib_v2i vmid bias",
        "xpump_input ib_pump ib_pump vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=10 l=2 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        f"vcontrol vctrl 0 dc {volts[0]:.4f}",
        "xv2i vdd_osc 0 vctrl ib_v2i hold osc_en itail v2i",
        "xring vdd_osc 0 itail band0 band1 band2 band3 band4 p0 p1 p2 p3 p4 p5 p6 p7 ring",
        *(f"xpb{k} vdd_buf 0 p{k} p{(k + 4) % 8} ph{k} tap{k} osc_en phasebuf" for k in range(8)),
        *(f"xspine{k} ph{k} spine" for k in range(8)),
        "* divider input on the tap of buffer 0",
        "xtap_load tap0 0 0 vdd_buf vdd_buf tap_load sky130_fd_sc_hd__inv_1",
        ".ic v(p0)={vdd} v(p4)={vdd*0.5}",
        ".control",
        *control_start(),
        "save v(p0) v(p4)",
    ]
    plans = []
    for index, level in enumerate(volts):
        starts, stop, sources = band_steps(bands, guesses[index], site["vdd"])
        plans.append((starts, stop))
        lines.append(f"alter vcontrol dc = {level:.4f}")
        lines += [f"alter @vsource_band{bit}[pwl] = [ {source} ]" for bit, source in enumerate(sources)]
        lines += [transient(site, stop), f"wrdata {name}_v{index}.dat v(p0) v(p4)", "destroy all"]
    lines += [".endc", ".end", ""]
    # The sources start as PWL so that alter can replace their points
    deck = "\n".join(lines)
    for bit in range(5):
        deck = deck.replace(f"vsource_band{bit} band{bit}_source 0 0\n", f"vsource_band{bit} band{bit}_source 0 pwl(0 0 1 0)\n")
    run_spice(deck, site["dir"], name)

    table = {band: [] for band in bands}
    for index, (starts, stop) in enumerate(plans):
        data = read_wrdata(site["dir"] / f"{name}_v{index}.dat")
        difference = [high - low for high, low in zip(data["v(p0)"], data["v(p4)"])]
        for band, frequency in zip(bands, segment_frequencies(data["time"], difference, starts, stop)):
            table[band].append(frequency)
    return table


def measure_ring(site, extra):
    """Bands 31, 16 and 0 at vmid first, then at every voltage the bands that the search picks
    for every ratio, the neighbours of the pick at N = 16, and the end bands."""
    volts = ring_volts(site)
    vmid = volts[VMID_INDEX]
    probe = ring_staircases(site, extra, "ring_probe", list(RING_PROBE_GUESS_HZ), [vmid], [RING_PROBE_GUESS_HZ])
    guess = interpolated_bands({band: row[0] for band, row in probe.items()})
    picks = {ratio: picked_band(guess, ratio * REF_FREQUENCY) for ratio in MODEL_RATIOS}
    top = picks[max(MODEL_RATIOS)]
    bands = sorted(set(END_BANDS) | set(picks.values()) | {band for band in (top - 1, top + 1) if 0 <= band <= 31}, reverse=True)
    say(f"bands picked at vmid from bands {list(RING_PROBE_GUESS_HZ)}, N = 10 to 16: {list(picks.values())}; measuring {bands}")

    # Spend longer below vmid, where the ring runs slower
    scales = [0.80 if level < vmid - 0.15 else 0.90 if level < vmid else 0.97 if level == vmid else 1.0 for level in volts]
    table = ring_staircases(site, extra, "ring_table", bands, volts,
                            [{band: guess[band] * scale for band in bands} for scale in scales])

    # Compare the estimate that chose the bands with the measured table
    estimate_error = max(abs(table[band][VMID_INDEX] / guess[band] - 1) for band in bands)
    measured = interpolated_bands({band: row[VMID_INDEX] for band, row in table.items()})
    for ratio, band in picks.items():
        actual = picked_band(measured, ratio * REF_FREQUENCY)
        if actual != band:
            say(f"N = {ratio}: the measured table picks band {actual} where the estimate picked {band}")
    return volts, table, picks, estimate_error


def pole_from_response(frequencies, magnitudes):
    """The -3 dB frequency of a low-pass response, interpolated on a log scale."""
    if len(frequencies) < 2 or len(magnitudes) != len(frequencies) or magnitudes[0] <= 0:
        raise BenchError("the converter response is empty")
    level = magnitudes[0] / math.sqrt(2)
    for k in range(1, len(frequencies)):
        if magnitudes[k] < level:
            fraction = (magnitudes[k - 1] - level) / (magnitudes[k - 1] - magnitudes[k])
            return frequencies[k - 1] * (frequencies[k] / frequencies[k - 1]) ** fraction
    raise BenchError(f"the converter response stays within 3 dB up to {frequencies[-1]:.3g} Hz")


def measure_static(site, extra):
    """Pump currents through the real bias, and the filter at the corner."""
    vdd = site["vdd"]
    vmid = VMID_RATIO * vdd
    sweep = f"dc vpump_control {VCTRL_MIN} {VCTRL_MAX + PUMP_STEP / 4:.4f} {PUMP_STEP}"
    deck = "\n".join([
        block_preamble(site, extra, "Slarix pump currents and loop filter", "bias", "pump"),
        drivers(vdd, bias_en=1, pump_en=1, released=0),
        "* pump through its own bias, up and dn from the detector's output inverters",
        "xbias_pump vdd_bias 0 bias_en ib_pump ib_v2i_unused vmid_pump bias",
        "xv2i_input ib_v2i_unused ib_v2i_unused vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=6.5 l=1 m=2 ad=1.885 as=1.885 pd=13.58 ps=13.58",
        "vup_level up_level 0 0",
        "vdn_level dn_level 0 0",
        "xup_bar up_level 0 0 vdd_logic vdd_logic upb sky130_fd_sc_hd__inv_2",
        "xup_mid up_level 0 0 vdd_logic vdd_logic up_mid sky130_fd_sc_hd__inv_1",
        "xup_out up_mid 0 0 vdd_logic vdd_logic up sky130_fd_sc_hd__inv_2",
        "xdn_bar dn_level 0 0 vdd_logic vdd_logic dnb sky130_fd_sc_hd__inv_2",
        "xdn_mid dn_level 0 0 vdd_logic vdd_logic dn_mid sky130_fd_sc_hd__inv_1",
        "xdn_out dn_mid 0 0 vdd_logic vdd_logic dn sky130_fd_sc_hd__inv_2",
        f"vpump_control pump_vctrl 0 dc {vmid:.4f}",
        "xpump vdd_pump 0 up upb dn dnb pump_vctrl ib_pump pump_en pump",
        "* filter with hold released, driven at vctrl",
        f"vfilter_mid filter_vmid 0 dc {vmid:.4f}",
        f"vfilter_drive filter_vctrl 0 dc {vmid:.4f} ac 1",
        "xfilter vdd_pump 0 filter_vctrl filter_vmid released filter",
        ".control",
        *control_start(),
        "* up held",
        f"alter vup_level dc = {vdd}",
        "alter vdn_level dc = 0",
        sweep,
        "let pump_up = i(vpump_control)",
        "wrdata pump_up.dat pump_up",
        "* dn held",
        "alter vup_level dc = 0",
        f"alter vdn_level dc = {vdd}",
        sweep,
        "let pump_dn = -i(vpump_control)",
        "wrdata pump_dn.dat pump_dn",
        f"ac lin 1 {FILTER_PROBE:.4e} {FILTER_PROBE:.4e}",
        "let filter_y_re = real(-i(vfilter_drive))",
        "let filter_y_im = imag(-i(vfilter_drive))",
        "let filter_h_re = real(v(xfilter.zero))",
        "let filter_h_im = imag(v(xfilter.zero))",
        "print filter_y_re filter_y_im filter_h_re filter_h_im",
        ".endc",
        ".end",
        "",
    ])
    text = run_spice(deck, site["dir"], "static")

    up = read_wrdata(site["dir"] / "pump_up.dat")
    down = read_wrdata(site["dir"] / "pump_dn.dat")
    volts = up["v-sweep"]
    if len(volts) != round((VCTRL_MAX - VCTRL_MIN) / PUMP_STEP) + 1 or down["v-sweep"] != volts:
        raise BenchError(f"the pump sweeps gave {len(volts)} and {len(down['v-sweep'])} points")
    pump = {"volts": volts, "up": up["pump_up"], "dn": down["pump_dn"]}
    if min(pump["up"] + pump["dn"]) <= 0:
        raise BenchError("a pump current is not positive in the control window")

    admittance = complex(figure(text, "filter_y_re"), figure(text, "filter_y_im"))
    zero_ratio = complex(figure(text, "filter_h_re"), figure(text, "filter_h_im"))
    filter_rc = filter_values(admittance, zero_ratio, FILTER_PROBE)

    return pump, filter_rc


def measure_pole(site, extra):
    """Pole between vctrl and the ring's tail current, from the converter into the ring's tails."""
    deck = "\n".join([
        block_preamble(site, extra, "Slarix converter pole into the ring tails", "bias", "osc"),
        drivers(site["vdd"], bias_en=1, osc_en=1, hold=1, band0=0, band1=0, band2=0, band3=0, band4=0),
        # The ring sits balanced at its operating point, and every tail follows the master's gate
        "xbias vdd_bias 0 bias_en ib_pump ib_v2i vmid bias",
        "xpump_input ib_pump ib_pump vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=10 l=2 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        f"vconverter_drive vctrl 0 dc {VMID_RATIO * site['vdd']:.4f} ac 1",
        "xv2i vdd_osc 0 vctrl ib_v2i hold osc_en itail v2i",
        "xring vdd_osc 0 itail band0 band1 band2 band3 band4 p0 p1 p2 p3 p4 p5 p6 p7 ring",
        ".control",
        *control_start(),
        "ac dec 20 1e5 1e10",
        "let tail_gain = mag(v(itail))",
        "wrdata converter.dat tail_gain",
        ".endc",
        ".end",
        "",
    ])
    run_spice(deck, site["dir"], "converter")
    response = read_wrdata(site["dir"] / "converter.dat")
    return pole_from_response(response["frequency"], response["tail_gain"])


def value_at(times, values, moment):
    """A waveform's value at one moment, interpolated linearly."""
    if not times or not times[0] <= moment <= times[-1]:
        raise BenchError(f"no waveform at {moment * 1e9:.2f} ns")
    for k in range(1, len(times)):
        if times[k] >= moment:
            span = times[k] - times[k - 1]
            share = (moment - times[k - 1]) / span if span else 1.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def first_after(edges, moment, what):
    later = [edge for edge in edges if edge > moment]
    if not later:
        raise BenchError(f"no {what} after {moment * 1e9:.2f} ns")
    return later[0]


def detector_offsets():
    """Phase error of every cycle of the detector run, divided clock lagging positive."""
    return [0.0] * DETECTOR_WARMUP + [lag * 1e-9 for lag in DETECTOR_OFFSETS] + [-lag * 1e-9 for lag in DETECTOR_OFFSETS]


def clock_pwl(edges, width, vdd):
    points = [(0.0, 0)]
    for edge in edges:
        points += [(edge, 0), (edge + DETECTOR_EDGE, vdd), (edge + width, vdd), (edge + width + DETECTOR_EDGE, 0)]
    return pwl_text(points)


def measure_detector(site, extra):
    """Reset pulse at zero error and the lock window, from one run with the phase error stepped
    on every cycle."""
    vdd = site["vdd"]
    half = vdd / 2
    offsets = detector_offsets()
    first = 5e-9
    references = [first + k * DETECTOR_PERIOD for k in range(len(offsets))]
    divided = [edge + offset for edge, offset in zip(references, offsets)]
    stop = first + len(offsets) * DETECTOR_PERIOD
    deck = "\n".join([
        block_preamble(site, extra, "Slarix detector with the phase error stepped every cycle", "pfd"),
        # The kit cells carry no junction areas, so some inner nodes have almost no capacitance
        ".options cshunt=1e-17",
        "* reference and divided clock through 50 ohm into the two matched buffers",
        f"vref_source ref_source 0 pwl({clock_pwl(references, DETECTOR_PERIOD / 2, vdd)})",
        "rref_source ref_source ref_in 50",
        f"vdiv_source div_source 0 pwl({clock_pwl(divided, DETECTOR_PERIOD / 2, vdd)})",
        "rdiv_source div_source div_in 50",
        "xrefbuf vdd_pfd 0 ref_in refclk refbuf",
        "xdivbuf vdd_pfd 0 div_in divclk_b refbuf",
        "xpfd vdd_pfd 0 refclk divclk_b vdd_pfd up upb dn dnb inwin pfd",
        "* the logic's synchroniser on inwin",
        "xinwin_sample refclk inwin 0 0 vdd_logic vdd_logic inwin_sampled sky130_fd_sc_hd__dfxtp_1",
        # Two inv_2 inputs on every output stand in for the pump's drive stages, as in the
        # detector's own bench. The whole pump tripled the run's CPU time.
        *(f"xload_{name}{k} {name} 0 0 vdd_logic vdd_logic load_{name}{k} sky130_fd_sc_hd__inv_2"
          for name in ("up", "upb", "dn", "dnb") for k in (1, 2)),
        ".control",
        *control_start(),
        "save v(refclk) v(divclk_b) v(up) v(dn) v(inwin)",
        f"tran 10p {stop:.4e} 0 25p",
        "wrdata detector.dat v(refclk) v(divclk_b) v(up) v(dn) v(inwin)",
        ".endc",
        ".end",
        "",
    ])
    run_spice(deck, site["dir"], "detector")
    data = read_wrdata(site["dir"] / "detector.dat")
    times = data["time"]
    reference_edges = crossings(times, data["v(refclk)"], half)
    divided_edges = crossings(times, data["v(divclk_b)"], half)
    up_rises, up_falls = crossings(times, data["v(up)"], half), crossings(times, data["v(up)"], half, rising=False)
    dn_rises, dn_falls = crossings(times, data["v(dn)"], half), crossings(times, data["v(dn)"], half, rising=False)
    if len(reference_edges) != len(offsets) or len(divided_edges) != len(offsets):
        raise BenchError(f"{len(reference_edges)} reference and {len(divided_edges)} divided edges where {len(offsets)} were sent")

    # Both outputs high at zero error, in the last warm-up cycle
    cycle = DETECTOR_WARMUP - 1
    early = min(reference_edges[cycle], divided_edges[cycle]) - 1e-9
    up_on, dn_on = first_after(up_rises, early, "up pulse"), first_after(dn_rises, early, "dn pulse")
    up_off, dn_off = first_after(up_falls, up_on, "end of up"), first_after(dn_falls, dn_on, "end of dn")
    reset = min(up_off, dn_off) - max(up_on, dn_on)
    if not 0 < reset < DETECTOR_PERIOD / 2:
        raise BenchError(f"reset pulse of {reset * 1e12:.0f} ps")

    # inwin just before the next reference edge, for lagging and leading errors
    inside, measured = [], []
    for cycle in range(DETECTOR_WARMUP, len(offsets)):
        measured.append(divided_edges[cycle] - reference_edges[cycle])
        inside.append(value_at(times, data["v(inwin)"], reference_edges[cycle] + DETECTOR_PERIOD - 0.3e-9) > half)
    count = len(DETECTOR_OFFSETS)
    lagging = window_edge(measured[:count], inside[:count])
    leading = window_edge([-offset for offset in measured[count:]], inside[count:])
    return {"reset": reset, "lagging": lagging, "leading": leading, "window": lock_window(lagging, leading, reset)}


def measure_divider(site, extra):
    """The divider's delay from its clock edge to the divided edge at the detector input, and the
    clock edges from its enable to the first divided edge, with the enable in the low half of the clock."""
    vdd = site["vdd"]
    half = vdd / 2
    period = 1 / DIVIDER_CLOCK
    clock_start = 2e-9
    enable = clock_start + math.ceil((DIVIDER_ENABLE - clock_start) / period) * period + DIVIDER_PHASE * period - 100e-12
    stop = enable + (RATIO + 4) * period
    deck = "\n".join([
        block_preamble(site, extra, "Slarix divider delay and first count at N = 16", "div", "pfd"),
        "* clock through 100 ohm and two kit inverters, as buffer 0's tap",
        f"vclock clock_source 0 pulse(0 {vdd} {clock_start:.4e} 60p 60p {period / 2 - 60e-12:.4e} {period:.4e})",
        "rclock clock_source clock_in 100",
        "xclock1 clock_in 0 0 vdd_logic vdd_logic clock_mid sky130_fd_sc_hd__inv_1",
        "xclock2 clock_mid 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__inv_2",
        drivers(vdd, sel0=0, sel1=1, sel2=1, cnt_sel=0),
        f"ven_source en_source 0 pwl(0 0 {enable:.4e} 0 {enable + 100e-12:.4e} {vdd})",
        "xdrive_en en_source 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2",
        "xdiv vdd_div 0 clk sel0 sel1 sel2 en cnt_sel divclk cntclk divider",
        "* the detector's buffer and the two cells that its divided-clock input drives",
        "xdivbuf vdd_pfd 0 divclk divclk_b refbuf",
        "xdetector_state divclk_b vdd_pfd vdd_pfd 0 0 vdd_pfd vdd_pfd detector_q sky130_fd_sc_hd__dfrtp_1",
        "xdetector_delay divclk_b 0 0 vdd_pfd vdd_pfd detector_late sky130_fd_sc_hd__clkdlybuf4s50_1",
        "xcounter cntclk 0 0 0 vdd_logic vdd_logic counter_bit sky130_fd_sc_hd__dfxtp_1",
        ".control",
        *control_start(),
        "save v(clk) v(en) v(divclk_b)",
        f"tran 5p {stop:.4e} 0 {period / 50:.4e}",
        "wrdata divider.dat v(clk) v(en) v(divclk_b)",
        ".endc",
        ".end",
        "",
    ])
    run_spice(deck, site["dir"], "divider")

    data = read_wrdata(site["dir"] / "divider.dat")
    times = data["time"]
    enable_at = first_after(crossings(times, data["v(en)"], half), 0.0, "enable edge")
    divided = first_after(crossings(times, data["v(divclk_b)"], half), enable_at, "divided edge")
    return divider_timing(crossings(times, data["v(clk)"], half), enable_at, divided, period)


def divider_timing(clock_edges, enable_at, divided, period):
    """Clock edges from the enable up to the one that launched the divided edge, and the delay from it."""
    launch = [edge for edge in clock_edges if enable_at < edge < divided]
    if not launch:
        raise BenchError("the divided edge came before any clock edge")
    delay = divided - launch[-1]
    if not 0 < delay < period:
        raise BenchError(f"divider delay of {delay * 1e12:.0f} ps lies outside one clock period")
    return len(launch), delay


def measure_startup(site, extra):
    """bias_en to settled bias currents, and osc_en to the settled ring tail current, with hold
    asserted as the logic does from reset."""
    vdd = site["vdd"]
    half = vdd / 2
    enable = 10e-9
    oscillator = enable + START_OSC
    stop = oscillator + START_STOP
    deck = "\n".join([
        block_preamble(site, extra, "Slarix bias and tail start-up", "bias", "pump", "osc"),
        drivers(vdd, hold=1, pump_en=0, up=0, upb=1, dn=0, dnb=1),
        f"vbias_en_source bias_en_source 0 pwl(0 0 {enable:.4e} 0 {enable + 100e-12:.4e} {vdd})",
        "xdrive_bias_en bias_en_source 0 0 vdd_logic vdd_logic bias_en sky130_fd_sc_hd__buf_2",
        f"vosc_en_source osc_en_source 0 pwl(0 0 {oscillator:.4e} 0 {oscillator + 100e-12:.4e} {vdd})",
        "xdrive_osc_en osc_en_source 0 0 vdd_logic vdd_logic osc_en sky130_fd_sc_hd__buf_2",
        "xbias vdd_bias 0 bias_en bias_pump bias_v2i vmid bias",
        "vsense_pump ib_pump bias_pump 0",
        "vsense_v2i ib_v2i bias_v2i 0",
        "xfilter vdd_pump 0 vctrl vmid hold filter",
        "xpump vdd_pump 0 up upb dn dnb vctrl ib_pump pump_en pump",
        "xv2i vdd_osc 0 vctrl ib_v2i hold osc_en itail v2i",
        # The ring's tail master alone sets the converter's load, and a ring left to oscillate
        # would cost far more steps than the start-up
        "vsense_tail itail master 0",
        "xmaster master master 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}",
        # Gear, because trap leaves a slowly decaying error in the kit devices' terminal
        # currents after an enable edge
        ".option method=gear",
        ".control",
        *control_start(),
        "save v(bias_en) v(osc_en) i(vsense_pump) i(vsense_v2i) i(vsense_tail)",
        f"tran 1n {stop:.4e} 0 2n",
        "wrdata startup.dat v(bias_en) v(osc_en) i(vsense_pump) i(vsense_v2i) i(vsense_tail)",
        ".endc",
        ".end",
        "",
    ])
    run_spice(deck, site["dir"], "startup")
    data = read_wrdata(site["dir"] / "startup.dat")
    times = data["time"]
    bias_on = first_after(crossings(times, data["v(bias_en)"], half), 0.0, "bias_en edge")
    osc_on = first_after(crossings(times, data["v(osc_en)"], half), bias_on, "osc_en edge")
    bias_times = [settling_time(times, data[name], bias_on, osc_on)[0] for name in ("i(vsense_pump)", "i(vsense_v2i)")]
    tail, tail_final = settling_time(times, data["i(vsense_tail)"], osc_on, times[-1])
    return {"bias": slowest(bias_times), "tail": tail, "tail_current": abs(tail_final)}


def number_list(values, scale=1.0):
    return " ".join(f"{value * scale:.6g}" for value in values)


def parameter_text(site, ring, pump, detector, divider, startup, filter_rc, pole):
    volts, table = ring["volts"], ring["table"]
    lines = [
        f"# Loop model parameters at {site['name']}, from the model bench's schematic block simulations",
        f"corner = {site['name']}",
        f"vdd_v = {site['vdd']:.6g}",
        f"ref_hz = {REF_FREQUENCY:.6g}",
        f"vmid_v = {VMID_RATIO * site['vdd']:.6g}",
        f"vctrl_min_v = {VCTRL_MIN:.6g}",
        f"vctrl_max_v = {VCTRL_MAX:.6g}",
        f"ring_vctrl_v = {number_list(volts)}",
        *(f"ring_band_{band}_hz = {number_list(table[band])}" for band in sorted(table)),
        f"ring_pole_hz = {pole:.6g}",
        f"pump_vctrl_v = {number_list(pump['volts'])}",
        f"pump_up_a = {number_list(pump['up'])}",
        f"pump_dn_a = {number_list(pump['dn'])}",
        f"pfd_reset_s = {detector['reset']:.6g}",
        f"pfd_window_s = {detector['window']:.6g}",
        f"divider_delay_s = {divider[1]:.6g}",
        f"divider_first_count = {divider[0]}",
        f"filter_r_ohm = {filter_rc[0]:.6g}",
        f"filter_c1_f = {filter_rc[1]:.6g}",
        f"filter_c2_f = {filter_rc[2]:.6g}",
        f"bias_start_s = {startup['bias']:.6g}",
        f"tail_start_s = {startup['tail']:.6g}",
    ]
    return "\n".join(lines) + "\n"


def slope_at(volts, frequencies, level):
    """Slope of a tuning curve on the table segment that holds level."""
    for k in range(1, len(volts)):
        if volts[k] >= level:
            return (frequencies[k] - frequencies[k - 1]) / (volts[k] - volts[k - 1])
    raise BenchError(f"{level} V lies above the ring table")


def measure_blocks(site, extra):
    """Every block figure that the model takes, measured on transistors at the corner."""
    figures = {}
    started = mark = bench_cpu_seconds()

    def lap(name):
        nonlocal mark
        figures[f"{name}_cpu_s"] = bench_cpu_seconds() - mark
        mark = bench_cpu_seconds()

    say("measuring the pump through the bias, and the filter")
    pump, filter_rc = measure_static(site, extra)
    lap("static")
    say("measuring the converter pole")
    pole = measure_pole(site, extra)
    lap("pole")
    say("measuring the detector's reset pulse and lock window")
    detector = measure_detector(site, extra)
    lap("detector")
    say("measuring the divider's delay and first count")
    divider = measure_divider(site, extra)
    lap("divider")
    say("measuring the bias and tail start-up")
    startup = measure_startup(site, extra)
    lap("startup")
    say("measuring the ring table")
    volts, table, picks, estimate_error = measure_ring(site, extra)
    lap("ring")
    ring = {"volts": volts, "table": table}

    # Figures of the fit
    vmid = VMID_RATIO * site["vdd"]
    measured = interpolated_bands({band: row[VMID_INDEX] for band, row in table.items()})
    top = picked_band(measured, RATIO * REF_FREQUENCY)
    if top not in table:
        top = picks[RATIO]
    middle = pump["volts"].index(min(pump["volts"], key=lambda level: abs(level - vmid)))
    figures |= {
        "kvco_band": top,
        "ring_n16_vmid_mhz": table[top][VMID_INDEX] / 1e6,
        "kvco_n16_mhz_per_v": slope_at(volts, table[top], vmid + 0.05) / 1e6,
        "ring_band0_vmid_mhz": table[0][VMID_INDEX] / 1e6,
        "ring_band31_vmid_mhz": table[31][VMID_INDEX] / 1e6,
        "ring_bands_measured": len(table),
        "ring_estimate_error_pct": 100 * estimate_error,
        "ring_pole_mhz": pole / 1e6,
        "icp_up_vmid_ua": pump["up"][middle] * 1e6,
        "icp_dn_vmid_ua": pump["dn"][middle] * 1e6,
        "icp_mismatch_pct": 100 * max(abs(up - dn) / (up + dn) * 2 for up, dn in zip(pump["up"], pump["dn"])),
        "pfd_reset_ns": detector["reset"] * 1e9,
        "pfd_window_lagging_ns": detector["lagging"] * 1e9,
        "pfd_window_leading_ns": detector["leading"] * 1e9,
        "pfd_window_ns": detector["window"] * 1e9,
        "divider_delay_ps": divider[1] * 1e12,
        "divider_first_count": divider[0],
        "filter_r_kohm": filter_rc[0] / 1e3,
        "filter_c1_pf": filter_rc[1] * 1e12,
        "filter_c2_pf": filter_rc[2] * 1e12,
        "bias_start_ns": startup["bias"] * 1e9,
        "tail_start_ns": startup["tail"] * 1e9,
        "tail_current_ua": startup["tail_current"] * 1e6,
        "blocks_cpu_s": bench_cpu_seconds() - started,
    }
    return parameter_text(site, ring, pump, detector, divider, startup, filter_rc, pole), figures


def run_model(arguments, names):
    """Run slarix-model and keep the figures it prints under the given names."""
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is missing: build the loop model first")
    done = subprocess.run([str(MODEL), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"slarix-model {arguments[0]} failed: {done.stderr.strip()[-600:]}")
    found = {}
    for name in names:
        found[name] = figure(done.stdout, name)
    return found, done.stdout


def measure_noise_file(site, extra):
    """The noise file of the corner, from the noise bench's own function."""
    if not NOISE_SCRIPT.exists():
        raise BenchError(f"{NOISE_SCRIPT.relative_to(ROOT)} is missing, so the jitter has no noise sources")
    sys.path.insert(0, str(NOISE_SCRIPT.parent))
    import slarix_noise
    return pathlib.Path(slarix_noise.measure_noise(site, extra, site["dir"]))


def model(site, stage):
    started = bench_cpu_seconds()
    extra = site["dir"] / "kit_cells.spice"
    extra.write_text(kit_cells(site["netlist"], ROOT / "blocks/slarix.spice"))
    parameters = site["dir"] / "params.txt"
    text, figures = measure_blocks(site, extra)
    parameters.write_text(text)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    say(f"parameter file written to {parameters}")
    if stage == "params":
        return

    # Lock from reset at every ratio, then the linear loop at N = 16
    say("running the loop model from reset at N = 10 to 16")
    lock, text = run_model(["lock", "--params", str(parameters), "--all-ratios"], ["lock_time_us"])
    for ratio in MODEL_RATIOS:
        lock[f"lock_time_us_n{ratio}"] = figure(text, f"lock_time_us_n{ratio}")
    loop_figures, _ = run_model(["loop", "--params", str(parameters), "--ratio", str(RATIO)],
                                ["crossover_mhz", "phase_margin_deg", "kvco_mhz_per_v", "icp_ua", "vctrl_v"])
    for name, value in lock.items():
        print(f"{name} = {value:.6g}")
    for name, value in loop_figures.items():
        print(f"{name if name in ('crossover_mhz', 'phase_margin_deg') else 'loop_' + name} = {value:.6g}")

    # Jitter from the noise sources, an estimate from device noise and simulated sensitivities
    say("measuring the noise sources")
    noise = measure_noise_file(site, extra)
    _, text = run_model(["jitter", "--params", str(parameters), "--noise", str(noise), "--ratio", str(RATIO)], ["jitter_ps"])
    for line in text.splitlines():
        if line.startswith("jitter_"):
            print(line)
    print(f"model_cpu_s = {bench_cpu_seconds() - started:.1f}")


def main():
    parser = argparse.ArgumentParser(description="Slarix loop and model benches, run by signoff")
    parser.add_argument("bench", choices=["loop", "model"])
    parser.add_argument("--whole-deck", default="", help="corners, with commas between them, at which to run the whole transistor deck")
    parser.add_argument("--stage", choices=["all", "params"], default="all", help="model bench: stop after the parameter file")
    options = parser.parse_args()
    try:
        if options.bench == "model":
            model(corner(), options.stage)
        else:
            loop(corner(), [name for name in options.whole_deck.split(",") if name])
    except BenchError as error:
        print(f"slarix_bench: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
