#!/usr/bin/env python3
# Slarix noise bench

import argparse
import math
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spice import (BenchError, buffer_nodesets, ROOT, KIT_CELLS, PRESET_BANDS, RATIO, REF_FREQUENCY, cpu_seconds,  # noqa: E402
                   figure, kit_cells, run_spice, say)

ISF = ROOT / "build/model/slarix-isf"
TARGET = RATIO * REF_FREQUENCY
FAST_LIMIT = TARGET * 65 / 64
BOLTZMANN = 1.380649e-23

# Offsets of every line in the noise file, ten a decade from 10 kHz to 25 MHz
OFFSETS = [10e3 * 10 ** (k / 10) for k in range(34)] + [25e6]

# Operating-point run: the band above at vmid when the band is searched here, then the band at
# three control levels, or at two either side of a vctrl given. Each window holds the first crossing and five periods down to 640 MHz,
# and ends where the next change starts. The ring settles from its initial condition and after
# each change before the next window opens.
OP_PERIODS = 5
OP_SPAN = 10e-9
OP_FIRST = 10e-9
OP_SETTLE = 7e-9
OP_LEVELS = [("vmid", 0.0), ("low", -0.1), ("high", 0.15)]

# Charge kicks into ring node p0, run at the operating point's time step so that the ring runs
# at the period that the operating point gave
KICKS = 20
KICK_SPACING = 4
KICK_PHASE_STEP = 0.08
KICK_SETTLE = 2.0
KICK_CHARGE = 4e-15
KICK_EDGE = 2e-12
KICK_FLAT = 4e-12
KICK_START = 12e-9

# Bias points of the cycle for the ring's device noise
BIAS_POINTS = 16


def band_sources(band_of_time):
    """Band bits through 100 ohm, each a PWL of (time, band) steps."""
    lines = []
    for bit in range(5):
        levels = ["{vdd}" if (band >> bit) & 1 else "0" for _, band in band_of_time]
        points = [f"0 {levels[0]}"]
        for (time, _), before, after in zip(band_of_time[1:], levels, levels[1:]):
            points.append(f"{time:.4e} {before} {time + 1e-10:.4e} {after}")
        lines += [f"vband{bit} band{bit}_source 0 pwl({' '.join(points)})",
                  f"rband{bit} band{bit}_source band{bit} 100"]
    return "\n".join(lines)


def ring_deck(site, title, band_of_time, control, body):
    """Bias, converter, ring with its bank and the eight loaded phase buffers."""
    # Drive the static controls through 100 ohm without the logic's kit buffers, which
    # would add a tenth of the devices to the longest run
    enables = []
    for name, level in (("en", 1), ("bias_en", 1), ("hold", 0)):
        enables += [f"v{name} {name}_source 0 {'{vdd}' if level else '0'}",
                    f"r{name} {name}_source {name} 100"]
    return "\n".join([
        title,
        f".include {site['header']}",
        f".include {site['netlist']}",
        f".include {ROOT / 'benches/spine.spice'}",
        "vsup vdd 0 {vdd}",
        "vring vdd_ring 0 {vdd}",
        "xbias vdd 0 bias_en ib_pump ibias vmid bias",
        "xpump_diode ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 m=2 ad={6.5*0.29} as={6.5*0.29} "
        "pd={2*(6.5+0.29)} ps={2*(6.5+0.29)}",
        band_sources(band_of_time),
        *enables,
        control,
        "xconverter vdd 0 vctrl ibias hold en itail v2i",
        "xring vdd_ring 0 itail band0 band1 band2 band3 band4 p0 p1 p2 p3 p4 p5 p6 p7 ring",
        *(f"xpb{k} vdd 0 p{k} p{(k + 4) % 8} out{k} tap{k} en phasebuf" for k in range(8)),
        buffer_nodesets(),
        *(f"xspine{k} out{k} spine" for k in range(8)),
        "xclkn clkb tap0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}",
        "xclkp clkb tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}",
        "cw_clkb clkb 0 1f",
        body,
        ".end",
        "",
    ])


def ring_step(site):
    """The transient step of the ring decks: 50 a period at 800 MHz, and 20 ps below 0 C, where
    the phase buffers fail Newton now and then on longer steps."""
    return 20e-12 if site["temp"] < 0 else 25e-12


