# Ring bench over its CPU target at ss and -40 C

At ss_hot moved to -40 C the ring runs from about 98 MHz (band 0 at 0.40 V) to 779 MHz (band 31 at 1.30 V), and every step is capped at 20 ps because the kit's nfets fail Newton on longer steps at -40 C (see the note on Newton failures at ff_cold). The 96 points of the sweep then add up to 462 ns of period, which is 23100 steps of 20 ps for a single period of each.

The landed bench ran every point from its own operating point with a window of about nine periods, sized from the previous point and at first from a 1.3 GHz bound. Through `signoff sim signoff/slarix.toml ring --corner ss_hot --at temp=-40` it had written 81 of its 96 points after about 24 minutes of CPU and was stopped (schematic, commit a6fbb13).

The bench now sweeps the bands of each vctrl point in one running transient and sizes each band's window from the period that it measures. A band still needs about 2.5 periods after its change: two half periods to settle and one whole period to measure. The first run of that bench took 702.7 s of CPU there (61169 steps for 1205 ns, commit 99b23fe), against the 300 s target of the ring bench. At 11.5 ms a step, 300 s allows about 26000 steps or 520 ns, which is 1.1 periods a point, less than one band needs to settle and give a whole period. The 300 s target therefore cannot be met at this point with the 20 ps cap and the full sweep of 96 points, and the figure stays over its target until the ring's re-design shortens its slowest periods.
