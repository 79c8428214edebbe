#!/usr/bin/env python3
# Slarix model bench

import argparse
import math
import pathlib
import os
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spice import (BenchError, buffer_nodesets, RATIO, REF_FREQUENCY, REF_PERIOD, ROOT, VCTRL_MAX, VCTRL_MIN, VMID_RATIO,
                   bench_cpu_seconds, block_preamble, control_start, corner, crossings, drivers, figure, kit_cells,
                   main, pwl_text, read_wrdata, run_spice, say, transient)  # noqa: E402
import noise_bench  # noqa: E402

MODEL = pathlib.Path(os.environ.get("SLARIX_MODEL", ROOT / "build/model/slarix-model"))
FIT = ROOT / "build/model/slarix-fit"
MODEL_RATIOS = range(10, 17)
END_BANDS = (0, 31)

# Each control voltage is one transient that steps the band word down from 31 to 0 and
# measures every band between steps. A band step settles within one ring period, while a
# step of vctrl makes the phase buffers' self-bias drift back over about 6 ns and moves the
# ring's load, so vctrl stays fixed within a run. The transient pauses to find each band's
# last measured edge, a tenth of a period after the one that its first period predicts.
# The guesses set the first pauses and the transient's limit, twice the time of 4.3 periods
# a band at the guesses.
RING_START_EDGES = 5
RING_SKIP_EDGES = 1
RING_MEASURE_PERIODS = 2
RING_DWELL_PERIODS = 4.3
RING_SWITCH_DELAY = 0.2e-9
RING_PROBE_GUESS_HZ = {31: 700e6, 16: 400e6, 0: 230e6}
RING_CHECK_SHARE = 0.1
RING_PAUSE_LIMIT = 4000
VMID_INDEX = 2
VMID_ROUNDS = 3
PUMP_STEP = 0.1

# The detector run changes the phase error on every 4.5 ns cycle, lagging first, then leading
DETECTOR_PERIOD = 4.5e-9
DETECTOR_WARMUP = 3
DETECTOR_OFFSETS = [round(0.35 + 0.1 * k, 2) for k in range(8)]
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