def operating_point(site, folder, band, upper, levels=OP_LEVELS):
    """Optionally band B + 1 at vmid, then band B at control levels given as offsets from vmid,
    in one transient."""
    windows = ([("upper", min(band + 1, 31), 0.0)] if upper else []) + [(name, band, offset) for name, offset in levels]
    starts, bands, offsets, time = [], [(0.0, windows[0][1])], [(0.0, windows[0][2])], OP_FIRST
    for index, (_, word, offset) in enumerate(windows):
        if index:
            change = starts[-1] + OP_SPAN
            if word != bands[-1][1]:
                bands.append((change, word))
            if offset != offsets[-1][1]:
                offsets += [(change, offsets[-1][1]), (change + 1e-9, offset)]
            time = change + OP_SETTLE
        starts.append(time)
    stop = starts[-1] + OP_SPAN
    step = f"{ring_step(site) * 1e12:.0f}p"
    measures = ["meas tran vmid_v find v(vmid) at=5n"]
    for (name, _, _), start in zip(windows, starts):
        measures += [f"meas tran {name}_first when v(p0)=v(p4) rise=1 from={start:.4e}",
                     f"meas tran {name}_last when v(p0)=v(p4) rise={OP_PERIODS + 1} from={start:.4e}",
                     f"meas tran {name}_ring_a avg i(vring) from={name}_first to={name}_last",
                     f"meas tran {name}_vctrl_v find v(vctrl) at={name}_first",
                     f"let {name}_hz = {OP_PERIODS}/({name}_last - {name}_first)",
                     f"print {name}_hz {name}_ring_a {name}_vctrl_v"]
    body = "\n".join([
        ".ic v(p0)={vdd} v(p4)={vdd*0.5}",
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        f"tran {step} {stop:.4e} 0 {step}",
        *measures,
        "print vmid_v",
        ".endc",
    ])
    control = "\n".join([f"voffset offset 0 pwl({' '.join(f'{t:.4e} {v}' for t, v in offsets)})",
                         "bcontrol vctrl 0 v = v(vmid) + v(offset)"])
    deck = ring_deck(site, f"Slarix noise operating point at band {band}", bands, control, body)
    text = run_spice(deck, folder, f"noise_op_band{band:02d}")
    result = {"band": band, "vmid_v": figure(text, "vmid_v")}
    for (name, _, _), start in zip(windows, starts):
        last = figure(text, f"{name}_last")
        if last > start + OP_SPAN:
            raise BenchError(f"the {name} window at band {band} ran to {last * 1e9:.2f} ns, past its end at "
                             f"{(start + OP_SPAN) * 1e9:.1f} ns where the operating point changes")
        result[name] = {"hz": figure(text, f"{name}_hz"), "ring_a": -figure(text, f"{name}_ring_a"),
                        "vctrl_v": figure(text, f"{name}_vctrl_v")}
    if upper and band == 31:
        result["upper"]["hz"] = math.inf
    return result


def isf_run(site, folder, band, vctrl, period):
    """Charge kicks into p0 in one ring transient, with the edge data for slarix-isf."""
    # Place the kicks whole periods and a phase step apart, so that they cover the cycle 1.6 times.
    # The ring's slow drift then shifts the phases without leaving a gap.
    starts = [KICK_START + index * (KICK_SPACING + KICK_PHASE_STEP) * period for index in range(KICKS)]
    current = KICK_CHARGE / (KICK_EDGE + KICK_FLAT)
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.9e} 0", f"{start + KICK_EDGE:.9e} {current:.6e}",
                   f"{start + KICK_EDGE + KICK_FLAT:.9e} {current:.6e}", f"{start + 2 * KICK_EDGE + KICK_FLAT:.9e} 0"]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    stop = starts[-1] + (KICK_SPACING + 1) * period
    quiet = starts[0] - 2 * period
    body = "\n".join([
        "ikick 0 p0 pwl(" + "\n+ ".join(rows) + ")",
        ".ic v(p0)={vdd} v(p4)={vdd*0.5}",
        ".option method=trap klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save v(p0) v(p4) v(p3) v(p7) v(out0) v(itail) v(xpb0.c)",
        f"tran {ring_step(site):.4e} {stop:.4e} 0 {ring_step(site):.4e}",
        "wrdata isf.dat v(p0) v(p4) v(p3) v(p7)",
        f"meas tran quiet_first when v(p0)=v(p4) rise=1 from={quiet - 3 * period:.4e}",
        f"meas tran quiet_last when v(p0)=v(p4) rise=2 from={quiet - 3 * period:.4e}",
        "meas tran node_mean_v avg v(p0) from=quiet_first to=quiet_last",
        "meas tran itail_v avg v(itail) from=quiet_first to=quiet_last",
        f"meas tran out_rise_low when v(out0)={0.3 * site['vdd']:.4f} rise=1 from=quiet_first",
        f"meas tran out_rise_high when v(out0)={0.7 * site['vdd']:.4f} rise=1 from=quiet_first",
        f"let out_slew = {0.4 * site['vdd']:.4f}/(out_rise_high - out_rise_low)",
        f"meas tran front_rise_low when v(xpb0.c)={0.3 * site['vdd']:.4f} rise=1 from=quiet_first",
        f"meas tran front_rise_high when v(xpb0.c)={0.7 * site['vdd']:.4f} rise=1 from=quiet_first",
        f"let front_slew = {0.4 * site['vdd']:.4f}/(front_rise_high - front_rise_low)",
        "let carrier_hz = 1/(quiet_last - quiet_first)",
        "print node_mean_v itail_v out_slew front_slew carrier_hz",
        ".endc",
    ])
    deck = ring_deck(site, f"Slarix ring charge kicks at band {band}", [(0.0, band)], f"vcontrol vctrl 0 {vctrl:.6f}", body)
    text = run_spice(deck, folder, "noise_isf")
    return {"starts": starts, "data": folder / "isf.dat",
            **{name: figure(text, name) for name in ("node_mean_v", "itail_v", "out_slew", "front_slew", "carrier_hz")}}


def isf_figures(folder, kicks):
    """Run slarix-isf on the kick transient."""
    command = [str(ISF), "--positive", "v(p0)", "--negative", "v(p4)", "--layout", "single",
               "--kicks", ",".join(f"{start:.9e}" for start in kicks["starts"]),
               "--kick-width", f"{2 * KICK_EDGE + KICK_FLAT:.4e}", "--kick-charge", f"{KICK_CHARGE:.4e}",
               "--settle-periods", str(KICK_SETTLE), str(kicks["data"])]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"slarix-isf failed: {done.stderr.strip()}")
    (folder / "isf.txt").write_text(done.stdout)
    points = []
    for line in done.stdout.splitlines():
        if line.startswith("isf_point "):
            _, _, theta, _, gamma = line.split()
            points.append((float(theta), float(gamma)))
    result = {name: figure(done.stdout, f"isf_{name}") for name in ("rms", "dc", "qmax_c", "period_s", "node_c",
                                                                    "swing_v", "fit_residual_s")}
    result["points"] = sorted(points)
    return result


