# Phase buffer

Each of the eight phase buffers turns one differential pair of ring nodes into a full-swing clock on the spine. Buffer k takes ring node k on inp and node k + 4 on inn, so every ring node carries exactly two buffer inputs, and each input presents the same load. The block is in `blocks/phasebuf.spice`. No layout exists yet, so every figure here is from the schematic.

## Design

The ring nodes are coupled through 72 fF MIM capacitors (cap_mim_m3_1, 6 um by 6 um) onto the gates of two input inverters (nfet 3.6/0.18 um, pfet 6/0.15 um). A feedback resistor of about 66 kohm (res_xhigh_po, 0.35 um by 9 um) from each inverter's output to its input biases it at its own trip point, so the buffer does not depend on the ring's common mode or swing.

Node c, which feeds the two-stage spine driver (7.2 um and 12 um, then 9.6 um and 16 um) and the tap, is driven by two inverters of nfet 2.4 um and pfet 4 um. One takes ca, the output of the true side's input inverter. The other, the join, takes cd, which the b side makes from cb through an inverter of the same size, so that it has the polarity of ca. The edges of c fall between those of the two sides, and each side's offset is averaged with the other's. The b side takes one inverter more than the a side, the same in every buffer.

Up to commit e4c627d a cross-coupled pair (nfet 1.2 um, pfet 2 um) between ca and cb made the two sides switch together in place of the join, and the b side drove only a dummy load. The pair's own mismatch cost more phase spacing than its averaging saved (failure note "Phase spacing widened by the buffer's cross-coupled pair").

Each ring node sees a 72 fF MIM capacitor in series with one input inverter's gate (about 12 to 15 fF from the node) and the feedback resistor, twice, plus about 1 fF of wire on each gate. These are the same devices as before, but the ring now runs about 1.7 % slower at the same band and vctrl, which was measured and not traced to a cause. The phases bench's nominal tt point moved from 0.880 V to 0.915 V on band 26 (see Results).

