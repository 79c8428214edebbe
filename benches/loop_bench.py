#!/usr/bin/env python3
# Slarix loop bench

import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spice import (BenchError, COSIM, buffer_nodesets, MEASURE, PRESET_BANDS, RATIO, REF_FREQUENCY, REF_PERIOD, ROOT, corner,
                   cpu_seconds, figure, kit_cells, main, read_wrdata, run_spice, say, transient)  # noqa: E402
from model_bench import (measure_static, measure_pole, measure_detector, measure_startup,  # noqa: E402
                         number_pairs, parameter_text, run_fit, run_model)

REF_EDGE = 100e-12
FIRST_EDGE = 5e-9
RESET_RELEASE = 100e-9
PHASE_STEP = -2e-9
SUPPLIES = ["logic", "bias", "pfd", "pump", "osc", "buf", "div"]

# The logic enables the bias on reference edge 7, precharges for 64 cycles, starts the ring
# on edge 71, drops div_en on edge 75, restarts the divider on edge 76 and enables the pump
# on edge 77. From edge 77 on the reference comes 2 ns early, so the loop starts with the
# reference leading, and the run checks that the pump followed that edge.
PUMP_EDGE = 77
WHOLE_DECK_CYCLES = 100
BAND_STEP_LIMIT = 0.08

# Split run. The fit runs one deck at each control level, side by side: vmid and 0.2 V either side.
# Each deck holds vctrl from its operating point, so the converter needs no time to follow a step,
# and only the vmid deck releases the divider, once the ring has started. The settling run's parabola
# and the model's ring table take the same three points. After the phase step vctrl rises about
# 0.13 V above its settled level, which reached 0.17 V above vmid at ff_cold in CI. A fourth point
# 0.35 V above vmid is no longer run, because about 40 s of every deck at tt goes to its set-up and
# operating point (a 26 ns deck took 95 s, a 38 ns deck 119 s).
FIT_OFFSETS = [0.0, 0.2, -0.2]
FIT_PARABOLA = 3
FIT_WORKERS = 3
FIT_PERIODS = 10
FIT_START = 10e-9
FIT_STOP = 26e-9
FIT_ENABLE = 10e-9
FIT_VMID_START = 10e-9
FIT_VMID_STOP = 58e-9
FIT_EDGES = "fit_edges.dat"

# The filter's zero near 440 kHz leaves a tail of about 0.4 us after the pull-in, so a preset band
# 3 % below 800 MHz (ss_hot) enters the lock window about 20 cycles after closure, and the lock flag
# needs 64 more. 80 cycles missed the flag at ss_hot and ff_cold in CI, and 130 left a drift of
# 1.9 ps between the last two windows at ss_hot, where 110 leave about 5 ps.
SETTLE_RUN_CYCLES = 110

# The settling run precharges at a trtol of 20 and drops to ngspice's 1 for XSPICE decks a cycle
# before the logic starts the ring on edge 71, so the ring starts, the divider restarts and the loop
# closes and settles at the tight step control (doc/failures/loop-settling-wander.md). The loose
# precharge took a sixth of the run's Newton iterations off and moved no offset by 0.01 ps at tt
# (doc/failures/loop-settling-speed.md).
SETTLE_PRECHARGE_TRTOL = 20
SETTLE_SWITCH = FIRST_EDGE + (PUMP_EDGE - 7) * REF_PERIOD - REF_PERIOD / 4
SETTLE_EDGES = "vco_edges.txt"
SETTLE_MEASURE_CYCLES = 20

# Transistor segment: edge 0 clears the detector, edges 1 to 3 give two cycles in lock for the
# spur and the power, and the reference comes 2 ns early from edge 4 on. A third cycle in lock cost
# about 7 % of the segment and moved the spur by 0.2 to 0.4 dB (doc/loop.md, Spur).
SEGMENT_ENABLE = 10e-9
SEGMENT_LOCKED_EDGES = 4
SEGMENT_STEP_EDGES = 7
SEGMENT_TAP_PERIODS = 16

# The segment's one supply. The loop takes the bridge chip's analog supply, fed by ten vdd and ten
# ground bond wires with their leads, about 0.1 ohm a wire, or 0.02 ohm in all. Through that 0.02 ohm
# the segment's operating point at ss_hot took more than 30 minutes of CPU or failed to converge, and
# a copy with 3.2 nH beside it failed too (doc/failures/loop-segment-supply-start.md), so the source
# stays ideal and every block shares its node through a sense source.
PACKAGE_RESISTANCE = 0.0