def read_columns(path):
    """A wrdata file with one time column and a header, as columns by name."""
    with open(path) as rows:
        names = rows.readline().split()
        columns = {name: [] for name in names}
        for row in rows:
            values = row.split()
            if len(values) != len(names):
                raise BenchError(f"{path}: a row of {len(values)} values under {len(names)} names")
            for name, value in zip(names, values):
                columns[name].append(float(value))
    return columns


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise BenchError(f"{x:.4g} lies outside {xs[0]:.4g} to {xs[-1]:.4g}")
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    if xs[high] == xs[low]:
        return ys[low]
    return ys[low] + (ys[high] - ys[low]) * (x - xs[low]) / (xs[high] - xs[low])


def log_interpolate(frequencies, densities, frequency):
    """Density at one frequency, straight between points on log-log axes."""
    logs = [math.log(f) for f in frequencies]
    values = [math.log(max(d, 1e-300)) for d in densities]
    return math.exp(interpolate(logs, values, math.log(frequency)))


def periodic_gamma(points, theta):
    """ISF at theta, linear between the kicks with the cycle closed."""
    thetas = [points[-1][0] - 2 * math.pi] + [p[0] for p in points] + [points[0][0] + 2 * math.pi]
    gammas = [points[-1][1]] + [p[1] for p in points] + [points[0][1]]
    return interpolate(thetas, gammas, theta % (2 * math.pi))


def bias_points(kicks, isf):
    """Node voltages of cell 0 at BIAS_POINTS phases of the cycle before the first kick."""
    columns = read_columns(kicks["data"])
    time = columns["time"]
    difference = [a - b for a, b in zip(columns["v(p0)"], columns["v(p4)"])]
    first = kicks["starts"][0]
    period = isf["period_s"]
    crossing = None
    for index in range(1, len(time)):
        if time[index] > first - period:
            break
        if difference[index - 1] < 0 <= difference[index]:
            crossing = time[index - 1] + (time[index] - time[index - 1]) * -difference[index - 1] / (difference[index] - difference[index - 1])
    if crossing is None or crossing < first - 3 * period:
        raise BenchError("no rising crossing of p0 - p4 in the cycles before the first kick")
    points = []
    for step in range(BIAS_POINTS):
        theta = 2 * math.pi * step / BIAS_POINTS
        moment = crossing + period * step / BIAS_POINTS
        points.append({"theta": theta, **{node: interpolate(time, columns[f"v({node})"], moment)
                                          for node in ("p0", "p4", "p3", "p7")}})
    return points


def noise_sweep(output, source, top=1e9):
    # The last argument keeps each device's contribution. The spectra land in the plot
    # before the current one, whose number depends on the analyses run before it.
    return f"noise {output} {source} dec 10 10k {top:.3e} 1"


def ring_device_noise(site, folder, points, itail_v):
    """Short-circuit noise current into p0 from cell 0, frozen at each bias point, less its tail."""
    cell_nodes = "vdd 0 inp inn outp outn bias"
    lines = [
        "Slarix ring cell noise at bias points of the cycle",
        f".include {site['header']}",
        f".include {site['netlist']}",
        "vsup vdd 0 {vdd}",
        f"vinp inp 0 {points[0]['p7']:.6f} ac 1",
        f"vinn inn 0 {points[0]['p3']:.6f}",
        f"vbias bias 0 {itail_v:.6f}",
        f"voutp outp_held 0 {points[0]['p0']:.6f}",
        "vsense outp_held outp 0",
        f"voutn outn 0 {points[0]['p4']:.6f}",
        f"xcell {cell_nodes} ring_cell",
        "hsense sense 0 vsense 1",
        ".control",
        "set num_threads=1",
    ]
    tail = "onoise.m.xcell.xtail.msky130_fd_pr__nfet_01v8"
    for index, point in enumerate(points):
        lines += [f"alter vinp dc = {point['p7']:.6f}", f"alter vinn dc = {point['p3']:.6f}",
                  f"alter voutp dc = {point['p0']:.6f}", f"alter voutn dc = {point['p4']:.6f}",
                  noise_sweep("v(sense)", "vinp", 2e9),
                  "setplot previous",
                  f"let node_a2 = onoise_spectrum^2 - {tail}^2",
                  f"wrdata cell_noise{index:02d}.dat node_a2"]
    lines += [".endc", ".end", ""]
    run_spice("\n".join(lines), folder, "noise_cell")
    spectra = []
    for index in range(len(points)):
        frequencies, densities = read_pairs(folder / f"cell_noise{index:02d}.dat")
        spectra.append((frequencies, densities))
    return spectra


def read_pairs(path):
    """A wrdata file of one vector without a header: frequency and value a row."""
    frequencies, values = [], []
    for row in open(path):
        parts = row.split()
        if not parts:
            continue
        if len(parts) != 2:
            raise BenchError(f"{path}: row '{row.strip()}' is not a frequency and a value")
        frequencies.append(float(parts[0]))
        values.append(float(parts[1]))
    if len(frequencies) < 10:
        raise BenchError(f"{path}: {len(frequencies)} points")
    return frequencies, values