The ring bench with this buffer (`signoff sim signoff/slarix.toml ring --corner CORNER` at commit aa1f487, schematic, 86.9, 85.1, 139.5, 123.2 and 72.4 s of CPU by the bench's count in the order of the columns) against the CI run at commit 9418d19:

| Figure, CI and aa1f487 | tt | ss_hot | ss_hot moved to -40 C | ff_cold | ff_cold moved to 125 C |
|---|---|---|---|---|---|
| highest output in the control window | 1247.6, 1234.5 MHz | 1133.4, 1123.3 MHz | 779.3, 769.3 MHz | 1632.2, 1615.3 MHz | |
| lowest output in the control window | 251.9, 243.6 MHz | 222.2, 217.7 MHz | | 416.7, 391.3 MHz | 509.4, 498.6 MHz |
| band 31 at vmid | 1039.5, 1026.1 MHz | 961.4, 951.1 MHz | 579.0, 568.5 MHz | 1358.6, 1345.1 MHz | |
| band 0 at vmid | 284.5, 277.8 MHz | 242.6, 238.6 MHz | | 457.2, 440.4 MHz | 583.4, 573.9 MHz |
| least tuning of a band, in steps | 5.16, 5.13 | 4.22, 4.27 | 4.59, 4.61 | 4.71, 4.94 | 5.34, 3.52 |
| widest gap in 500 to 800 MHz | 0, 0 MHz | 0, 0 MHz | 20.7, 30.7 MHz | 0, 0 MHz | 9.4, 0 MHz |

Every ring row at the three CI corners is still met. At ss_hot moved to -40 C the three rows that were already missed and pending are further off: the highest output and band 31 at vmid are 1.3 and 1.8 % lower, and the gap grew from 20.7 to 30.7 MHz. At ff_cold moved to 125 C the slower ring now meets the lowest-output and gap rows (498.6 MHz and no gap), and band 0 at vmid still misses 492 MHz. The least tuning of a band there fell from 5.34 to 3.52 steps, because restarted transients of the sweep began from an operating point with one buffer stuck (failure note "Phase buffer stuck by an operating point with its gate at 258 V"). These figures come from the ring before its re-bias, whose own figures are in the ring guide.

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

The top level drives en of all eight buffers from osc_en_d, the same signal that enables the ring's converter. While en is low, a transmission gate in series with each feedback resistor opens, ga is pulled to vss and gb to vdd. Both input inverters then sit at a rail and draw no current, ca is high and cd is high, so both inverters on c pull it low, and out and tap are low. When en rises, the gates return to their trip points through the feedback resistors within about five of their 6 ns time constants, well inside the four reference cycles that the band search waits before its first count.

The phases bench measures the eight buffers' supply current and highest output levels at the operating point, with the ring's converter disabled, and their average current over the measuring window at 800 MHz (mismatch off, `signoff sim signoff/slarix.toml phases --samples 0` at commit aa1f487, schematic):

| Corner | Buffers disabled: current, highest out, highest tap | Buffers enabled, ring stopped: current, highest out | Running at 800 MHz: current, power |
|---|---|---|---|
| tt | 0.029 uA, 0.15 uV, 0.33 uV | 2820 uA, 0.2 uV | 3177 uA, 5.72 mW |
| ss_hot | 0.50 uA, 3.7 uV, 9.0 uV | 2600 uA, 3.7 uV | 3092 uA, 5.29 mW |
| ff_cold | 0.007 uA, 0.03 uV, 0.05 uV | 4496 uA, 1.89 V | 3553 uA, 6.72 mW |

At tt the eight buffers take 5.72 mW, within the 6.4 mW that the architecture budgets for them. With the cross-coupled pair (commit e4c627d, same bench) they drew 4415 uA at tt (7.95 mW), 4157 uA at ss_hot and 4944 uA at ff_cold while running, and 0.045, 0.74 and 0.011 uA while disabled.

The bench prints these as stopped_current_ua, stopped_out_max_v, stopped_tap_max_v, idle_current_ua and running_current_ua. Without the enable a stopped ring would leave every buffer drawing its idle current, more than it draws while running.

## Phases bench

`benches/phases.sp` runs the bias, the V-to-I converter and the ring with vctrl from a source, and the eight buffers into spine loads, with buffer 0's tap on a stand-in for the divider's clock input. It takes that set-up from `benches/ring_setup.spice`, which the ring bench shares, and the spine model from `benches/spine.spice`. Hold is asserted, which shorts the converter's gate-filter resistor as during the band search. You run it through sign-off:

```
signoff sim signoff/slarix.toml phases --corner tt --samples 0
signoff sim signoff/slarix.toml phases --corner tt --samples 3
signoff sim signoff/slarix.toml phases
```

The first command runs one corner with mismatch off, the second the first three of the row's fixed-seed samples, and the third the row's 16 samples at tt, ss_hot and ff_cold.

The bench picks the band by the logic's rule at vmid, which it reads from the bias: the highest band that does not count fast. Fast means that 64 divided cycles at N = 16 count more than 64 reference periods, so the ring runs at 812.5 MHz or more. The search starts one band above the loop bench's preset band for the corner (the preset is 23 at tt, 27 at ss_hot and 18 at ff_cold, chosen by the temperature), moves up or down by 1, 1, 2, 4 and 8 bands until a slow band lies just below a fast one, and halves the bracket in between. As long as the frequency rises with the band, this ends at the band that the logic's bisection from word 16 ends at. It takes two decisions when the answer is the preset band or the one above it. It stops with no figures when band 0 counts fast.

The bench then tunes vctrl from vmid by secant steps. The first slope is a guess near the ring's gain at the corner (440 MHz/V at tt, 350 MHz/V at ss_hot and 500 MHz/V at ff_cold, chosen by the temperature, from the ring bench's three-point fits). The first step waits 8 ns, because the converter's pole sits near 33 MHz at ss_hot, and each later step waits 5 ns. When the search ends below the preset band (band 27 at ss_hot), the first step takes 1.1 times the guess, because that band needs a step of about 0.13 V, over which the slope is 246 to 262 MHz/V at ss_hot. Every step is read over the 10.5 ns measuring window (seven whole cycles of phase 0), which is kept once it lies within 0.45 % of 800 MHz. The measurement allows 0.5 %. A window that misses is followed by a step from the frequency of its last three periods, because after a large step the ring still rises through the window and the window's mean lags. A slope that a step measures replaces the guess only when it lies between half and twice the guess, because two windows that still follow the step before them can give a slope near zero. The bench stops with no figures when vctrl would leave 0.40 to 1.30 V or eight steps do not give such a window.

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

