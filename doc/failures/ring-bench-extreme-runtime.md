# Ring bench over its CPU target at ss and -40 C

At ss_hot moved to -40 C the ring runs from about 98 MHz (band 0 at 0.40 V) to 779 MHz (band 31 at 1.30 V). The 96 points of the sweep add up to 462 ns of period, and a band needs about 2.5 periods after its change: two half periods to settle and one whole period to measure, with one half period more for the settling test. The CI run of commit 955bcef took 799 s of CPU there and 474 s at ff_cold, against 300 s.

## Earlier attempts

The landed bench ran every point from its own operating point with a window of about nine periods. Through `signoff sim signoff/slarix.toml ring --corner ss_hot --at temp=-40` it had written 81 of its 96 points after about 24 minutes of CPU and was stopped (schematic, commit a6fbb13). The bench then swept the bands of each vctrl point in one running transient and sized each band's window from the period that it measured (schematic):

| Bench | Commit | CPU at ss, -40 C |
|---|---|---|
| running sweep, steps of a 50th of a period, 0.02 % settling test | 99b23fe | 702.7 s |
| the same from the third half period on, a 45th of a period, 0.03 % | a581d41 | 791.9 s |
| the same with a 40th of a period | f7f201a | 615.0 s |
| the same, run again | cb73b33 | 593.4 s |

## Where the time went

Every step below 0 C was capped at 20 ps, so the slow bands ran at 250 to 500 steps a period where 40 suffice at the warm corners. In the run of commit 830c3e5 at ss and -40 C the three transients held 65000 time points over 1281 ns, within 10 % of the 2.5-period floor (1156 ns), and 126 ns of it came after a band's last crossing, because the transient was resumed by half a period at a time. The first look ran 8 ns of band 31 in 5 ps steps.

Plain ngspice runs of single bands from their operating point at ss and -40 C and at ff_cold, on the netlists that `signoff sim` wrote at commit 830c3e5 (schematic), show that Newton's limit depends on the band. Each frequency is that of the last whole period at the same time after the start, so the columns compare steps and not settled values.

| Corner, band, vctrl, period | Step | Iterations | Rejected points | Frequency (MHz) |
|---|---|---|---|---|
| ss at -40 C, band 0, 0.40 V, 10.2 ns, 40 ns | 20 ps | 6653 | 0 | 97.988 |
| | 40 ps | 3858 | 3 | 98.000 |
| | 80 ps | 2658 | 38 | 97.945 |
| | 125 ps | 2241 | 38 | 97.804 |
| | 250 ps | 1782 | 52 | 97.359 |
| ss at -40 C, band 16, vmid, 4.9 ns, 25 ns | 20 ps | 4611 | 0 | 205.09 |
| | 40 ps | 2867 | 1 | 205.07 |
| | 60 ps | 2486 | 28 | 205.02 |
| ss at -40 C, band 31, 1.30 V, 1.28 ns, 15 ns | 10 ps | 6166 | 0 | 780.83 |
| | 20 ps | 3739 | 0 | 780.00 |
| | 30 ps | 2990 | 10 | 778.69 |
| | 40 ps | 2872 | 45 | 776.95 |
| ff_cold, band 0, 0.40 V, 2.4 ns, 20 ns | 10 ps | 7311 | 0 | 417.60 |
| | 20 ps | 4837 | 0 | 417.46 |
| | 30 ps | 4367 | 14 | 417.24 |
| | 40 ps | 6083 | 75 | 417.53 |
| ff_cold, band 16, vmid, 1.32 ns, 12 ns | 15 ps | 3958 | 0 | 760.13 |
| | 20 ps | 3594 | 2 | 759.78 |
| | 30 ps | 3164 | 24 | 759.07 |

At ss and -40 C the slow bands take steps of about a hundredth of their period with a few per cent of rejected points, while a 40th of the period reads band 0 0.64 % low. At ff_cold every band fails Newton beyond 20 to 30 ps, so the limit follows the corner's speed as well as the band.

## Fix

The bench now keeps a 40th of the first band's period as the step, and below 0 C takes the period over 100, but at least a floor of 20 ps or the first look's period over 40, whichever is longer. The floor is 20 ps at ff_cold and 31 ps at ss and -40 C. A transient is ended once its band has slowed 1.5 times and the step can grow 1.3 times, except in the last eight bands, where a new operating point and about ten periods of start cost more than the longer step saves. After each settling test the transient runs on to 0.6 of a period after the last crossing, just past the next one, so a band now ends about a tenth of a period after its last crossing. The first look runs in 20 ps steps, because its period only sets the step.