def ring_output_phase(isf, points, spectra, carrier):
    """Free-running phase noise of the ring from its ISF and the current noise at each bias point.

    The ISF is used in Hajimiri and Lee's form with the noise taken as cyclostationary. With
    g(theta) = Gamma(theta) / qmax from the kicks and S(theta, f) the node current noise (A^2/Hz)
    at the bias point at theta, the phase of one node's sources is, single-sided,
        S_phi(f) = [ <g sqrt(S(f))>^2 + <g^2 S(f0)> - <g sqrt(S(f0))>^2 ] / (2 pi f)^2
    where <> is the mean over the cycle. The first term carries the noise near dc (flicker
    through the ISF's effective dc), the rest the white noise near the harmonics, taken at the
    carrier f0. With stationary white noise it reduces to Gamma_rms^2 S / (qmax^2 (2 pi f)^2).
    The eight nodes carry equal, independent sources.
    """
    per_coulomb = [periodic_gamma(isf["points"], point["theta"]) / isf["qmax_c"] for point in points]
    white = [log_interpolate(f, d, carrier) for f, d in spectra]
    harmonic = (sum(g * g * s for g, s in zip(per_coulomb, white)) / len(points)
                - (sum(g * math.sqrt(s) for g, s in zip(per_coulomb, white)) / len(points)) ** 2)
    phase = []
    for offset in OFFSETS:
        near = sum(g * math.sqrt(log_interpolate(f, d, offset)) for g, (f, d) in zip(per_coulomb, spectra)) / len(points)
        phase.append(8 * (near * near + harmonic) / (2 * math.pi * offset) ** 2)
    return phase, white


def tail_noise(site, folder, vctrl, node_mean):
    """Noise of the ring's summed tail currents from the bias, converter and tails, with and without the gate filter."""
    deck = "\n".join([
        "Slarix tail current noise",
        f".include {site['header']}",
        f".include {site['netlist']}",
        "vsup vdd 0 {vdd}",
        "xbias vdd 0 vdd ib_pump ibias vmid bias",
        "xpump_diode ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 m=2 ad={6.5*0.29} as={6.5*0.29} "
        "pd={2*(6.5+0.29)} ps={2*(6.5+0.29)}",
        f"vcontrol vctrl 0 {vctrl:.6f} ac 1",
        "vhold hold 0 0",
        "xconverter vdd 0 vctrl ibias hold vdd itail_out v2i",
        "vsense_itail itail_out itail 0",
        "xring vdd ring_vss itail 0 0 0 0 0 p0 p1 p2 p3 p4 p5 p6 p7 ring",
        "vsense_vss ring_vss 0 0",
        *(f"vnode{k} p{k} 0 {node_mean:.6f}" for k in range(8)),
        "hvss sense_vss 0 vsense_vss 1",
        "hitail sense_itail 0 vsense_itail 1",
        ".control",
        "set num_threads=1",
        "op",
        "let tails_a = i(vsense_vss) - i(vsense_itail)",
        "print tails_a",
        noise_sweep("v(sense_vss,sense_itail)", "vcontrol", 1e8),
        "setplot previous",
        "let tail_a2 = onoise_spectrum^2",
        "wrdata tail_filtered.dat tail_a2",
        # Short the gate filter with its own hold switch
        f"alter vhold dc = {site['vdd']}",
        noise_sweep("v(sense_vss,sense_itail)", "vcontrol", 1e8),
        "setplot previous",
        "let tail_a2 = onoise_spectrum^2",
        "wrdata tail_unfiltered.dat tail_a2",
        ".endc",
        ".end",
        "",
    ])
    text = run_spice(deck, folder, "noise_tail")
    return (figure(text, "tails_a"), read_pairs(folder / "tail_filtered.dat"), read_pairs(folder / "tail_unfiltered.dat"))


def pump_noise(site, folder, vctrl):
    """Pump output current noise into vctrl held at the lock level, both switches on and both off."""
    deck = "\n".join([
        "Slarix pump noise",
        f".include {site['header']}",
        f".include {site['netlist']}",
        "vsup vdd 0 {vdd}",
        "vsup_pump vdd_pump 0 {vdd} ac 1",
        "xbias vdd 0 vdd ib_pump ib_v2i vmid bias",
        "xv2i_diode ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 m=2 ad={6.5*0.29} as={6.5*0.29} "
        "pd={2*(6.5+0.29)} ps={2*(6.5+0.29)}",
        "vup up 0 {vdd}",
        "vupb upb 0 0",
        "vdn dn 0 {vdd}",
        "vdnb dnb 0 0",
        "xpump vdd_pump 0 up upb dn dnb pump_out ib_pump vdd pump",
        f"vheld held 0 {vctrl:.6f}",
        "vsense held pump_out 0",
        "hsense sense 0 vsense 1",
        ".control",
        "set num_threads=1",
        "op",
        "print i(vsense)",
        noise_sweep("v(sense)", "vsup_pump", 1e8),
        "setplot previous",
        "let pump_a2 = onoise_spectrum^2",
        "wrdata pump_on.dat pump_a2",
        "alter vup dc = 0",
        f"alter vupb dc = {site['vdd']}",
        "alter vdn dc = 0",
        f"alter vdnb dc = {site['vdd']}",
        noise_sweep("v(sense)", "vsup_pump", 1e8),
        "setplot previous",
        "let pump_a2 = onoise_spectrum^2",
        "wrdata pump_off.dat pump_a2",
        ".endc",
        ".end",
        "",
    ])
    run_spice(deck, folder, "noise_pump")
    return read_pairs(folder / "pump_on.dat"), read_pairs(folder / "pump_off.dat")