class Progress:
    """Say every minute how much CPU each running deck has taken. ngspice writes nothing to its log
    until it finishes, so the running simulators are read from /proc."""

    def __init__(self, stops, every=60.0):
        self.stops = stops
        self.every = every
        self.done = threading.Event()
        self.thread = threading.Thread(target=self.watch, daemon=True)

    def __enter__(self):
        self.thread.start()
        return self

    def __exit__(self, *error):
        self.done.set()
        self.thread.join()

    def running(self):
        """CPU seconds of each ngspice run that this script started and that is still going."""
        found = {}
        for folder in pathlib.Path("/proc").iterdir():
            try:
                stat = (folder / "stat").read_text()
                words = (folder / "cmdline").read_bytes().decode(errors="replace").split("\0")
            except OSError:
                continue
            fields = stat[stat.rindex(")") + 2:].split()
            deck = pathlib.Path(words[-2] if len(words) > 1 else "").stem
            if int(fields[1]) == os.getpid() and deck in self.stops:
                found[deck] = (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        return found

    def watch(self):
        while not self.done.wait(self.every):
            running = self.running()
            if running:
                decks = ", ".join(f"{name} to {self.stops[name] * 1e9:.0f} ns at {seconds:.0f} s"
                                  for name, seconds in sorted(running.items()))
                say(f"running {decks} of CPU ({cpu_seconds():.0f} s in finished runs)")


def preamble(site, extra, top=ROOT / "blocks/slarix.spice", spines=True, shared_supply=False):
    lines = [
        f".include {site['header']}",
        f".include {site['netlist']}",
        f".include {extra}",
        f".include {top}",
        f".include {ROOT / 'benches/spine.spice'}",
        # A trtol of 20 cut a band deck from 63 to 26 steps a nanosecond and moved its
        # frequency by 0.4 %. ngspice replaces it with 1 in a deck with XSPICE devices
        # unless the control section sets xtrtol. The 10 Gohm shunt on every node lets the
        # operating point converge with the phase buffers' AC-coupled gates, which have no
        # other DC path than their feedback resistors: without it gmin stepping, source
        # stepping and the transient op failed at ss_hot and ff_cold.
        ".option method=trap klu trtol=20 rshunt=1e10",
    ]
    if shared_supply:
        lines += [
            "* one supply through the package",
            "vsupply supply_source 0 {vdd}",
            f"rpackage supply_source vdd_chip {PACKAGE_RESISTANCE}" if PACKAGE_RESISTANCE else "vpackage supply_source vdd_chip 0",
            *(f"vsense_{group} vdd_chip vdd_{group} 0" for group in SUPPLIES),
        ]
    else:
        lines += [f"vsup_{group} vdd_{group} 0 {{vdd}}" for group in SUPPLIES]
    if spines:
        lines += [f"xspine{k} ph{k} spine" for k in range(8)]
    return "\n".join(lines + [""])


def control_sources(band, **levels):
    """Static control levels for a deck that runs without the logic."""
    values = {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    values |= {"sel0": 0, "sel1": 1, "sel2": 1, "cnt_sel": 0, "hold": 0, "pump_en": 0, "bias_en": 1, "osc_en": 1, "div_en": 0}
    values |= levels
    return "\n".join(f"vctl_{name} {name} 0 {'{vdd}' if level else '0'}" for name, level in values.items() if level is not None)


TOP = ("xtop vdd_logic vdd_bias vdd_pfd vdd_pump vdd_osc vdd_buf vdd_div 0 ref_in band0 band1 band2 band3 band4 sel0 sel1 sel2\n"
       "+ cnt_sel hold pump_en bias_en osc_en div_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 refclk cntclk inwin vctrl slarix\n")

BUFFER_NODESETS = buffer_nodesets("xtop.")


def band_frequency(site, extra, band):
    """Output frequency at one band with the control voltage held at vmid."""
    sources = control_sources(band, hold=1)
    deck = "\n".join([
        f"Slarix ring at band {band}",
        preamble(site, extra),
        sources,
        "vref ref_in 0 0",
        TOP,
        BUFFER_NODESETS,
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
        BUFFER_NODESETS,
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


def fit_deck(site, extra, band, index, reduced):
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
        # Write the tap, divided clock and enable for the divider's delay and first count, and drop
        # an older file first so that a run which writes none cannot pass on stale edges
        (site["dir"] / FIT_EDGES).unlink(missing_ok=True)
        measures += ["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                     f"wrdata {FIT_EDGES} v(xtop.tap0) v(xtop.divclk) v(xtop.divclk_b) v(xtop.div_en_d)"]
    deck = "\n".join([
        f"Slarix ring fit at band {band}, vctrl at vmid {offset:+.2f} V",
        preamble(site, extra, top=ROOT / "blocks/slarix.spice" if index == 0 else reduced),
        control_sources(band, div_en=None),
        enable,
        "vref ref_in 0 0",
        f"bfit vctrl 0 v = v(xtop.vmid) + {offset}",
        TOP if index == 0 else TOP.replace(" slarix\n", " slarix_fit\n"),
        BUFFER_NODESETS,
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


def fit_top(site):
    """The top netlist for the fit runs away from vmid, without the blocks that stay idle there."""
    # With the reference and the pump off and vctrl driven, the buffers, detector, pump and filter
    # never switch, yet they held about half of the deck's transistors. Without them the tt run at
    # vmid + 0.2 V took 44 s of CPU against 88 s, and the points moved by 0.02 to 0.3 %, about the
    # error of the step control itself (doc/loop.md, Split run).
    text = (ROOT / "blocks/slarix.spice").read_text()
    idle = re.compile(r"(?i)^\s*(xrefbuf|xdivbuf|xlogic_clock|xmatch_clock|cw_refclk|cw_divclk_b|xpfd|xpump|xfilter|xdrv_pe)\s")
    lines = [line for line in text.splitlines() if not idle.match(line)]
    if len(lines) != len(text.splitlines()) - 10:
        raise BenchError("the top netlist no longer has the buffers, detector, pump and filter where expected")
    text = "\n".join(lines).replace(".subckt slarix ", ".subckt slarix_fit ").replace(".ends slarix", ".ends slarix_fit")
    path = site["dir"] / "slarix_fit.spice"
    path.write_text(text + "\n")
    return path


def fit_blocks(site, extra, band):
    """Ring frequency at three control voltages and the divider's delay, on transistors."""
    stops = {f"fit{index}": FIT_VMID_STOP if index == 0 else FIT_STOP for index in range(len(FIT_OFFSETS))}
    reduced = fit_top(site)
    with Progress(stops), concurrent.futures.ThreadPoolExecutor(max_workers=FIT_WORKERS) as pool:
        texts = list(pool.map(lambda index: fit_deck(site, extra, band, index, reduced), range(len(FIT_OFFSETS))))
    fit = {"vmid_v": figure(texts[0], "vmid_v")}
    fit["volts"] = [figure(text, "vmid_v") + offset for text, offset in zip(texts, FIT_OFFSETS)]
    fit["mhz"] = [figure(text, "fit_mhz") for text in texts]

    # Time the divider on the vmid deck's edges. slarix-fit refuses a ratio off N and a delay
    # outside one ring period.
    timing = ["fit-divider", "--vdd", repr(site["vdd"]), "--clock", "v(xtop.tap0)", "--enable", "v(xtop.div_en_d)",
              "--from", repr(FIT_VMID_START), "--periods", str(FIT_PERIODS), "--ratio", str(RATIO)]
    fit |= run_fit([*timing, "--divided", "v(xtop.divclk)", str(site["dir"] / FIT_EDGES)],
                   ["divider_first_delay_ps", "divider_delay_ps", "divider_first_count", "divider_ratio"])
    # The model's divider delay ends at the detector input, after the divided clock's buffer
    fit["detector_input_delay_ps"] = run_fit([*timing, "--divided", "v(xtop.divclk_b)", str(site["dir"] / FIT_EDGES)],
                                             ["divider_delay_ps"])["divider_delay_ps"]

    points = sorted(zip(fit["volts"], fit["mhz"]))
    if any(after[1] <= before[1] for before, after in zip(points, points[1:])):
        raise BenchError(f"the ring frequency does not rise with vctrl: {fit['mhz']} MHz at {fit['volts']} V")
    # Fit a parabola through vmid and 0.2 V either side
    fit |= run_fit(["parabola", *parabola_points(fit)], ["gain_mhz_per_v", "curvature_mhz_per_v2", "centre_v", "centre_mhz"])
    return fit


def parabola_points(fit):
    pairs = number_pairs(fit["volts"][:FIT_PARABOLA], fit["mhz"][:FIT_PARABOLA])
    return [word for pair in pairs for word in ("--point", pair)]


def settle_top(site, fit):
    """The top netlist with the oscillator, its buffers and the divider replaced by fitted models."""
    text = (ROOT / "blocks/slarix.spice").read_text()
    # Drop the band, select and count-select drivers too, because their only loads were the
    # replaced blocks, and their 54 idle kit transistors took about an eighth of the run's analysis
    replaced = re.compile(r"(?i)^\s*x(v2i|ring|pb\d|div|drv_b\d|drv_s\d|drv_cs)\s")
    lines = [line for line in text.splitlines() if not replaced.match(line)]
    if len(lines) != len(text.splitlines()) - 20:
        raise BenchError("the top netlist no longer has the converter, ring, eight buffers, divider and nine "
                         "control drivers where expected")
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
    with Progress({"settle": stop}):
        text = run_spice(deck, site["dir"], "settle", cosim=True, may_fail=("lock_at", "lost_at"))
    pump_on = figure(text, "pump_on")
    edge = FIRST_EDGE + PUMP_EDGE * REF_PERIOD + PHASE_STEP
    if not edge < pump_on < edge + REF_PERIOD / 4:
        raise BenchError(f"the pump came on at {pump_on * 1e9:.2f} ns, not just after reference edge {PUMP_EDGE} at {edge * 1e9:.2f} ns")
    settled = {name: figure(text, name) for name in ("end_vctrl", "end_zero")}
    # The delay of the reference buffer is the same on every edge, but one crossing read between
    # time points of 10 to 30 ps moves by about 1 ps with the steps, so take the mean over the
    # cycles of the offsets below
    settled["reference_delay"] = run_fit(["buffer-delay", "--vdd", repr(site["vdd"]), "--source", "v(ref_source)",
                                          "--buffered", "v(refclk)", "--edges", str(SETTLE_MEASURE_CYCLES),
                                          str(site["dir"] / "settle.dat")], ["buffer_delay_s"])["buffer_delay_s"]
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
    # The segment on transistors gives the spur rows their figure, so the fitted oscillator's own
    # spur keeps a name of its own
    settled["figures"] = "".join(("settle_" + line if line.startswith("spur_") else line) + "\n"
                                 for line in done.stdout.splitlines())
    settled["mean_offset"] = figure(done.stdout, "mean_offset_ps") * 1e-12
    return settled


def transistor_segment(site, extra, band, fit, settled, response):
    """Every block on transistors and one supply, started in lock from the settled state, then a phase step."""
    half = site["vdd"] / 2
    ring_mhz = run_fit(["parabola", *parabola_points(fit), "--at", repr(settled["end_vctrl"])], ["fitted_mhz"])["fitted_mhz"]
    ring_period = 1e-6 / ring_mhz
    divided_period = RATIO * ring_period

    # Pause after the first divided edge, then place the reference edges on the divided ones. The
    # ring's phase at the enable moves the first divided edge by up to one ring period.
    divided = SEGMENT_ENABLE + fit["divider_first_count"] * ring_period + fit["divider_first_delay_ps"] * 1e-12
    pause = divided + 2 * ring_period + 1e-9
    tap_from = max(SEGMENT_ENABLE, pause - (SEGMENT_TAP_PERIODS + 2) * ring_period - 1e-9)
    edges = SEGMENT_LOCKED_EDGES + SEGMENT_STEP_EDGES
    stop = divided + divided_period + (edges - 1) * REF_PERIOD + REF_PERIOD / 2 + 5e-9
    shift = settled["mean_offset"] + settled["reference_delay"]
    # The first divided edge leaves the divider with its own delay, so the second one follows it by
    # RATIO ring periods and the difference between the steady and the first delay
    lag = (fit["divider_delay_ps"] - fit["divider_first_delay_ps"]) * 1e-12
    assignments = [
        f"meas tran segment_divided1 when v(xtop.divclk_b)={half} rise=1",
        f"meas tran segment_tap_first when v(xtop.tap0)={half} rise=1 from={tap_from:.6e}",
        f"meas tran segment_tap_last when v(xtop.tap0)={half} rise={SEGMENT_TAP_PERIODS + 1} from={tap_from:.6e}",
        f"let segment_ring_period = (segment_tap_last - segment_tap_first)/{SEGMENT_TAP_PERIODS}",
        f"let segment_first = segment_divided1 + {RATIO}*segment_ring_period + {lag:.6e} - {shift:.6e} - {REF_EDGE / 2:.4e}",
    ]
    points = ["0 0"]
    for index in range(edges):
        late = PHASE_STEP if index >= SEGMENT_LOCKED_EDGES else 0.0
        assignments += [f"let edge{index}a = segment_first + {index * REF_PERIOD + late:.6e}",
                        f"let edge{index}b = edge{index}a + {REF_EDGE:.4e}",
                        f"let edge{index}c = edge{index}a + {REF_PERIOD / 2:.4e}",
                        f"let edge{index}d = edge{index}c + {REF_EDGE:.4e}"]
        points += [f"$&edge{index}a 0", f"$&edge{index}b 1", f"$&edge{index}c 1", f"$&edge{index}d 0"]
    assignments += ["let pump_at = segment_first + 3n", "let pump_up = pump_at + 1e-10"]
    saved = ["refclk", "xtop.divclk_b", "xtop.tap0", "xspine0.s4", "vctrl", "xtop.xfilter.zero", "inwin", "vdd_chip",
             *(f"vdd_{group}" for group in SUPPLIES), *(f"vsense_{group}#branch" for group in SUPPLIES)]
    deck = "\n".join([
        "Slarix transistor segment started in lock",
        preamble(site, extra, shared_supply=True),
        # Drive every input from the on-chip supply, as the logic and the reference buffer's driver
        # would be. A control level 1 mV above the kit buffers' supply made ngspice fail at its first
        # steps (doc/failures/loop-segment-supply-start.md).
        control_sources(band, div_en=None, pump_en=None).replace(" 0 {vdd}", " vdd_chip 0"),
        f"vsegment_enable enable_level 0 pwl(0 0 {SEGMENT_ENABLE:.4e} 0 {SEGMENT_ENABLE + 1e-10:.4e} 1)",
        "bsegment_enable div_en 0 v = v(vdd_chip)*v(enable_level)",
        # The pump and the reference wait until the divided edge has been seen
        "vsegment_pump pump_level 0 pwl(0 0 1 0)",
        "bsegment_pump pump_en 0 v = v(vdd_chip)*v(pump_level)",
        "vref_source ref_level 0 pwl(0 0 1 0)",
        "bref_source ref_source 0 v = v(vdd_chip)*v(ref_level)",
        "rref_source ref_source ref_in 50",
        TOP,
        BUFFER_NODESETS,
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
        "alter @vsegment_pump[pwl] = [ 0 0 $&pump_at 0 $&pump_up 1 ]",
        "delete all",
        "resume",
        f"wrdata segment.dat {' '.join(f'v({name})' if '#' not in name else name for name in saved)}",
        "print segment_divided1 segment_ring_period segment_first",
        ".endc",
        ".end",
        "",
    ])
    with Progress({"segment": stop}):
        text = run_spice(deck, site["dir"], "segment")
    divided1 = figure(text, "segment_divided1")
    first = figure(text, "segment_first")
    tap_period = figure(text, "segment_ring_period")
    if not pause - 4 * ring_period - 1e-9 < divided1 < pause:
        raise BenchError(f"the first divided edge came at {divided1 * 1e9:.2f} ns, not within two ring periods "
                         f"of the {(pause - 2 * ring_period - 1e-9) * 1e9:.2f} ns that the fit expects")
    if abs(tap_period / ring_period - 1) > 0.01:
        raise BenchError(f"the ring ran at {1e-6 / tap_period:.1f} MHz before the reference started, "
                         f"against {ring_mhz:.1f} MHz from the fit at the settled vctrl")
    if first < pause + 1e-9:
        raise BenchError(f"the first reference edge at {first * 1e9:.2f} ns would come before the pause at {pause * 1e9:.2f} ns")
    say(f"transistor segment: ring at {1e-6 / tap_period:.2f} MHz before the reference, {ring_mhz:.2f} MHz from the fit")

    # Read the spur of phase 0 at the spine load and the power over the cycles in lock, then check
    # the count and the correction over the stepped edges. The correction is read on C1, which
    # holds the net charge, because vctrl carries each pulse.
    step_at = first + SEGMENT_LOCKED_EDGES * REF_PERIOD + PHASE_STEP
    locked_from = first + REF_PERIOD
    locked_to = first + (SEGMENT_LOCKED_EDGES - 1) * REF_PERIOD
    command = [str(MEASURE), "--vdd", str(site["vdd"]), "--ref", "v(refclk)", "--div", "v(xtop.divclk_b)",
               "--clock", "v(xspine0.s4)", "--control", "v(xtop.xfilter.zero)", "--segment-from", f"{step_at:.6e}",
               "--expect-ratio", str(RATIO), "--power-window", f"{locked_from:.6e}:{locked_to:.6e}",
               "--spur-window", f"{locked_from:.6e}:{locked_to + REF_PERIOD / 4:.6e}", "--cycles", str(SEGMENT_STEP_EDGES),
               "--response-out", str(site["dir"] / "segment_response.txt"),
               "--model-response", str(response), "--step-ps", f"{-PHASE_STEP * 1e12:.0f}"]
    # Leave out the control drivers, which are static here and draw only leakage
    for group in SUPPLIES[1:]:
        command += ["--sense", f"{group}:v(vdd_{group}):vsense_{group}#branch"]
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

    # Give the on-chip supply over the cycles in lock
    supply = [volts for time, volts in zip(data["time"], data["v(vdd_chip)"]) if locked_from <= time <= locked_to]
    if len(supply) < 2:
        raise BenchError("the transistor segment holds no on-chip supply in lock")
    span = (f"segment_vctrl_min_v = {min(stepped):.4f}\nsegment_vctrl_max_v = {max(stepped):.4f}\n"
            f"segment_supply_min_v = {min(supply):.5f}\nsegment_supply_ripple_mv = {(max(supply) - min(supply)) * 1e3:.3f}\n")
    kept = ("segment_", "power_", "model_error", "spur_")
    return span + "".join(line + "\n" for line in done.stdout.splitlines() if line.startswith(kept))


def split_run(site, extra, band):
    started = cpu_seconds()
    say(f"fitting the ring and divider at band {band} on transistors")
    fit = fit_blocks(site, extra, band)
    for index, (volts, mhz) in enumerate(zip(fit["volts"], fit["mhz"])):
        print(f"fit{index}_vctrl_v = {volts:.4f}")
        print(f"fit{index}_mhz = {mhz:.3f}")
    print(f"fit_gain_mhz_per_v = {fit['gain_mhz_per_v']:.2f}")
    print(f"divider_delay_ps = {fit['divider_delay_ps']:.1f}")
    print(f"detector_input_delay_ps = {fit['detector_input_delay_ps']:.1f}")
    print(f"divider_first_count = {int(round(fit['divider_first_count']))}")
    print(f"fit_cpu_s = {cpu_seconds() - started:.1f}")
    say(f"fit done in {cpu_seconds() - started:.0f} s of CPU: ring {', '.join(f'{mhz:.1f}' for mhz in fit['mhz'])} MHz")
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
    say(f"settling run and model step done in {cpu_seconds() - mark:.0f} s of CPU, "
        f"settled at {settled['end_vctrl']:.4f} V with the lock flag at {settled['lock_flag_us']:.3f} us")

    mark = cpu_seconds()
    say("running the transistor segment on one supply from the settled state")
    segment = transistor_segment(site, extra, band, fit, settled, response)
    print(segment, end="")
    print(f"segment_cpu_s = {cpu_seconds() - mark:.1f}")
    print(f"loop_cpu_s = {cpu_seconds() - started:.1f}")
    say(f"segment done in {cpu_seconds() - mark:.0f} s of CPU, split run {cpu_seconds() - started:.0f} s")


def model_response(site, extra, band, fit):
    """The model's offsets after the segment's phase step, from the corner's block figures."""
    # Take the ring and the divider from this bench's own fit at the preset band, and the other
    # blocks from the model bench's measurements, so the model and the segment see the same ring
    order = sorted(range(len(fit["volts"])), key=lambda index: fit["volts"][index])
    ring = {"volts": [fit["volts"][index] for index in order],
            "table": {band: [fit["mhz"][index] * 1e6 for index in order]}}
    divider = (int(round(fit["divider_first_count"])), fit["detector_input_delay_ps"] * 1e-12)
    # Two block runs at a time, so that three ngspice runs share the machine with the settling run
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(measure, site, extra) for measure in
                (measure_static, measure_pole, measure_detector, measure_startup)]
        (pump, filter_rc), pole, detector, startup = (run.result() for run in runs)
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


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Slarix loop bench, run by signoff")
    parser.add_argument("--whole-deck", default="", help="corners, with commas between them, at which to run the whole transistor deck")
    options = parser.parse_args()
    sys.exit(main(lambda: loop(corner(), [name for name in options.whole_deck.split(",") if name]), []))