Other choices were weighed on the runs of commit 830c3e5 and dropped. A settling tolerance of 0.05 % saved about 5 % of the half periods but let the start at ss_hot and 1.30 V stop 0.30 % off its settled period. Taking the settling test one half period earlier saved 3 % at ss and -40 C and nothing at the other corners. A test on two successive half periods can pass by chance on a band that is still settling, and it read band 23 0.19 % off at ff_cold.

Through `signoff sim` on a machine that other work shared (schematic):

| Bench | Commit | ss, -40 C | ff_cold | tt | ss_hot | ff, 125 C |
|---|---|---|---|---|---|---|
| 20 ps cap below 0 C, 5 ps look | 830c3e5 | 620.5 s | 384.8 s | 344.2 s | 346.6 s | 225.1 s |
| period over 100 and a 20 ps floor, restart at 1.5 times | not committed | 536.5 s | 450.4 s | | | |
| the same with a 30 ps floor, not in the last eight bands | not committed | 396.0 s | 634.7 s | | | |
| floor from the first look, restart at 1.5 and 1.3 times | e40f6cc | 257.7 s | 215.2 s | 242.1 s | 207.9 s | 186.0 s |

With the 20 ps floor and no restart at ff_cold, every band there ran at the 15 ps of band 31. A run's CPU time also moves with the machine's load: the written time points of the last two rows at ss and -40 C were 31671 and 31540, so most of the 396.0 s against 257.7 s is load, and the 634.7 s at ff_cold was mostly load too. A plain ngspice run of the deck of commit e40f6cc with a 30 ps floor at ff_cold took 139371 Newton iterations against 141854 with the 20 ps floor (237.1 s against 249.1 s, side by side), so the longer floor saves 2 % there and reads the bands up to about 0.1 % lower, and it was not taken.

Plain ngspice runs of the two decks side by side on two cores, on the netlists that `signoff sim` wrote and without its start-up file (schematic), count the work apart from the load:

| Corner | Deck | Newton iterations | Time points | CPU |
|---|---|---|---|---|
| ss, -40 C | 830c3e5 | 255636 | 66253 | 467.4 s |
| | e40f6cc | 158613 | 32584 | 285.2 s |
| ff_cold | 830c3e5 | 153379 | 27654 | 246.5 s |
| | e40f6cc | 141854 | 25692 | 269.5 s |
| tt | 830c3e5 | 108347 | 20519 | 234.7 s |
| | e40f6cc | 102976 | 19408 | 174.6 s |
| ss_hot | 830c3e5 | 99617 | 20200 | 212.2 s |
| | e40f6cc | 93294 | 18774 | 159.7 s |
| ff, 125 C | 830c3e5 | 94966 | 19470 | 192.3 s |
| | e40f6cc | 86941 | 17679 | 137.2 s |

The new deck does 38 % fewer iterations at ss and -40 C, but only 8 % fewer at ff_cold, 5 % fewer at tt, 6 % fewer at ss_hot and 8 % fewer at ff and 125 C. At ff_cold the 20 ps floor still holds most bands and every time point takes about 5.5 iterations, and at the warm corners the steps did not change. Even side by side the CPU per iteration of two runs differed by up to 28 %. The CI run of commit 955bcef took 799 s at ss and -40 C and 474 s at ff_cold, about 3.1 ms an iteration. At that rate the new deck would take about 500 and 440 s in CI, so the two cold runs are not sure to meet 300 s there, and the figure stays open.

Every band moved by at most 0.18 % against the runs of commit 830c3e5 at the same corner, within the bench's step error of 0.29 %. The largest moves are band 0 at 0.40 V at tt (+0.18 %), which now runs more steps a period because no transient starts in the last eight bands, and band 22 at 0.40 V at ff_cold (-0.15 %). Band 28 at vmid at ss_hot moved from 812.51 to 812.41 MHz, just under the 812.5 MHz count boundary, so preset_band there is 28 where it was 27 (see the Results section of "Ring oscillator and V-to-I converter").