On the re-biased ring (ring guide, section Ring reference and converter), with the row's 16 fixed-seed samples at each corner (`signoff sim signoff/slarix.toml phases --samples 16 -j 3` at commit cc3a510, schematic; 453 s of user and 12 s of system time for the 48 runs on 3 cores):

| Corner | Worst spacing error | Median | Samples above 6 ps | Bands | CPU a sample |
|---|---|---|---|---|---|
| tt | 5.51 ps | 3.48 ps | 0 of 16 | 22 to 24 | 8.1 to 12.3 s |
| ss_hot | 6.64 ps | 3.60 ps | 1 of 16 (sample 16) | 26 to 28 | 7.4 to 11.0 s |
| ff_cold | 4.31 ps | 3.09 ps | 0 of 16 | 15 to 20 | 9.4 to 13.3 s |

47 of the 48 samples meet the specification's 6 ps, and the row misses only at ss_hot sample 16. In the clean-clone CI run at commit 3c0307e, whose bias block holds two more resistors and so hands the kit's mismatch draws out in another order, the worst samples were 7.25, 6.72 and 6.01 ps, all three sample 8, with 45 of 48 within 6 ps and medians of 2.84, 3.08 and 3.03 ps. The run at commit 686964a, before the buffers' input gates got their mid-rail start in the operating point and before the ring's reference moved 2 % up, gave 5.50, 6.65 and 4.35 ps with the same sample as the only miss. The runs below were made on the ring before its re-bias.

With mismatch off (`signoff sim signoff/slarix.toml phases --samples 0`, schematic). The run at commit aa1f487 took 29.5 s of user and 0.8 s of system time for the three corners, the one at commit 039b5cf (without the cross-coupled pair or the join) 27.3 s and 0.8 s, and the one at commit e4c627d (with the cross-coupled pair) 30.2 s and 0.9 s.

| Corner | Commit | Band, vctrl | Frequency | Spacing error | At the ring nodes | CPU (bench) |
|---|---|---|---|---|---|---|
| tt | aa1f487 | 26, 0.915 V | 799.2 MHz | 0.23 ps | 0.24 ps | 9.5 s |
| tt | 039b5cf | 26, 0.903 V | 799.6 MHz | 0.49 ps | 0.21 ps | 8.2 s |
| tt | e4c627d | 26, 0.880 V | 799.7 MHz | 0.55 ps | 0.24 ps | 8.9 s |
| ss_hot | aa1f487 | 28, 0.793 V | 800.3 MHz | 0.61 ps | 0.32 ps | 8.4 s |
| ss_hot | 039b5cf | 28, 0.774 V | 800.2 MHz | 1.35 ps | 0.31 ps | 8.2 s |
| ss_hot | e4c627d | 27, 0.936 V | 799.7 MHz | 0.53 ps | 0.30 ps | 9.5 s |
| ff_cold | aa1f487 | 18, 0.886 V | 798.9 MHz | 0.13 ps | 0.08 ps | 11.0 s |
| ff_cold | 039b5cf | 18, 0.867 V | 799.4 MHz | 0.20 ps | 0.08 ps | 10.4 s |
| ff_cold | e4c627d | 17, 0.927 V | 797.5 MHz | 0.23 ps | 0.07 ps | 11.4 s |

