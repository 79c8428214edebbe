#!/usr/bin/env python3
# Fit tool cases

import pathlib

HERE = pathlib.Path(__file__).resolve().parent
VDD = 1.8


def ramps(edges, width):
    """Corner points of a 0 to VDD wave whose half-level crossings are the given (time, rising) edges."""
    points = [(0.0, 0.0)]
    for time, rising in edges:
        low, high = (0.0, VDD) if rising else (VDD, 0.0)
        points += [(time - width / 2, low), (time + width / 2, high)]
    return points


def value_at(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def write(name, columns, stop, step):
    """Every column at each corner of any column and on a coarse grid, as wrdata with wr_singlescale,
    wr_vecnames and numdgt 12 writes them."""
    times = {0.0, stop}
    for _, points in columns:
        times |= {time for time, _ in points if 0.0 <= time <= stop}
    times |= {k * step for k in range(int(stop / step) + 1)}
    lines = [" ".join(["time"] + [name for name, _ in columns])]
    for time in sorted(times):
        values = [value_at(points, time) for _, points in columns]
        lines.append(" ".join(f"{value: .12e}" for value in [time] + values))
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"make_fit_cases: wrote {name} ({len(lines) - 1} rows)")


# Fit deck at vmid: tap 0 at 800 MHz from 1 ns, div_en_d at 25.1 ns, and the divided clock 430 ps
# after the 18th tap edge from the enable, then 410 ps after the edge 16 later
period = 1.25e-9
taps = [1e-9 + k * period for k in range(64)]
tap_edges = sorted([(time, True) for time in taps] + [(time + period / 2, False) for time in taps])
first = taps[20 + 17] + 430e-12
second = taps[20 + 17 + 16] + 410e-12
write("fit_vmid.dat", [("v(xtop.tap0)", ramps(tap_edges, 50e-12)),
                       ("v(xtop.divclk)", ramps([(first, True), (first + 8 * period, False), (second, True),
                                                 (second + 8 * period, False)], 60e-12)),
                       ("v(xtop.div_en_d)", ramps([(25.1e-9, True)], 100e-12))], 80e-9, 0.5e-9)

# Settling run: 31 reference edges every 20 ns from 5 ns. The buffered edges come 300 ps late on the
# first 10 and 130 to 149 ps late on the next 20, and the record ends before the last one's.
references = [5e-9 + k * 20e-9 for k in range(31)]
delays = [300e-12] * 10 + [(130 + k) * 1e-12 for k in range(20)]
source = sorted([(time, True) for time in references] + [(time + 10e-9, False) for time in references[:-1]])
buffered = sorted([(time + delay, True) for time, delay in zip(references, delays)] +
                  [(time + 10e-9 + delay, False) for time, delay in zip(references, delays)])
constant = [(0.0, 0.9)]
write("settle.dat", [("v(refclk)", ramps(buffered, 60e-12)), ("v(xtop.divclk_b)", ramps([], 60e-12)),
                     ("v(vctrl)", constant), ("v(xtop.xfilter.zero)", constant),
                     ("v(ref_source)", ramps(source, 100e-12)), ("v(inwin)", constant), ("v(pump_en)", constant),
                     ("v(lock)", constant), ("v(lol)", constant)], references[-1] + 0.1e-9, 2e-9)
