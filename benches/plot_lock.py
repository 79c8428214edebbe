#!/usr/bin/env python3
"""Plot a closed-loop lock transient."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

REFERENCE_PERIOD = 20e-9


def rising_edges(time, voltage, threshold):
    above = voltage >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_error(reference, divided):
    """Pair each reference edge with the nearest divided edge within half a period."""
    times = []
    offsets = []
    if len(divided) == 0:
        return np.array(times), np.array(offsets)
    for edge in reference:
        nearest = divided[np.argmin(np.abs(divided - edge))]
        if abs(nearest - edge) < REFERENCE_PERIOD / 2:
            times.append(edge)
            offsets.append(nearest - edge)
    return np.array(times), np.array(offsets)


def main():
    parser = argparse.ArgumentParser(description="Plot vctrl, the band word and the PFD edge offset of a lock transient")
    parser.add_argument("waveforms", help="ngspice wrdata file with a header line (wr_singlescale, wr_vecnames)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", required=True)
    parser.add_argument("--ref", default="v(ref_logic)", help="reference clock at the PFD")
    parser.add_argument("--div", default="v(divclk)", help="divided clock at the PFD")
    parser.add_argument("--vctrl", default="v(vctrl)")
    parser.add_argument("--lock", default="v(lock)")
    parser.add_argument("--band", help="band word column, if it moves during the run")
    parser.add_argument("--vdd", type=float, default=1.8)
    options = parser.parse_args()

    # Read the waveforms
    print(f"plot: reading {options.waveforms}")
    with open(options.waveforms) as handle:
        names = handle.readline().split()
    data = np.loadtxt(options.waveforms, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        sys.exit(f"plot: {options.waveforms} has {data.shape} values for {len(names)} names")
    column = {name: data[:, i] for i, name in enumerate(names)}
    wanted = ["time", options.vctrl, options.ref, options.div, options.lock] + ([options.band] if options.band else [])
    for name in wanted:
        if name not in column:
            sys.exit(f"plot: {options.waveforms} lacks {name}")
    time = column["time"]
    threshold = options.vdd / 2

    # Find the edge offsets at the PFD
    reference = rising_edges(time, column[options.ref], threshold)
    divided = rising_edges(time, column[options.div], threshold)
    edge_times, offsets = phase_error(reference, divided)
    print(f"plot: {len(reference)} reference edges, {len(edge_times)} paired with a divided edge")
    if len(edge_times) == 0:
        sys.exit("plot: no divided edge near a reference edge")

    lock_edges = rising_edges(time, column[options.lock], threshold)

    # Draw
    rows = 3 if options.band else 2
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=(8, 2.4 * rows + 0.4))
    axes[0].plot(time * 1e6, column[options.vctrl])
    axes[0].set_ylabel("vctrl (V)")
    if options.band:
        axes[1].step(time * 1e6, np.round(column[options.band]), where="post")
        axes[1].set_ylabel("band word")
    axes[-1].plot(edge_times * 1e6, offsets * 1e9, ".", markersize=2)
    axes[-1].set_ylabel("div - ref edge (ns)")
    axes[-1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        for edge in lock_edges:
            axis.axvline(edge * 1e6, color="tab:green", linestyle="--", linewidth=1)
    axes[0].set_title(options.title)
    figure.tight_layout()
    figure.savefig(options.output, dpi=100)
    print(f"plot: wrote {options.output}")


if __name__ == "__main__":
    main()