def pfd_reset_pulse(site, extra, folder):
    """Up and down pulse widths of the detector with both inputs on one edge."""
    half = site["vdd"] / 2
    deck = "\n".join([
        "Slarix detector pulse for the pump's noise duty",
        f".include {site['header']}",
        f".include {site['netlist']}",
        f".include {extra}",
        "vsup vdd 0 {vdd}",
        "vref_source ref_source 0 pulse(0 {vdd} 2n 100p 100p 10n 20n)",
        "vdiv_source div_source 0 pulse(0 {vdd} 2n 100p 100p 10n 20n)",
        "rref ref_source ref_in 50",
        "rdiv div_source div_in 50",
        "xrefbuf vdd 0 ref_in refclk refbuf",
        "xdivbuf vdd 0 div_in divclk refbuf",
        "xpfd vdd 0 refclk divclk vdd up upb dn dnb inwin pfd",
        ".control",
        "set num_threads=1",
        "tran 5p 40n",
        f"meas tran up_rise when v(up)={half} rise=1 from=20n",
        f"meas tran up_fall when v(up)={half} fall=1 from=20n",
        f"meas tran dn_rise when v(dn)={half} rise=1 from=20n",
        f"meas tran dn_fall when v(dn)={half} fall=1 from=20n",
        "let up_width = up_fall - up_rise",
        "let dn_width = dn_fall - dn_rise",
        "print up_width dn_width",
        ".endc",
        ".end",
        "",
    ])
    text = run_spice(deck, folder, "noise_pfd")
    return max(figure(text, "up_width"), figure(text, "dn_width"))


def filter_resistor_noise(site, folder):
    """Noise voltage of the filter's zero resistor alone, as the block instantiates it."""
    match = re.search(r"(?im)^(xr\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res\w+.*)$", (ROOT / "blocks/filter.spice").read_text())
    if not match:
        raise BenchError("blocks/filter.spice has no zero resistor xr on a kit resistor")
    parts = match.group(1).split("$")[0].split()
    deck = "\n".join([
        "Slarix filter resistor noise",
        f".include {site['header']}",
        f".include {site['netlist']}",
        " ".join(["xr", "a", "0", "0", *parts[4:]]),
        "iin 0 a dc 0 ac 1",
        ".control",
        "set num_threads=1",
        noise_sweep("v(a)", "iin", 1e8),
        "setplot previous",
        "let resistor_v2 = onoise_spectrum^2",
        "let resistor_ohm = onoise_spectrum[0]/inoise_spectrum[0]",
        "print resistor_ohm",
        "wrdata resistor.dat resistor_v2",
        ".endc",
        ".end",
        "",
    ])
    text = run_spice(deck, folder, "noise_resistor")
    return figure(text, "resistor_ohm"), read_pairs(folder / "resistor.dat")


def buffer_noise(site, folder, node_mean):
    """Noise of phase buffer 0 at its switching bias, on node c ahead of the spine driver.

    The chain's gain at dc turns a few millivolts of trip-point spread into a driver stuck
    at one rail, so the driver's two inverters are taken on their own in chain_edge_noise.
    """
    deck = "\n".join([
        "Slarix phase buffer noise",
        f".include {site['header']}",
        f".include {site['netlist']}",
        f".include {ROOT / 'benches/spine.spice'}",
        "vsup vdd 0 {vdd}",
        f"vinp inp 0 {node_mean:.6f} ac 1",
        f"vinn inn 0 {node_mean:.6f}",
        "xpb0 vdd 0 inp inn out tap vdd phasebuf",
        "xspine out spine",
        "xclkn clkb tap 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}",
        "xclkp clkb tap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}",
        # Start the solution at mid supply, so both sides settle at their trip points
        ".nodeset " + " ".join(f"v(xpb0.{node})={{vdd/2}}" for node in ("ga", "gb", "ca", "cb", "c", "cd", "d")) + " v(out)={vdd/2}",
        # Node c is driven from both sides, and the two inverters' small difference of trip
        # point leaves it near a rail at dc. A noiseless current into gate ga moves that
        # side's bias through the feedback until c sits at half the supply.
        "itrim 0 xpb0.ga dc 0",
        ".control",
        "set num_threads=1",
        "dc itrim -2u 2u 0.05u",
        f"meas dc coarse when v(xpb0.c)={site['vdd'] / 2:.4f} cross=1",
        "let fine_low = coarse - 0.05u",
        "let fine_high = coarse + 0.05u",
        "dc itrim $&fine_low $&fine_high 0.001u",
        f"meas dc trim when v(xpb0.c)={site['vdd'] / 2:.4f} cross=1",
        "print trim",
        "alter itrim dc = $&trim",
        "op",
        "let front_v = v(xpb0.c)",
        "print front_v",
        noise_sweep("v(xpb0.c)", "vinp", 1e10),
        "setplot previous",
        "let out_v2 = onoise_spectrum^2",
        "wrdata buffer.dat out_v2",
        ".endc",
        ".end",
        "",
    ])
    text = run_spice(deck, folder, "noise_buffer")
    front_v = figure(text, "front_v")
    if not 0.35 * site["vdd"] < front_v < 0.65 * site["vdd"]:
        raise BenchError(f"phase buffer node c at {front_v:.3f} V in its operating point, away from its switching bias")
    return read_pairs(folder / "buffer.dat")


