# Ring bench over its CPU target at ss and -40 C

At ss_hot moved to -40 C the ring runs from about 98 MHz (band 0 at 0.40 V) to 779 MHz (band 31 at 1.30 V), and every step is capped at 20 ps because the kit's nfets fail Newton on longer steps at -40 C (see the note on Newton failures at ff_cold). The 96 points of the sweep then add up to 462 ns of period, which is 23100 steps of 20 ps for a single period of each.

The landed bench ran every point from its own operating point with a window of about nine periods, sized from the previous point and at first from a 1.3 GHz bound. Through `signoff sim signoff/slarix.toml ring --corner ss_hot --at temp=-40` it had written 81 of its 96 points after about 24 minutes of CPU and was stopped (schematic, commit a6fbb13).

The bench now sweeps the bands of each vctrl point in one running transient and sizes each band's window from the period that it measures. A band still needs about 2.5 periods after its change: two half periods to settle and one whole period to measure. At 11 to 13 ms a step, 300 s allows about 25000 steps or 500 ns, which is 1.1 periods a point, less than one band needs to settle and give a whole period. The 300 s target therefore cannot be met at this point with the 20 ps cap and the full sweep of 96 points, and the figure stays over its target until the ring's re-design shortens its slowest periods. These runs were made through `signoff sim` on a machine that other work shared, where the CPU time of one deck moved by up to about 15 % from run to run (schematic):

| Bench | Commit | CPU at ss, -40 C |
|---|---|---|
| every point from its own operating point | a6fbb13 | stopped after about 24 minutes at 81 of 96 points |
| running sweep, steps of a 50th of a period, 0.02 % settling test | 99b23fe | 702.7 s, 61169 steps for 1205 ns |
| the same from the third half period on, a 45th of a period, 0.03 % | a581d41 | 791.9 s |
| the same with a 40th of a period | f7f201a | 615.0 s |
| the same, run again | cb73b33 | 593.4 s |

At ff_cold the same cap holds the bands below about 800 MHz at 20 ps, and the bench took 412.9 s at f7f201a and 404.4 s at cb73b33 against 1280 s in the CI run of commit d832943, also over 300 s.