def run_fit(arguments, names):
    """Run slarix-fit and keep the figures it prints under the given names."""
    if not FIT.exists():
        raise BenchError(f"{FIT} is missing: run 'make build' first")
    done = subprocess.run([str(FIT), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"slarix-fit {arguments[0]} failed: {done.stderr.strip()[-600:]}")
    return {name: figure(done.stdout, name) for name in names}


def number_pairs(first, second):
    return [f"{one!r}:{other!r}" for one, other in zip(first, second)]


def counts_fast(frequency, target):
    return frequency * 64 / target >= 65


def picked_band(frequencies, target):
    """The band that the search leaves: the highest band that does not count fast at vmid."""
    slow = [band for band, frequency in frequencies.items() if not counts_fast(frequency, target)]
    if not slow:
        raise BenchError(f"every band counts fast at vmid for {target / 1e6:.0f} MHz, so the search would end in cal_fail")
    return max(slow)


def possible_bands(frequencies, target):
    """The bands that the search can leave. A band between the target and one count above it
    counts 64 or 65 edges by the phase of its window, so the band below it can be left too."""
    band = picked_band(frequencies, target)
    if frequencies[band] > target and band > 0:
        return (band - 1, band)
    return (band,)


def vmid_picks(vmid):
    """The bands that the search can leave at every ratio, from bands measured at vmid."""
    every = interpolated_bands(vmid)
    return {ratio: possible_bands(every, ratio * REF_FREQUENCY) for ratio in MODEL_RATIOS}


def count_edges(picks):
    """The bands whose counts at vmid decide each pick: the possible bands and the band above them."""
    return {band for bands in picks.values() for band in (*bands, bands[-1] + 1) if band <= 31}


def table_bands(vmid, picks):
    """The end bands and every band that the search can leave, and the band above a pick wherever
    the period interpolation between the others would move that pick."""
    bands = set(END_BANDS) | {band for possible in picks.values() for band in possible}
    while True:
        restricted = vmid_picks({band: vmid[band] for band in bands})
        moved = [ratio for ratio, possible in restricted.items() if possible != picks[ratio]]
        if not moved:
            return sorted(bands, reverse=True)
        added = {min(picks[ratio][-1] + 1, 31) for ratio in moved} - bands
        if not added or not added <= set(vmid):
            raise BenchError(f"the bands measured at vmid cannot hold the picks of N = {moved}")
        bands |= added


def check_picks(table, picks):
    """The measured table must hold every band that it lets the search leave, and those bands must
    be the ones that chose the table's bands."""
    measured = vmid_picks({band: row[VMID_INDEX] for band, row in table.items()})
    for ratio, possible in measured.items():
        missing = [band for band in possible if band not in table]
        if missing:
            raise BenchError(f"N = {ratio}: the measured table picks band {missing[0]}, which it does not hold")
        if possible != picks[ratio]:
            raise BenchError(f"N = {ratio}: the measured table picks bands {list(possible)} where the runs at vmid "
                             f"picked {list(picks[ratio])}")
    return measured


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


def ring_volts(site):
    vmid = VMID_RATIO * site["vdd"]
    return [VCTRL_MIN, vmid - 0.1, vmid, vmid + 0.1, VCTRL_MAX]


def band_stepping(bands, guesses, vdd):
    """Control lines of one staircase before and after its transient, and the time that the
    guesses give it. Each band holds until the last edge that slarix-fit segments measures has
    passed, which the lines find by pausing the transient, and then steps to the next. Every
    switch time is printed."""
    def band_word(band):
        return [f"alter vsource_band{bit} dc = {vdd if (band >> bit) & 1 else 0}" for bit in range(5)]

    limit = sum((RING_DWELL_PERIODS + (RING_START_EDGES if index == 0 else 0)) / guesses[band]
                for index, band in enumerate(bands))
    before = [*band_word(bands[0]), "let ring_begin = 0", "let ring_pauses = 0", f"let ring_estimate = {1 / guesses[bands[0]]:.4e}",
              "delete all", f"stop when time > {RING_START_EDGES / guesses[bands[0]]:.4e}"]
    lines = []
    for index, band in enumerate(bands):
        edges = RING_SKIP_EDGES + RING_MEASURE_PERIODS + 1 + (RING_START_EDGES if index == 0 else 0)
        find = f"meas tran ring_edge when v(p0)=v(p4) rise={edges} from=$&ring_begin"
        lines += [
            "let ring_edge = 0",
            find,
            "while ring_edge <= ring_begin",
            "  let ring_pauses = ring_pauses + 1",
            f"  if ring_pauses > {RING_PAUSE_LIMIT}",
            "    break",
            "  end",
            "  let ring_now = time[length(time) - 1]",
            "  let ring_check = ring_now + 0.5 * ring_estimate",
            "  let ring_first = 0",
            "  let ring_second = 0",
            "  meas tran ring_first when v(p0)=v(p4) rise=1 from=$&ring_begin",
            "  meas tran ring_second when v(p0)=v(p4) rise=2 from=$&ring_begin",
            # Once two edges are in, wait for the last one that this period predicts
            "  if ring_second > ring_first",
            "    let ring_estimate = ring_second - ring_first",
            f"    let ring_check = ring_second + {edges - 2 + RING_CHECK_SHARE} * ring_estimate",
            "    if ring_check < ring_now",
            f"      let ring_check = ring_now + {RING_CHECK_SHARE} * ring_estimate",
            "    end",
            "  end",
            "  delete all",
            "  stop when time > $&ring_check",
            "  resume",
            "  let ring_edge = 0",
            f"  {find}",
            "end",
            "let ring_switch = time[length(time) - 1]",
            "print ring_switch",
        ]
        if index + 1 < len(bands):
            # Wait first for about the second edge of the next band, from this band's period
            # scaled by the guesses, because every pause costs as much as several time steps
            after = bands[index + 1]
            lines += [*band_word(after), f"let ring_begin = ring_switch + {RING_SWITCH_DELAY:.4e}",
                      f"let ring_estimate = ring_estimate * {guesses[band] / guesses[after]:.6f}",
                      "let ring_check = ring_switch + 1.6 * ring_estimate", "delete all", "stop when time > $&ring_check",
                      "resume"]
    return before, lines, limit


def source_levels(vdd, **levels):
    """Static control inputs from sources through 100 ohm."""
    # The logic's kit buffers set the same levels and cost about a seventh of a ring deck's time
    lines = []
    for name, level in levels.items():
        lines += [f"vsource_{name} {name}_source 0 {vdd if level else 0}", f"rdrive_{name} {name}_source {name} 100"]
    return "\n".join(lines)


def ring_staircases(site, extra, name, bands, volts, guesses):
    """Ring frequency and supply current of each band at each control voltage, on transistors.
    guesses holds a low estimate of each band's frequency at each voltage."""
    lines = [
        block_preamble(site, extra, "Slarix ring, bank, converter and bias, loaded by the phase buffers", "bias", "osc", "buf"),
        f".include {ROOT / 'benches/spine.spice'}",
        ".option method=trap klu trtol=20",
        # Hold shorts the converter's gate filter, as it does before the search, so the fixed
        # tail current follows the operating point without a microsecond settling
        source_levels(site["vdd"], band0=0, band1=0, band2=0, band3=0, band4=0, bias_en=1, osc_en=1, hold=1),
        "xbias vdd_bias 0 bias_en ib_pump ib_v2i vmid bias",
        "xpump_input ib_pump ib_pump vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=10 l=2 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        f"vcontrol vctrl 0 dc {volts[0]:.4f}",
        "xv2i vdd_osc 0 vctrl ib_v2i hold osc_en itail v2i",
        "vsense_ring vdd_osc ring_supply 0",
        "xring ring_supply 0 itail band0 band1 band2 band3 band4 p0 p1 p2 p3 p4 p5 p6 p7 ring",
        *(f"xpb{k} vdd_buf 0 p{k} p{(k + 4) % 8} ph{k} tap{k} osc_en phasebuf" for k in range(8)),
        buffer_nodesets(),
        *(f"xspine{k} ph{k} spine" for k in range(8)),
        "* divider input on the tap of buffer 0",
        "xtap_load tap0 0 0 vdd_buf vdd_buf tap_load sky130_fd_sc_hd__inv_1",
        ".ic v(p0)={vdd} v(p4)={vdd*0.5}",
        ".control",
        *control_start(),
        "save v(p0) v(p4) i(vsense_ring)",
    ]
    for index, level in enumerate(volts):
        before, stepping, limit = band_stepping(bands, guesses[index], site["vdd"])
        # The transient may run to twice the time that the guesses give, and stays paused after
        # the last band's edge
        lines += [f"alter vcontrol dc = {level:.4f}", *before, transient(site, 2 * limit), *stepping,
                  "let ring_a = i(vsense_ring)", f"wrdata {name}_v{index}.dat v(p0) v(p4) ring_a", "destroy all"]
    lines += [".endc", ".end", ""]
    text = run_spice("\n".join(lines), site["dir"], name, may_fail=("ring_edge", "ring_first", "ring_second"))
    switches = [float(value) for value in re.findall(r"(?m)^ring_switch\s*=\s*([-+0-9.eE]+)", text)]
    if len(switches) != len(volts) * len(bands):
        raise BenchError(f"{name}: {len(switches)} band switches printed where {len(volts) * len(bands)} were run")

    table, currents = {band: [] for band in bands}, {band: [] for band in bands}
    for index in range(len(volts)):
        ends = switches[index * len(bands):(index + 1) * len(bands)]
        starts, stop = [0.0, *ends[:-1]], ends[-1]
        path = site["dir"] / f"{name}_v{index}.dat"
        found = run_fit(["segments", "--plus", "v(p0)", "--minus", "v(p4)", "--starts", ",".join(repr(start) for start in starts),
                         "--stop", repr(stop), "--skip", str(RING_SKIP_EDGES), "--start-skip", str(RING_START_EDGES),
                         "--switch-delay", repr(RING_SWITCH_DELAY), "--periods", str(RING_MEASURE_PERIODS),
                         str(path)], [f"segment{k}_hz" for k in range(len(bands))])
        for k, (band, current) in enumerate(zip(bands, segment_currents(path, starts, stop))):
            table[band].append(found[f"segment{k}_hz"])
            currents[band].append(current)
    return table, currents


def segment_currents(path, starts, stop):
    """The ring's mean supply current over the periods that slarix-fit segments measures in each
    segment, between the first and the last edge that it keeps."""
    data = read_wrdata(path)
    times, current = data["time"], data["ring_a"]
    edges = crossings(times, [plus - minus for plus, minus in zip(data["v(p0)"], data["v(p4)"])])
    found = []
    for index, start in enumerate(starts):
        begin = start + (RING_SWITCH_DELAY if index else 0.0)
        end = starts[index + 1] if index + 1 < len(starts) else stop
        kept = [edge for edge in edges if begin < edge <= end][RING_SKIP_EDGES + (RING_START_EDGES if index == 0 else 0):]
        if len(kept) < RING_MEASURE_PERIODS + 1:
            raise BenchError(f"{path.name}: segment {index} keeps {len(kept)} ring edges for its current")
        first, last = kept[0], kept[-1]
        points = [(first, value_at(times, current, first))]
        points += [(time, value) for time, value in zip(times, current) if first < time < last]
        points.append((last, value_at(times, current, last)))
        charge = sum((later - earlier) * (low + high) / 2 for (earlier, low), (later, high) in zip(points, points[1:]))
        found.append(charge / (last - first))
    return found


def search_vmid(site, extra, vmid):
    """Every band whose count at vmid decides a pick, measured at vmid: bands 31, 16 and 0 first,
    then the bands that the estimate lets the search leave and the band above them, until every
    pick rests on measured bands."""
    probe, probe_currents = ring_staircases(site, extra, "ring_probe", list(RING_PROBE_GUESS_HZ), [vmid], [RING_PROBE_GUESS_HZ])
    probe = {band: row[0] for band, row in probe.items()}

    # Keep band 16 of the probe as an estimate alone, because the first period after its step
    # from band 31 reads about 1 % fast at tt
    measured = {band: probe[band] for band in END_BANDS}
    currents = {band: probe_currents[band][0] for band in END_BANDS}
    picks, source = vmid_picks(probe), probe
    for round_number in range(1, VMID_ROUNDS + 2):
        say(f"bands that the search can leave at N = 10 to 16, from bands {sorted(source)} at vmid: "
            f"{', '.join('/'.join(map(str, possible)) for possible in picks.values())}")
        wanted = sorted(count_edges(picks) - set(measured), reverse=True)
        if not wanted:
            return measured, currents, picks
        if round_number > VMID_ROUNDS:
            break

        # Lead with band 31, whose figure is dropped, because the phase buffers' self-bias keeps
        # the ring drifting by a few tenths of a percent over the first 10 ns. Guess a little
        # below the estimate, in case it reads one fast.
        guess = interpolated_bands({**probe, **measured})
        staircase = [31] + [band for band in wanted if band != 31]
        found, found_currents = ring_staircases(site, extra, f"ring_vmid{round_number}", staircase, [vmid],
                                                [{band: 0.95 * guess[band] for band in staircase}])
        measured |= {band: found[band][0] for band in wanted}
        currents |= {band: found_currents[band][0] for band in wanted}
        picks, source = vmid_picks(measured), measured
    raise BenchError(f"the picks at vmid still rest on unmeasured bands after {VMID_ROUNDS} runs")


def scaled_rows(vmid, full, bands):
    """Table rows of bands measured at vmid alone: each voltage's figure is the vmid figure times
    that voltage's ratio to vmid on the fully measured bands, linear in the band word between them."""
    known = sorted(full)
    rows = {}
    for band in bands:
        if band in full:
            rows[band] = list(full[band])
            continue
        lower = max((word for word in known if word <= band), default=known[0])
        upper = min((word for word in known if word >= band), default=known[-1])
        share = (band - lower) / (upper - lower) if upper != lower else 0.0
        rows[band] = [vmid[band] * ((1 - share) * full[lower][index] / full[lower][VMID_INDEX]
                                    + share * full[upper][index] / full[upper][VMID_INDEX])
                      for index in range(len(full[lower]))]
    return rows


def measure_ring(site, extra):
    """Bands at vmid until every pick for N = 10 to 16 is measured with the band above it. Then the
    end bands and the bands of N = 16 at the other voltages, which scale the other bands there."""
    volts = ring_volts(site)
    vmid = volts[VMID_INDEX]
    measured, vmid_currents, picks = search_vmid(site, extra, vmid)
    bands = table_bands(measured, picks)
    full = sorted(set(END_BANDS) | set(picks[RATIO]), reverse=True)
    others = [level for level in volts if level != vmid]
    say(f"table bands {bands}; measuring bands {full} at {', '.join(f'{level:.3f}' for level in others)} V")

    # Step to the bands of N = 16 through the band above them, whose figure is dropped. After a
    # step of many bands, as from 31 to 17, the ring takes two or three periods to settle, which
    # read band 17 1.5 % fast at ff_cold. Guess lower below vmid, where the ring runs slower.
    settle = [band for band in (picks[RATIO][-1] + 1,) if band < 31 and band not in full]
    staircase = sorted(full + settle, reverse=True)
    scales = [0.80 if level < vmid - 0.15 else 0.90 if level < vmid else 1.0 for level in others]
    found, found_currents = ring_staircases(site, extra, "ring_table", staircase, others,
                                            [{band: measured[band] * scale for band in staircase} for scale in scales])
    rows = {band: found[band][:VMID_INDEX] + [measured[band]] + found[band][VMID_INDEX:] for band in full}
    currents = {band: found_currents[band][:VMID_INDEX] + [vmid_currents[band]] + found_currents[band][VMID_INDEX:]
                for band in full}
    table = scaled_rows(measured, rows, bands)
    return volts, table, full, check_picks(table, picks), currents


def measure_static(site, extra):
    """Pump currents through the real bias, and the filter at the corner."""
    vdd = site["vdd"]
    vmid = VMID_RATIO * vdd
    sweep = f"dc vpump_control {VCTRL_MIN} {VCTRL_MAX + PUMP_STEP / 4:.4f} {PUMP_STEP}"
    deck = "\n".join([
        block_preamble(site, extra, "Slarix pump currents and loop filter", "bias", "pump"),
        source_levels(vdd, bias_en=1, pump_en=1, released=0),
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

    filter_rc = run_fit(["filter", "--frequency", repr(FILTER_PROBE),
                         "--admittance", f"{figure(text, 'filter_y_re')!r},{figure(text, 'filter_y_im')!r}",
                         "--zero-ratio", f"{figure(text, 'filter_h_re')!r},{figure(text, 'filter_h_im')!r}"],
                        ["filter_r_ohm", "filter_c1_f", "filter_c2_f"])
    filter_rc = (filter_rc["filter_r_ohm"], filter_rc["filter_c1_f"], filter_rc["filter_c2_f"])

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
    return run_fit(["pole", "--response", "tail_gain", str(site["dir"] / "converter.dat")], ["pole_hz"])["pole_hz"]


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
    lagging = ",".join(number_pairs(measured[:count], [int(flag) for flag in inside[:count]]))
    leading = ",".join(number_pairs([-offset for offset in measured[count:]], [int(flag) for flag in inside[count:]]))
    window = run_fit(["window", "--reset", repr(reset), "--lagging", lagging, "--leading", leading],
                     ["window_lagging_s", "window_leading_s", "window_s"])
    return {"reset": reset, "on": max(up_off - up_on, dn_off - dn_on), "lagging": window["window_lagging_s"], "leading": window["window_leading_s"],
            "window": window["window_s"]}


def measure_divider(site, extra):
    """The divider's delay from its clock edge to the divided edge at the detector input, and the
    clock edges from its enable to the first divided edge, with the enable in the low half of the clock."""
    vdd = site["vdd"]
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
        source_levels(vdd, sel0=0, sel1=1, sel2=1, cnt_sel=0),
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

    timing = run_fit(["divider", "--vdd", repr(vdd), "--clock", "v(clk)", "--enable", "v(en)", "--divided", "v(divclk_b)",
                      "--period", repr(period), str(site["dir"] / "divider.dat")], ["divider_first_count", "divider_delay_s"])
    return int(timing["divider_first_count"]), timing["divider_delay_s"]


def measure_startup(site, extra):
    """bias_en to settled bias currents, and osc_en to the settled ring tail current, with hold
    asserted as the logic does from reset."""
    vdd = site["vdd"]
    enable = 10e-9
    oscillator = enable + START_OSC
    stop = oscillator + START_STOP
    deck = "\n".join([
        block_preamble(site, extra, "Slarix bias and tail start-up", "bias", "pump", "osc"),
        source_levels(vdd, hold=1, pump_en=0, up=0, upb=1, dn=0, dnb=1),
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
    found = run_fit(["startup", "--vdd", repr(vdd), "--bias-enable", "v(bias_en)", "--osc-enable", "v(osc_en)",
                     "--bias-current", "i(vsense_pump)", "--bias-current", "i(vsense_v2i)", "--tail-current", "i(vsense_tail)",
                     "--tolerance", repr(START_TOLERANCE), "--window", repr(START_FINAL_WINDOW),
                     str(site["dir"] / "startup.dat")], ["bias_start_s", "tail_start_s", "tail_current_a"])
    return {"bias": found["bias_start_s"], "tail": found["tail_start_s"], "tail_current": found["tail_current_a"]}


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
        *([f"# ring bands {', '.join(map(str, sorted(ring['full'])))} measured at every voltage, the others at vmid "
           "and scaled by the measured bands' ratios to vmid"] if set(ring.get("full", table)) != set(table) else []),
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
    volts, table, full, picks, currents = measure_ring(site, extra)
    lap("ring")
    ring = {"volts": volts, "table": table, "full": full}

    # Figures of the fit, at the highest band that the search can leave at N = 16
    vmid = VMID_RATIO * site["vdd"]
    top = picks[RATIO][-1]
    if top not in table:
        raise BenchError(f"band {top}, the pick at N = {RATIO}, is missing from the ring table")
    middle = pump["volts"].index(min(pump["volts"], key=lambda level: abs(level - vmid)))
    figures |= {
        "kvco_band": top,
        "ring_n16_vmid_mhz": table[top][VMID_INDEX] / 1e6,
        "kvco_n16_mhz_per_v": run_fit(["slope", *(word for point in number_pairs(volts, table[top]) for word in ("--point", point)),
                                       "--at", repr(vmid + 0.05)], ["slope_hz_per_v"])["slope_hz_per_v"] / 1e6,
        "ring_band0_vmid_mhz": table[0][VMID_INDEX] / 1e6,
        "ring_band31_vmid_mhz": table[31][VMID_INDEX] / 1e6,
        "ring_bands_measured": len(table),
        "ring_bands_full": len(full),
        "ring_bands_ambiguous": sum(len(possible) - 1 for possible in picks.values()),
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
    operating = {"picks": picks, "pump_on": detector["on"], "volts": volts, "table": table, "currents": currents}
    return parameter_text(site, ring, pump, detector, divider, startup, filter_rc, pole), figures, operating


def ring_gains(operating, band, vctrl):
    """Kvco (Hz/V) and the tail gain (Hz/A) of a band at vctrl, from parabolas of its frequency and
    ring current through the three table voltages around vctrl."""
    volts = operating["volts"]
    if band not in operating["currents"]:
        raise BenchError(f"band {band} has no ring currents in the table")
    middle = min(range(1, len(volts) - 1), key=lambda index: abs(volts[index] - vctrl))
    slopes = []
    for values in (operating["table"][band], operating["currents"][band]):
        points = number_pairs(volts[middle - 1:middle + 2], values[middle - 1:middle + 2])
        fit = run_fit(["parabola", *(word for point in points for word in ("--point", point))],
                      ["centre_v", "gain_mhz_per_v", "curvature_mhz_per_v2"])
        slopes.append(fit["gain_mhz_per_v"] + 2 * fit["curvature_mhz_per_v2"] * (vctrl - fit["centre_v"]))
    kvco, current = slopes
    if not (kvco > 0 and current > 0):
        raise BenchError(f"band {band}'s frequency and ring current do not both rise with vctrl at {vctrl:.4f} V")
    return kvco, kvco / current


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


def model(site, stage):
    started = bench_cpu_seconds()
    extra = site["dir"] / "kit_cells.spice"
    extra.write_text(kit_cells(site["netlist"], ROOT / "blocks/slarix.spice"))
    parameters = site["dir"] / "params.txt"
    text, figures, operating = measure_blocks(site, extra)
    parameters.write_text(text)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    say(f"parameter file written to {parameters}")
    if stage == "params":
        return

    # Lock from reset at every ratio
    say("running the loop model from reset at N = 10 to 16")
    lock, text = run_model(["lock", "--params", str(parameters), "--all-ratios"], ["lock_time_us"])
    for ratio in MODEL_RATIOS:
        lock[f"lock_time_us_n{ratio}"] = figure(text, f"lock_time_us_n{ratio}")
        lock[f"band_n{ratio}"] = int(figure(text, f"band_n{ratio}"))
        if lock[f"band_n{ratio}"] not in operating["picks"][ratio]:
            raise BenchError(f"the model's search leaves band {lock[f'band_n{ratio}']} at N = {ratio}, where the ring "
                             f"table lets it leave {list(operating['picks'][ratio])}")
    for name, value in lock.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    # The linear loop where the model locks at N = 16
    band = lock[f"band_n{RATIO}"]
    vctrl = figure(text, f"lock_vctrl_v_n{RATIO}")
    point = ["--params", str(parameters), "--ratio", str(RATIO), "--band", str(band), "--vctrl", f"{vctrl:.6f}"]
    loop_figures, _ = run_model(["loop", *point], ["crossover_mhz", "phase_margin_deg", "kvco_mhz_per_v", "icp_ua", "vctrl_v"])
    for name, value in loop_figures.items():
        print(f"{name if name in ('crossover_mhz', 'phase_margin_deg') else 'loop_' + name} = {value:.6g}")

    # Jitter from the noise sources, an estimate from device noise and simulated sensitivities
    say("measuring the noise sources")
    gains = ring_gains(operating, band, vctrl)
    noise = pathlib.Path(noise_bench.measure_noise(site, extra, site["dir"], band=band, vctrl=vctrl,
                                                   pump_on=operating["pump_on"], gains=gains))
    _, text = run_model(["jitter", "--noise", str(noise), *point], ["jitter_ps"])
    for line in text.splitlines():
        if line.startswith("jitter_"):
            print(line)
    print(f"model_cpu_s = {bench_cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Slarix model bench, run by signoff")
    parser.add_argument("--stage", choices=["all", "params"], default="all", help="stop after the parameter file")
    options = parser.parse_args()
    sys.exit(main(lambda: model(corner(), options.stage), []))