At ss_hot the slower ring moves the search from band 27 to band 28.

With the row's 16 fixed-seed samples at each corner (`signoff sim signoff/slarix.toml phases --samples 16`, schematic), at commit aa1f487, at commit 039b5cf and in the CI run at commit 9418d19 with the cross-coupled pair. The 48 runs at aa1f487 took 416 s of user and 12 s of system time on 3 cores (8.9 s a run), and those at 039b5cf 449 s and 12 s. The CPU a sample is the bench's own figure.

| Corner | Worst spacing error: CI, 039b5cf, aa1f487 | Median: 039b5cf, aa1f487 | Samples above 6 ps: 039b5cf, aa1f487 | At the ring nodes, aa1f487 | Bands, vctrl, aa1f487 | CPU a sample, aa1f487 |
|---|---|---|---|---|---|---|
| tt | 9.62, 6.12, 6.42 ps | 4.42, 2.94 ps | 1, 1 of 16 | 0.68 to 3.52 ps | 26 and 27, 0.820 to 0.920 V | 7.7 to 8.8 s, 8.2 s on average |
| ss_hot | 8.74, 6.15, 6.42 ps | 4.43, 2.68 ps | 1, 1 of 16 | 0.86 to 3.55 ps | 27 and 28, 0.754 to 0.904 V | 7.2 to 8.5 s, 7.7 s on average |
| ff_cold | 11.76, 8.47, 6.48 ps | 6.08, 3.73 ps | 8, 1 of 16 | 1.22 to 5.75 ps | 17 to 19, 0.846 to 0.946 V | 9.2 to 15.2 s, 10.6 s on average |

The specification's phase-spacing row (at most 6 ps in every sample) is still not met, at any corner. With the join the median falls by about a third at every corner, and 15 of the 16 samples meet the row at each corner. The one miss is sample 8 at all three corners (6.42, 6.42 and 6.48 ps), where phase 2 comes about 5 ps early (spacing 1 short, spacing 2 long), so the figure is set by one buffer's draw. Every sample found a band and a vctrl inside 0.40 to 1.30 V, and every output toggled.

The worst sample depends on which draw each device gets, and that follows the order of the devices in the netlist. The same devices as at aa1f487, with the restoring inverters and the join listed after the wire loads, gave 6.08, 6.03 and 6.51 ps on the same seeds (medians 2.91, 3.13 and 3.64 ps; run before the commit, not kept), also with sample 8 the worst. The row's figure therefore moves by about 0.4 ps with a change that is not a design change.

Other changes were tried on the buffer without the cross-coupled pair and not kept. Restoring and join inverters of nfet 4.8 um and pfet 8 um, in the order of commit aa1f487, gave 6.96, 6.76 and 7.13 ps (sample 8 again, medians 2.77, 2.53 and 4.16 ps), with 3856 uA (6.94 mW) at tt and the tt point at 0.903 V on band 26. In the other order, the b side's restoring inverter alone at that size gave 6.13 ps at tt. A wider feedback resistor (res_xhigh_po, 0.69 um by 20 um, about the same 66 kohm) gave 6.07 ps at tt against 6.12 ps. Feedback switches of 2 um in place of 0.5 um and 0.42 um made the ring 15 to 18 % slower in the first decision at band 27 (tt samples 1 to 3) and left phase 0 without a rising edge in 9 of 16 tt samples (failure note "Wider feedback switches stopped the phase buffer").

## Mismatch

The kit draws each device's threshold (and each MIM capacitor's and resistor's value) from AGAUSS divided by the square root of l w mult, and mult appears nowhere else in its models. `benches/studies/phase_groups.py` therefore gives every device outside one group mult = 1e12, which keeps its random draw but removes its mismatch, and runs the final window of the phases bench at a fixed band and vctrl. It stops with an error when a group's pattern names no device of the block. The bias and converter feed every cell alike and keep no mismatch. Each group's spread is taken about the run without mismatch, and its share is its variance over the sum of the groups' variances. You run it as

