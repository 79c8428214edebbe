# Phase buffer

Each of the eight phase buffers turns one differential pair of ring nodes into a full-swing clock on the spine. Buffer k takes ring node k on inp and node k + 4 on inn, so every ring node carries exactly two buffer inputs, and each input presents the same load. The block is in `blocks/phasebuf.spice`. No layout exists yet, so every figure here is from the schematic.

## Design

The ring nodes are coupled through 72 fF MIM capacitors (cap_mim_m3_1, 6 um by 6 um) onto the gates of two input inverters. A feedback resistor of about 66 kohm (res_xhigh_po, 0.35 um by 9 um) from each inverter's output to its input biases it at its own trip point, so the buffer does not depend on the ring's common mode or swing. A cross-coupled pair (nfet 1.2 um, pfet 2 um) between the two input inverters' outputs keeps them complementary. The true side then drives a restoring inverter (nfet 4.8 um, pfet 8 um), whose output (node c) feeds the two-stage spine driver (7.2 um and 12 um, then 9.6 um and 16 um) and the tap. The other side drives a copy of the restoring inverter and a dummy load equal to the gates on c, so both input inverters see the same load.

The tap is two inverters on node c. Buffer 0's tap drives the divider's clock input. The other seven taps are unloaded and are there so that every buffer, and so every ring node, is loaded alike.

Every PFET has L 0.15 um. At L 0.3 um and above the kit's pfet_01v8 threshold is 0.94 V at tt and 1.04 V at ff_cold (sizing tables), which leaves too little headroom on 1.71 V.