def chain_edge_noise(site, extra, folder, name, lines, output):
    """Output noise of a static chain at its switching bias, and its output slew with real edges."""
    half = site["vdd"] / 2
    deck = "\n".join([
        f"Slarix {name} edge noise",
        f".include {site['header']}",
        f".include {site['netlist']}",
        f".include {extra}",
        "vsup vdd 0 {vdd}",
        # Keep the level and the edges in two sources, so the operating point of the noise
        # run takes the level and never the pulse's value at time 0
        "vin_source level 0 dc 0 ac 1",
        "vin_edges in_source level pulse(0 {vdd} 0.2n 100p 100p 2n 4n)",
        "rin in_source in 50",
        lines,
        ".control",
        "set num_threads=1",
        # Look for the trip point between 0.3 and 0.7 of the supply, where every chain here
        # switches, because each point with the detector's flip-flops as the load is slow
        f"dc vin_source {0.3 * site['vdd']:.4f} {0.7 * site['vdd']:.4f} 0.01",
        f"meas dc coarse when v({output})={half} cross=1",
        # Find the trip point again on two finer grids, because the chain's gain turns a
        # millivolt of error into an output at one rail
        "let middle_low = coarse - 0.01",
        "let middle_high = coarse + 0.01",
        "dc vin_source $&middle_low $&middle_high 0.001",
        f"meas dc middle when v({output})={half} cross=1",
        "let fine_low = middle - 0.001",
        "let fine_high = middle + 0.001",
        "dc vin_source $&fine_low $&fine_high 0.0001",
        f"meas dc trip when v({output})={half} cross=1",
        "print trip",
        "alter vin_source dc = $&trip",
        noise_sweep(f"v({output})", "vin_source", 1e10),
        "setplot previous",
        "let out_v2 = onoise_spectrum^2",
        f"wrdata {name}.dat out_v2",
        "alter vin_source dc = 0",
        "tran 2p 1.4n",
        f"meas tran slew_low when v({output})={0.3 * site['vdd']:.4f} cross=1 from=0.2n",
        f"meas tran slew_high when v({output})={0.7 * site['vdd']:.4f} cross=1 from=0.2n",
        f"let edge_slew = {0.4 * site['vdd']:.4f}/abs(slew_high - slew_low)",
        "print edge_slew",
        ".endc",
        ".end",
        "",
    ])
    text = run_spice(deck, folder, f"noise_{name}")
    figure(text, "trip")
    return figure(text, "edge_slew"), read_pairs(folder / f"{name}.dat")


def edge_time_density(spectrum, slew, rate):
    """Edge-time noise (s^2/Hz) of a node's noise voltage over its slew, sampled at rate.

    Below rate / 2 the density is S_v / slew^2. The noise above rate / 2 folds into the band
    below it when the edges sample it, so its integral is spread evenly over 0 to rate / 2.
    """
    frequencies, densities = spectrum
    folded = 0.0
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if high <= rate / 2:
            continue
        low = max(low, rate / 2)
        folded += 0.5 * (log_interpolate(frequencies, densities, low) + densities[index]) * (high - low)
    folded_density = folded / (rate / 2) / slew ** 2
    return [log_interpolate(frequencies, densities, offset) / slew ** 2 + folded_density for offset in OFFSETS]


# The phase buffer's spine driver, built from the divider's inverter with the same devices
BUFFER_DRIVER = "\n".join([
    f".include {ROOT / 'benches/spine.spice'}",
    "xdrive1 in d vdd 0 divider_inv wn=3 wp=6",
    "xdrive2 d out vdd 0 divider_inv wn=8 wp=16",
    "xspine out spine",
])


def divider_chains(site, extra):
    """The static stages of the divided-clock path, each with its own load."""
    return {
        # Take the divider's clock buffer apart from its TSPC stages, which have no dc operating
        # point. Fifteen inverters of 3 um of gate stand in for the 45 um of clock gates.
        "divider_clock": ("\n".join(["xclock1 in ckb vdd 0 divider_inv wn=0.7 wp=1.4",
                                     "xclock2 ckb out vdd 0 divider_inv wn=2.5 wp=5",
                                     *(f"xgate{k} out gate{k} vdd 0 divider_inv wn=1 wp=2" for k in range(15))]), "out"),
        "divider_output": ("xout1 in mid vdd 0 divider_inv wn=0.5 wp=1\nxout2 mid out vdd 0 divider_inv wn=1 wp=2\n"
                           "xload vdd 0 out loaded refbuf\ncw_out out 0 3f", "out"),
        "pfd_input_buffer": ("xbuffer vdd 0 in out refbuf\nxpfd vdd 0 0 out vdd up upb dn dnb inwin pfd", "out"),
    }


def choose_band(site, folder):
    """The highest band not counting fast at vmid, from the listed preset band outwards."""
    band = PRESET_BANDS.get(site["name"], 16)
    for _ in range(4):
        say(f"operating point at band {band}")
        point = operating_point(site, folder, band, upper=True)
        say(f"band {band}: {point['vmid']['hz'] / 1e6:.1f} MHz at vmid, band {min(band + 1, 31)}: "
            f"{point['upper']['hz'] / 1e6:.1f} MHz")
        if point["vmid"]["hz"] >= FAST_LIMIT:
            if band == 0:
                raise BenchError("band 0 counts fast at vmid")
            band -= 1
        elif point["upper"]["hz"] < FAST_LIMIT:
            if band == 31:
                raise BenchError("band 31 counts slow at vmid")
            band += 1
        else:
            return point
    raise BenchError("no band settled the search rule within four operating-point runs")