```
python3 benches/studies/phase_groups.py --band 26 --vctrl 0.91496 --seeds 8
```

These figures come from commit aa1f487 at tt, band 26 and vctrl 0.915 V (the bench's nominal point), seeds 1 to 8, schematic. The groups were run as three processes, each with the group none, which took 4 min 16 s, 5 min 39 s and 4 min 14 s of user time. The shares are computed over the six main groups. The seeds draw other samples than the sign-off run's, because the netlist's order differs.

| Group | Devices | Spread per spacing | Worst sample | Share |
|---|---|---|---|---|
| ring pair | input pairs of the four cells | 0.40 ps rms | 1.30 ps | 3.7 % |
| ring loads | diode and cross-coupled PMOS loads | 0.53 ps rms | 1.39 ps | 6.4 % |
| ring tails | cell tails and their master | 0.25 ps rms | 0.77 ps | 1.4 % |
| ring bank | bank capacitors, switches and band inverters | 0.38 ps rms | 0.82 ps | 3.2 % |
| buffer input | coupling capacitors, input inverters, feedback resistors, enable switches | 1.73 ps rms | 4.53 ps | 68.6 % |
| buffer drivers | restoring and join inverters, spine driver, tap | 0.85 ps rms | 1.77 ps | 16.7 % |
| all of these | | 2.03 ps rms | 4.49 ps | |

Within the input stage, the input inverters alone gave 1.50 ps rms (worst 3.87 ps), the enable switches alone 0.46 ps rms and the coupling capacitors and feedback resistors 0.50 ps rms. The input inverters' threshold spread still sets the row, now at about 1.5 ps a spacing against the 1.3 ps that the architecture gives the input stage. The drivers' spread rose from 0.67 to 0.85 ps rms, with restoring inverters of half the former area and the join added.

At commit 039b5cf (no cross-coupled pair, no join) the same study at band 26 and vctrl 0.903 V gave 2.71 ps rms for the input stage (84.3 %), of which 2.57 ps rms from the input inverters, 0.67 ps rms for the drivers and 2.94 ps rms for all groups (worst 8.21 ps). It took 5 min 9 s, 6 min 37 s and 5 min 9 s of user time.

With the cross-coupled pair and the first buffer sizes (cross-coupled pair 0.42 um and 0.84 um, restoring inverters 2 um and 4 um, first driver 3 um and 6 um) at band 28 and vctrl 0.867 V, the same study gave 3.00 ps rms for the input stage (82.1 %), 1.18 ps rms for the drivers and 3.20 ps rms for all groups (worst 9.48 ps). The changes tried on that input stage are in the failure note "Phase spacing set by the buffers' input stage".

## Trip-point trim loop

The architecture asks for an input stage whose trip point is cancelled exactly: a slow loop on each side that compares a low-pass of the first stage's output with a matched reference and trims the input's bias through the feedback resistor, leaving only the loop amplifier's own offset. Three versions were simulated and none was kept. Their figures come from two decks that are not part of the project: one buffer driven by two ideal 800 MHz sine sources (1.09 V plus and minus 0.53 V, the ring node's swing at tt) with a 0.4 V step on both inputs at 1 ns and the spine load, and the phases bench's circuit at band 26 and vctrl 0.880 V with a fixed transient in place of the search. Both ran at tt on the schematic. The edge spread is the standard deviation, over the kit's mismatch seeds, of the delay from the inputs' crossing to the rising output edge. The buffer of commit e4c627d gave 1.86 ps on the single-buffer deck (16 seeds), and 1.66 ps without its cross-coupled pair (12 seeds).