Every NFET has L 0.18 um, with 1.2 times the width it was sized for at L 0.15 um (the input inverters' nfets are 3.6 um). At -40 C the kit's L 0.15 nfet fails Newton on most time steps over about 10 ps that span one of these inverters' slow edges, which held every cold simulation of the ring at 10 ps steps. At L 0.18 um a 20 ps step converges there (see the note on Newton failures at ff_cold). The longer nfets made the ring about 1.3 % slower at the loop's fit point at ff_cold.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| inp | input | ring node k |
| inn | input | ring node k + 4 |
| out | output | phase k, drives a spine of 200 ohm and 60 fF |
| tap | output | phase k for the divider's clock input (buffer 0) or unloaded |
| en | input | high to run, low to park out and tap low with no bias current |

## Enable

The top level drives en of all eight buffers from osc_en_d, the same signal that enables the ring's converter. While en is low, a transmission gate in series with each feedback resistor opens, ga is pulled to vss and gb to vdd. Both input inverters then sit at a rail and draw no current, and the cross-coupled pair holds ca high and cb low, which puts out and tap low. When en rises, the gates return to their trip points through the feedback resistors within about five of their 6 ns time constants, well inside the four reference cycles that the band search waits before its first count.

The phases bench measures the eight buffers' supply current and highest output levels at the operating point, with the ring's converter disabled (mismatch off, `signoff sim signoff/slarix.toml phases --samples 0`, schematic):

| Corner | Buffers disabled: current, highest out, highest tap | Buffers enabled, ring stopped: current | Running at 800 MHz: current |
|---|---|---|---|
| tt | 0.045 uA, 0.16 uV, 0.35 uV | 5366 uA | 4051 uA |
| ss_hot | 0.74 uA, 3.6 uV, 9.6 uV | 4598 uA | 3828 uA |
| ff_cold | 0.011 uA, 0.02 uV, 0.05 uV | 6799 uA | 4464 uA |

The bench prints these as stopped_current_ua, stopped_out_max_v, stopped_tap_max_v, idle_current_ua and running_current_ua. Without the enable a stopped ring would leave every buffer drawing its idle current, more than it draws while running.

## Phases bench

`benches/phases.sp` runs the bias, the V-to-I converter and the ring with vctrl from a source, and the eight buffers into spine loads, with buffer 0's tap on a stand-in for the divider's clock input. It takes that set-up from `benches/ring_setup.spice`, which the ring bench shares, and the spine model from `benches/spine.spice`. Hold is asserted, which shorts the converter's gate-filter resistor as during the band search. You run it through sign-off:

```
signoff sim signoff/slarix.toml phases --corner tt --samples 0
signoff sim signoff/slarix.toml phases --corner tt --samples 3
signoff sim signoff/slarix.toml phases
```

The first command runs one corner with mismatch off, the second the first three of the row's fixed-seed samples, and the third the row's 16 samples at tt, ss_hot and ff_cold.

The bench picks the band by the logic's rule at vmid, which it reads from the bias: the highest band that does not count fast. Fast means that 64 divided cycles at N = 16 count more than 64 reference periods, so the ring runs at 812.5 MHz or more. The search starts one band above the loop bench's preset band for the corner (the preset is 26 at tt, 28 at ss_hot and 17 at ff_cold, chosen by the temperature), moves up or down by 1, 1, 2, 4 and 8 bands until a slow band lies just below a fast one, and halves the bracket in between. As long as the frequency rises with the band, this ends at the band that the logic's bisection from word 16 ends at. It takes two decisions when the answer is the preset band or the one above it. It stops with no figures when band 0 counts fast.

The bench then tunes vctrl from vmid by secant steps. The first slope is a guess near the chord gain from vmid to 800 MHz at the corner (380 MHz/V at tt, 220 MHz/V at ss_hot and 320 MHz/V at ff_cold, chosen by the temperature). The first step waits 8 ns, because the converter's pole sits near 33 MHz at ss_hot, and each later step waits 5 ns. When the search ends below the preset band (band 27 at ss_hot), the first step takes 1.1 times the guess, because that band needs a step of about 0.13 V, over which the slope is 246 to 262 MHz/V at ss_hot. Every step is read over the 10.5 ns measuring window (seven whole cycles of phase 0), which is kept once it lies within 0.45 % of 800 MHz. The measurement allows 0.5 %. A window that misses is followed by a step from the frequency of its last three periods, because after a large step the ring still rises through the window and the window's mean lags. A slope that a step measures replaces the guess only when it lies between half and twice the guess, because two windows that still follow the step before them can give a slope near zero. The bench stops with no figures when vctrl would leave 0.40 to 1.30 V or eight steps do not give such a window.

The whole search is one transient, paused after each window so that the band or vctrl can change, because the buffers' input coupling would otherwise settle again in every trial. The bench keeps the 10.5 ns of the eight outputs and the eight differential ring nodes in `phases.dat`, prints measure_from, the start of that window, and prints its own CPU time, user and system, through `benches/cpu_seconds.sh`. Only the vectors that the bench reads are saved. The time step is capped at 20 ps at every corner.

The figure still depends on the timeline. The output spacings are still settling from the ring's start when the window opens near 22 ns, and the figure changes from cycle to cycle and with the step cap, each by more than 0.1 ps (failure note "Phases spacing figure still moves with the bench's timeline and step"). For that reason the start, the decision windows, the 8 ns wait, the 10.5 ns window and the 20 ps cap are kept as they are, and a bench change is checked sample by sample against the previous bench on the same seeds.

`build/model/slarix-phases` (source in `model/measure`) then reads the window. For every whole cycle of phase 0 it takes one rising vdd/2 crossing of each other output, in the order 1 to 7, and refuses the run if an edge is missing, doubled or out of order. Each mean spacing is taken as a share of the measured period and scaled to the 1250 ps period of 800 MHz, and its error is the difference from 156.25 ps. The tool refuses outputs that run more than 0.5 % from 800 MHz. It prints:

| Figure | Meaning |
|---|---|
| spacing_error_ps | largest error of the eight adjacent spacings (the phase_spacing row) |
| spacing0_error_ps to spacing7_error_ps | signed error of the spacing from phase k to phase k + 1 |
| worst_spacing | k of the largest error |
| ring_spacing_error_ps | the same at the ring's differential nodes |
| frequency_mhz, frequency_offset_pct | output frequency over the window |

The deck also prints band_word, vctrl_v and cpu_s.

## Results

With mismatch off (`signoff sim signoff/slarix.toml phases --samples 0`, schematic):

| Corner | Band, vctrl | Frequency | Spacing error | At the ring nodes | CPU |
|---|---|---|---|---|---|
| tt | 28, 0.830 V | 799.9 MHz | 0.59 ps | 0.41 ps | 38 s |
| ss_hot | 30, 0.796 V | 801.5 MHz | 0.90 ps | 0.53 ps | 41 s |
| ff_cold | 19, 0.930 V | 799.2 MHz | 0.36 ps | 0.15 ps | 68 s |

Spacings 3 and 7 (into phases 4 and 0) are the long ones at tt and ss_hot, and at the ring nodes spacing 3 is the worst at every corner, so the error comes from the ring's node pair 0 and 4, where the crossed pair closes the ring. The band and vctrl are those that the loop uses (band 28 near 0.86 V at tt, band 30 near 0.82 V at ss_hot).

With the row's 16 fixed-seed samples (`signoff sim signoff/slarix.toml phases`, schematic). The tt row comes from the present bench (`--corner tt`). The ss_hot and ff_cold rows come from the same buffer in the bench's previous version, which did not yet measure the final window's frequency before keeping it, and every one of their samples ran within 0.39 % of 800 MHz:

| Corner | Worst spacing error | Median | Samples above 6 ps | At the ring nodes | Bands, vctrl | CPU a sample |
|---|---|---|---|---|---|---|
| tt | 9.15 ps | 6.35 ps | 9 of 16 | 0.85 to 6.20 ps | 27 and 28, 0.801 to 0.908 V | 29 to 48 s |
| ss_hot | 8.63 ps | 6.55 ps | 8 of 16 | 0.92 to 5.30 ps | 29 and 30, 0.757 to 0.949 V | 24 to 47 s |
| ff_cold | 9.72 ps | 6.63 ps | 9 of 16 | 2.36 to 8.41 ps | 19 and 20, 0.846 to 0.957 V | 43 to 98 s |

The specification's phase-spacing row (at most 6 ps in every sample) is not met. Every sample found a band and a vctrl inside 0.40 to 1.30 V, and every output toggled. With the first buffer sizes one tt sample had an output stuck high, as the failure note "Phase buffer output stuck high at a mismatch sample" describes. One ff_cold sample took 98 s of CPU against the bench's budget of 90 s, and the CPU count of one run varied by up to a quarter from one repeat to the next on the shared machine.

The bench's search and measuring window were shortened at commit 7bf8d06. Its first three samples at each corner, through `signoff sim signoff/slarix.toml phases --corner CORNER --samples 3` (schematic), against the same samples of the bench at commit a6fbb13 on the same shared machine, gave the figures below. CPU is the user and system time of ngspice. The 16-sample run was not repeated with the new bench.

| Corner, sample | Band | vctrl, old and new | Frequency, old and new | Spacing error, old and new | CPU, old and new |
|---|---|---|---|---|---|
| tt, 1 | 26 | 0.902, 0.898 V | 800.8, 798.4 MHz | 3.05, 2.96 ps | 53.7, 20.6 s |
| tt, 2 | 26 | 0.919, 0.921 V | 801.0, 801.1 MHz | 3.07, 3.04 ps | 56.1, 20.1 s |
| tt, 3 | 27 | 0.818, 0.818 V | 799.7, 800.0 MHz | 2.71, 2.87 ps | 58.6, 24.1 s |
| ss_hot, 1 | 28 | 0.765, 0.770 V | 799.3, 800.8 MHz | 2.39, 2.52 ps | 63.2, 23.5 s |
| ss_hot, 2 | 28 | 0.805, 0.803 V | 801.5, 800.8 MHz | 2.94, 2.78 ps | 36.3, 20.5 s |
| ss_hot, 3 | 28 | 0.804, 0.807 V | 800.2, 801.0 MHz | 2.56, 2.58 ps | 37.5, 20.6 s |
| ff_cold, 1 | 18 | 0.853, 0.855 V | 800.5, 801.2 MHz | 4.56, 4.67 ps | 57.2, 22.8 s |
| ff_cold, 2 | 18 | 0.884, 0.884 V | 800.0, 800.2 MHz | 3.12, 2.97 ps | 54.9, 32.0 s |
| ff_cold, 3 | 18 | 0.922, 0.920 V | 800.7, 800.1 MHz | 3.08, 2.98 ps | 59.6, 32.3 s |

Every sample picked the same band as before, and every spacing error moved by 0.16 ps or less. The moves come from the shorter window and from the wait after the last vctrl step, because the buffers' input coupling still drifts there. Two ff_cold samples stayed over the 30 s target.

The row's 16 fixed-seed samples at each corner, through `signoff sim signoff/slarix.toml phases` at commit 396a830 (schematic), against the CI run of commit d832943:

| Corner | Worst spacing error, CI and new | Median, new | Samples above 6 ps, new | Bands, new | CPU a sample, new |
|---|---|---|---|---|---|
| tt | 9.44, 9.62 ps | 4.49 ps | 4 of 16 | 26 and 27 | 15.2 to 24.5 s, 19.7 s on average |
| ss_hot | 8.78, 8.74 ps | 4.54 ps | 4 of 16 | 27 and 28 | 14.6 to 68.9 s, 24.1 s on average |
| ff_cold | 12.12, 11.76 ps | 6.01 ps | 9 of 16 | 17 and 18 | 19.5 to 33.5 s, 25.6 s on average |

The phase-spacing row is still not met. In ss_hot sample 5 the secant took a slope near zero from two windows and ran through seven windows (68.9 s), which the bound on the slope at commit 95eef2f stops. Only three samples (ss_hot 5, 9 and 11) took more than one window, so the bound changes no other sample, and the first 11 ss_hot samples were run again at that commit. Samples 1 to 4, 6 to 8 and 10 gave the same figures, and samples 5, 9 and 11 took three windows each, 38.1, 26.9 and 29.4 s, with spacing errors of 5.91, 5.33 and 3.76 ps against 5.96, 5.41 and 3.58 ps. The worst at ss_hot stays 8.74 ps.

The three ss_hot samples that took three windows are described in the failure note "Phases bench took three measuring windows at ss_hot". With the bench at commit b9184b7 the row's 16 samples at each corner were run against the bench at commit 830c3e5 on the same seeds and the same shared machine (`signoff sim signoff/slarix.toml phases --corner CORNER --samples 16`, schematic). The time points are ngspice's accepted points, which do not depend on the machine's load. The CPU figures are user and system time, for each sample through `benches/cpu_seconds.sh` and for the whole run through `time`.

| Corner | Windows a sample, old and new | Time points a sample, old and new | CPU a sample, old and new | CPU of the run, old and new | Worst spacing error, old and new |
|---|---|---|---|---|---|
| tt | 1, 1 | 1623 and 1623 on average, at most 1661 | 14.5 to 30.6 s (22.8 s on average), 12.2 to 25.6 s (18.6 s) | 368.9 s, 301.8 s | 9.62, 9.62 ps |
| ss_hot | 1 or 3, 1 | 1992 and 1714 on average, at most 3314 and 1830 | 13.0 to 49.8 s (25.0 s), 15.3 to 26.4 s (19.8 s) | 403.7 s, 320.4 s | 8.74, 8.74 ps |
| ff_cold | 1, 1 | 1640 and 1640 on average, at most 1681 | 28.6 to 39.4 s (34.0 s), 16.5 to 45.4 s (25.6 s) | 549.4 s, 413.2 s | 11.76, 11.76 ps |

Every tt and ff_cold sample and the ten ss_hot samples on band 28 ran the same points and gave the same figures to the last printed digit, so their changes in CPU come from the machine's load and from saving fewer vectors. Saving fewer vectors took about 0.6 s of output handling off a 20 s ff_cold sample in two runs of each deck. The same ss_hot sample 2 took 11.2 to 36.2 s of CPU in six runs of the same points on this machine, so two CPU figures of the same work can differ by a factor of three.

The six ss_hot samples on band 27 now take one window each. Their spacing errors moved as follows, and none changed its band:

| ss_hot sample | 5 | 8 | 9 | 11 | 13 | 14 |
|---|---|---|---|---|---|---|
| Spacing error, old | 5.911 ps | 5.338 ps | 5.327 ps | 3.759 ps | 6.096 ps | 4.464 ps |
| Spacing error, new | 5.820 ps | 5.290 ps | 5.460 ps | 3.580 ps | 6.096 ps | 4.474 ps |
| vctrl, old and new | 0.915, 0.928 V | 0.930, 0.918 V | 0.921, 0.938 V | 0.891, 0.908 V | 0.867, 0.861 V | 0.926, 0.915 V |

Samples 9 and 11 moved by more than 0.1 ps (0.13 and 0.18 ps). Their old figures were read at 55 ns after three windows, the new ones at about 26 ns, and the output spacings still drift over that time. A bench that kept a window within 0.45 % and stepped again from the last three periods, without the larger first slope (commit d521a2c), left samples 9 and 11 at two windows (2565 time points) and moved them by 0.03 and 0.17 ps, and sample 5 by 0.04 ps.

The ring bench was not run, because `benches/ring_setup.spice` did not change.

## Mismatch

The kit draws each device's threshold (and each MIM capacitor's and resistor's value) from AGAUSS divided by the square root of l w mult, and mult appears nowhere else in its models. `benches/studies/phase_groups.py` therefore gives every device outside one group mult = 1e12, which keeps its random draw but removes its mismatch, and runs the final window of the phases bench at a fixed band and vctrl. The bias and converter feed every cell alike and keep no mismatch. Each group's spread is taken about the run without mismatch, and its share is its variance over the sum of the groups' variances. You run it as

```
python3 benches/studies/phase_groups.py --band 28 --vctrl 0.86737 --seeds 8
```

These figures come from the first buffer sizes (cross-coupled pair 0.42 um and 0.84 um, restoring inverters 2 um and 4 um, first driver 3 um and 6 um) at tt, band 28 and vctrl 0.867 V, seeds 1 to 8 (schematic). The seeds draw other samples than the sign-off run's, because the netlist's order differs.

| Group | Devices | Spread per spacing | Worst sample | Share |
|---|---|---|---|---|
| ring pair | input pairs of the four cells | 0.39 ps rms | 1.37 ps | 1.4 % |
| ring loads | diode and cross-coupled PMOS loads | 0.52 ps rms | 1.52 ps | 2.5 % |
| ring tails | cell tails and their master | 0.35 ps rms | 1.20 ps | 1.1 % |
| ring bank | bank capacitors, switches and band inverters | 0.12 ps rms | 0.99 ps | 0.1 % |
| buffer input | coupling capacitors, input inverters, feedback resistors, cross-coupled pair, enable switches | 3.00 ps rms | 7.31 ps | 82.1 % |
| buffer drivers | restoring inverters, spine driver, tap, dummy load | 1.18 ps rms | 3.08 ps | 12.7 % |
| all of these | | 3.20 ps rms | 9.48 ps | |

With the present sizes, at vctrl 0.830 V and the same seeds, all groups together gave 3.50 ps rms (worst 10.03 ps), the input stage 3.23 ps rms and the drivers 0.76 ps rms (six seeds). Within the input stage of the first sizes, seeds 1 to 4 gave 2.43 ps rms for the input inverters alone and 1.17 ps rms for the cross-coupled pair alone. The ring groups stay small at the outputs even where they move the ring's own differential crossings by 2 to 4 ps (ring loads, seeds 4 to 8),.

The input stage sets the spread because each input inverter compares its coupled ring node with its own trip point, whose threshold spread reaches the output edge divided only by the slope at the gate. The changes tried on it and their figures are in the failure note "Phase spacing set by the buffers' input stage". Halving the input stage's share needs about four times the input inverters' area and load on every ring node.