def control_for_target(point):
    """Control voltage where the band runs at the target, and the tail gain there."""
    levels = sorted((level["vctrl_v"], level["hz"], level["ring_a"]) for name, level in point.items()
                    if isinstance(level, dict) and name != "upper")
    for (v1, f1, i1), (v2, f2, i2) in zip(levels, levels[1:]):
        if f1 <= TARGET <= f2:
            break
    else:
        raise BenchError(f"the band does not reach {TARGET / 1e6:.0f} MHz between {levels[0][0]:.3f} and {levels[-1][0]:.3f} V")
    if not (f2 > f1 and i2 > i1):
        raise BenchError("the ring's frequency and current do not both rise with vctrl")
    vctrl = v1 + (v2 - v1) * (TARGET - f1) / (f2 - f1)
    return vctrl, (f2 - f1) / (i2 - i1), (f2 - f1) / (v2 - v1)


def at(offset, values):
    return log_interpolate(OFFSETS, values, offset)


def measure_noise(site, extra, folder, band=None, vctrl=None, pump_on=None, gains=None):
    """Write the noise file of the loop model for one corner and return its path. A band given
    is taken as the one that the search leaves, and a pump on-time as the detector's pulse. A
    vctrl comes with the gains there (Kvco in Hz/V and the tail gain in Hz/A), both from the ring
    table of the model bench, and is taken as the loop model's lock point. Without them the bench
    searches for the band at vmid, runs its own operating point and runs the detector itself."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not ISF.exists():
        raise BenchError(f"{ISF} is missing: run 'make build' first")
    started = mark = cpu_seconds()
    sources, comparisons = {}, {}

    def report(key, values, unit):
        say(f"{key}: {at(1e5, values):.3e} {unit} at 100 kHz, {at(1e6, values):.3e} at 1 MHz")

    def lap(name):
        nonlocal mark
        print(f"noise_{name}_cpu_s = {cpu_seconds() - mark:.1f}")
        mark = cpu_seconds()

    # Find the operating point
    if vctrl is not None:
        if band is None or gains is None:
            raise BenchError("a vctrl given needs its band and the gains there")
        kvco, tail_gain = gains
    elif band is None:
        point = choose_band(site, folder)
        band = point["band"]
        vctrl, tail_gain, kvco = control_for_target(point)
    else:
        say(f"operating point at band {band}")
        vctrl, tail_gain, kvco = control_for_target(operating_point(site, folder, band, upper=False))
    say(f"band {band}, vctrl {vctrl:.4f} V for {TARGET / 1e6:.0f} MHz, Kvco {kvco / 1e6:.0f} MHz/V, "
        f"tail gain {tail_gain / 1e9:.3f} GHz/A")
    lap("op")

    # Kick the ring and read its ISF. The operating point ran at the kick run's step, or comes from
    # the model bench's ring table within about 0.5 % of 800 MHz, so its vctrl gives the target's
    # period in the kick run as well.
    period = 1 / TARGET
    say(f"kicking the ring {KICKS} times at a period of {period * 1e12:.1f} ps")
    kicks = isf_run(site, folder, band, vctrl, period)
    carrier = kicks["carrier_hz"]
    if abs(carrier / TARGET - 1) > 0.01:
        raise BenchError(f"the ring ran at {carrier / 1e6:.1f} MHz in the kick run, not {TARGET / 1e6:.0f} MHz")
    isf = isf_figures(folder, kicks)
    say(f"ISF rms {isf['rms']:.3f}, dc {isf['dc']:.3f}, qmax {isf['qmax_c'] * 1e15:.1f} fC "
        f"(node {isf['node_c'] * 1e15:.1f} fF, swing {isf['swing_v']:.3f} V), fit residual {isf['fit_residual_s'] * 1e15:.0f} fs")
    lap("isf")

    # Ring device noise at bias points of the cycle
    points = bias_points(kicks, isf)
    spectra = ring_device_noise(site, folder, points, kicks["itail_v"])
    sources["ring_output_phase"], white = ring_output_phase(isf, points, spectra, carrier)
    say(f"ring node current noise at the carrier {min(white):.3e} to {max(white):.3e} A^2/Hz over the cycle")
    report("ring_output_phase", sources["ring_output_phase"], "rad^2/Hz")

    # Converter, bias and tails, with the gate filter and with it shorted
    tails_a, filtered, unfiltered = tail_noise(site, folder, vctrl, kicks["node_mean_v"])
    say(f"ring tails draw {tails_a * 1e3:.3f} mA at the operating point")
    sources["tail_tail_current"] = [log_interpolate(*filtered, offset) for offset in OFFSETS]
    comparisons["tail_unfiltered_tail_current"] = [log_interpolate(*unfiltered, offset) for offset in OFFSETS]
    report("tail_tail_current", sources["tail_tail_current"], "A^2/Hz")
    report("tail_unfiltered_tail_current (comparison)", comparisons["tail_unfiltered_tail_current"], "A^2/Hz")

    # Pump, on for the detector's reset pulse in every reference cycle
    pulse = pfd_reset_pulse(site, extra, folder) if pump_on is None else pump_on
    pump_on, pump_off = pump_noise(site, folder, vctrl)
    duty = pulse * REF_FREQUENCY
    sources["pump_pump_current"] = [duty * log_interpolate(*pump_on, offset) + (1 - duty) * log_interpolate(*pump_off, offset)
                                    for offset in OFFSETS]
    say(f"pump on for {pulse * 1e12:.0f} ps of each reference cycle (duty {duty:.4f})")
    report("pump_pump_current", sources["pump_pump_current"], "A^2/Hz")

    # Filter resistor
    ohms, resistor = filter_resistor_noise(site, folder)
    sources["resistor_filter_voltage"] = [log_interpolate(*resistor, offset) for offset in OFFSETS]
    say(f"filter resistor {ohms / 1e3:.2f} kohm, 4kTR {4 * BOLTZMANN * (site['temp'] + 273.15) * ohms:.3e} V^2/Hz")
    report("resistor_filter_voltage", sources["resistor_filter_voltage"], "V^2/Hz")

    lap("sources")

    # Phase buffer 0, at the carrier's edge rate
    front = edge_time_density(buffer_noise(site, folder, kicks["node_mean_v"]), kicks["front_slew"], carrier)
    driver_slew, driver = chain_edge_noise(site, extra, folder, "buffer_driver", BUFFER_DRIVER, "out")
    driver = edge_time_density(driver, driver_slew, carrier)
    sources["buffer_output_time"] = [a + b for a, b in zip(front, driver)]
    say(f"buffer front end {at(1e6, front):.3e} s^2/Hz at 1 MHz (slew {kicks['front_slew'] / 1e9:.2f} V/ns on c), "
        f"driver {at(1e6, driver):.3e} (slew {driver_slew / 1e9:.2f} V/ns into the spine)")
    report("buffer_output_time", sources["buffer_output_time"], "s^2/Hz")

    # Divided-clock path and both detector input buffers, at the reference rate
    total = [0.0] * len(OFFSETS)
    for name, (lines, output) in divider_chains(site, extra).items():
        slew, spectrum = chain_edge_noise(site, extra, folder, name, lines, output)
        density = edge_time_density(spectrum, slew, REF_FREQUENCY)
        # The reference's own buffer is the same cell with the same load
        copies = 2 if name == "pfd_input_buffer" else 1
        total = [sum_value + copies * value for sum_value, value in zip(total, density)]
        say(f"{name}: slew {slew / 1e9:.2f} V/ns, {copies * at(1e6, density):.3e} s^2/Hz at 1 MHz")
    sources["edges_input_time"] = total
    lap("edges")
    report("edges_input_time", total, "s^2/Hz")

    # Write the noise file, and a copy with the gate filter shorted for its comparison
    for key, values in [*sources.items(), *comparisons.items()]:
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise BenchError(f"source {key} has a density that is not a positive number")
    head = [f"corner = {site['name']}",
            f"carrier_hz = {carrier:.6e}",
            f"ring_isf_rms = {isf['rms']:.6f}",
            f"ring_qmax_c = {isf['qmax_c']:.6e}",
            f"tail_gain_hz_per_a = {tail_gain:.6e}",
            "noise_offsets_hz = " + " ".join(f"{offset:.6e}" for offset in OFFSETS)]
    written = f"# band {band}, vctrl {vctrl:.4f} V, written by benches/noise_bench.py"
    for name, title, chosen in (
            ("noise.txt", "", sources),
            ("noise_unfiltered_gate.txt", ", with the converter's gate filter shorted",
             {**sources, "tail_tail_current": comparisons["tail_unfiltered_tail_current"]})):
        lines = [f"# Slarix noise sources at {site['name']}{title}, from device noise and simulated sensitivities on the schematic",
                 written, *head]
        lines += [f"noise_{key} = " + " ".join(f"{value:.6e}" for value in values) for key, values in chosen.items()]
        (folder / name).write_text("\n".join(lines) + "\n")
    path = folder / "noise.txt"
    for key, values in [*sources.items(), *comparisons.items()]:
        print(f"noise_{key}_100k = {at(1e5, values):.4e}")
        print(f"noise_{key}_1m = {at(1e6, values):.4e}")
    print(f"noise_isf_rms = {isf['rms']:.4f}")
    print(f"noise_isf_dc = {isf['dc']:.4f}")
    print(f"noise_carrier_mhz = {carrier / 1e6:.3f}")
    print(f"noise_cpu_s = {cpu_seconds() - started:.1f}")
    say(f"wrote {path}")
    return path


def main():
    parser = argparse.ArgumentParser(description="Slarix noise sources at one corner, from its signoff header and netlist")
    parser.add_argument("--corner-files", nargs=2, metavar=("HEADER", "NETLIST"), required=True)
    parser.add_argument("--corner", required=True, help="corner name, for the preset band and the file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--out", required=True)
    options = parser.parse_args()
    folder = pathlib.Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    site = {"header": pathlib.Path(options.corner_files[0]).resolve(), "netlist": pathlib.Path(options.corner_files[1]).resolve(),
            "dir": folder, "vdd": options.vdd, "name": options.corner, "temp": options.temp}
    for path in (site["header"], site["netlist"], KIT_CELLS):
        if not path.exists():
            print(f"noise_bench: FAILED: {path} is missing", file=sys.stderr)
            return 1
    try:
        extra = folder / "kit_cells.spice"
        extra.write_text(kit_cells(site["netlist"], ROOT / "blocks/slarix.spice"))
        measure_noise(site, extra, folder)
    except BenchError as error:
        print(f"noise_bench: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