The loops sensed duty without a resistor divider. A divider to vdd/2 matched to 0.5 mV would need about 700 um2 of res_high_po per resistor at the kit's slope of 2.06 % um, so each loop compared a low-pass of ca with a low-pass of a later node of opposite polarity (c or out), a reference of vdd/2 that no resistor ratio sets. In attempts 2 and 3 the amplifier was a five-transistor stage with an nfet pair of 8/1 um and a pfet mirror of 2/2 um. From the kit's threshold slopes (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8 above the short bins) its offset is about 1.7 mV from the pair and 1.7 mV from the mirror referred through the ratio of their transconductances, about 2.4 mV in all. Referred to ga through the detector's gain of about 2.4 (ga swings 0.47 V at tt), that is about 1 mV, or 0.4 ps at the edge.

| Attempt | Version | What was seen |
|---|---|---|
| 1 | Amplifier output drives ga through the feedback resistor, no self-bias. Low-pass 75 kohm into the pair's gates, 200 fF on the amplifier's output | With the feedback resistor fed from a quiet node the ring ran at 762 to 767 MHz where the buffer of commit e4c627d gave 800 MHz, so the input loads the ring more. The loop rang with a period of about 40 ns. With 800 fF it was stable but not settled after 100 ns, and a 50 fF and 66 kohm path from ca restored the ring's speed (805 MHz) |
| 2 | Self-bias kept. Each side's amplifier integrates on 128 fF and sets the gate of a long nfet (0.42/10 um) that sinks current from ga against a fixed pfet source. Cross-coupled pair kept | Once settled, 2.1 ps of edge spread (12 seeds), worse than the 1.86 ps of the buffer of commit e4c627d. With mismatch in one group at a time: input inverters 1.16 ps, cross-coupled pair 1.06 ps, trim loop 0.57 ps, passives 0.35 ps, drivers 0.29 ps |
| 3 | As 2 without the cross-coupled pair. Then the trim devices behind 200 kohm, so that their capacitance stays off ga, and a 60 kohm zero in series with the integrating capacitor | Without the pair, 1.30 ps of edge spread (12 seeds; input inverters 0.82 ps, passives 0.41 ps, drivers 0.42 ps, trim loop 0.34 ps). Directly on ga the trim devices made the ring 1.6 % slower, and behind 200 kohm 0.2 %. On the ring deck (mismatch off) the spacing error was 20.2 ps at 12 to 23 ns and 3.5, 1.55 and 0.42 ps at 42, 52 and 62 ns, because the ring's start steps the mean of every ring node by up to 0.5 V and the integrator winds up while the self-bias recovers. That run took 44.1 s of CPU for 80 ns, where the buffer of commit e4c627d took 16.8 s for 60 ns on the same deck. The single-buffer deck's operating point failed (ga at 219 V) for some of these versions and seeds |

The loop removes an offset of the input inverter's trip point, but not the change of its delay that the same threshold offset causes. Only the part of a delay error that differs between the rising and falling edges shows in the duty cycle, so half of it stays. In attempt 3 with the loop settled, the input inverter's nfet alone still gave 0.83 ps and its pfet 0.56 ps. The trip-point model of the design review (4.4 mV of trip spread, half cancelled by the self-bias) leaves this delay term out, so the loop gives much less than the step from 2.2 ps to 0.4 ps a spacing that the review expected.

Attempt 3 needed about 60 ns to settle after the ring's start and about 1.8 times the CPU a nanosecond of the buffer of commit e4c627d, so the phases bench would have needed its measuring window near 70 ns, about 40 s a sample by estimate against its 30 s target. On the single-buffer deck it cut the edge spread by about a fifth against the buffer without the pair (1.30 against 1.66 ps). That deck understates what the pair costs in the phases bench (1.86 against 1.66 ps there, against 9.62 and 6.12 ps worst at tt in the bench), so what the loop would give in the row is not known. The loop is not built. The buffer averages its two sides through the join instead, which needs no settling beyond the self-bias and no extra CPU.

## Earlier runs

These runs were made with the cross-coupled pair, and they record how the bench reached its present form.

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

