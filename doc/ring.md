# Ring oscillator and V-to-I converter

The oscillator is a ring of four differential cells with one crossed pair, so its eight nodes step by 45 degrees and node k is the complement of node k + 4. Each cell has an NMOS input pair over an NMOS tail, and PMOS loads made of a diode beside a cross-coupled pair. The tails mirror an NFET master at `itail`, four to one, and the V-to-I converter sources the master's current. The frequency is tuned by that current, and a 5-bit switched-capacitor bank on every node sets the band.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| ring | vdd, vss | supply | 1.8 V supply and ground |
| ring | itail | input | master current, sourced by the converter |
| ring | band0 to band4 | input | band word, CMOS levels, band4 the most significant bit |
| ring | p0 to p7 | output | ring nodes, 45 degrees apart |
| v2i | vdd, vss | supply | 1.8 V supply and ground |
| v2i | vctrl | input | control voltage from the loop filter |
| v2i | ibias | input | 20 uA sunk by the bias block |
| v2i | hold | input | high shorts the gate filter's resistor |
| v2i | en | input | low turns the tail current off |
| v2i | itail | output | master current for the ring |

## Cells and tail master

| Device | Size | Note |
|---|---|---|
| input pair | nfet_01v8_lvt, 16 um, L = 0.15 um | |
| tail | 160 um, L = 1 um | |
| diode load | pfet_01v8_lvt, 32 um, L = 0.35 um | the lvt device's minimum L |
| cross-coupled load | pfet_01v8_lvt, 24 um, L = 0.35 um | three quarters of the diode |
| master | 40 um, L = 1 um | gate at `itail`, a quarter of a tail |
| master cascode | 2 um, L = 0.15 um | gate at vdd, drain at `itail` |

The swing of a cell is the source-gate voltage of its diode load at the whole tail current, because the cross-coupled device on the low side is off. With standard pfet loads that voltage reached about 1.1 V at ss, 1.71 V and -40 C, and the pair's gate-source voltage on top of it left the tails in triode there. The low-threshold loads and pair give the tails back about 0.25 V, so the tail node stays above 0.27 V over the control window at that point and above 0.39 V at vmid (the bench's tail_node figures). The wider loads keep the overdrive small, so the swing grows less with the tail current and the top bands still tune at ss and -40 C.

Each tail's drain (the cell's tail node) moves over a cycle, so a diode-connected master at about 0.9 V would not copy the tails' operating point. The master's drain is instead held near the tail-node level by the cascode, whose gate sits at vdd, and the tails and master share L = 1 um. The tails now stay saturated, so the master is an exact quarter of a tail, and the bench's tail ratio is 3.97 to 4.08 at vmid at the five points.

## Band bank

Every node carries MIM units of 2.8 um square (17.4 fF at tt) in groups of 1, 2, 4, 8 and 16, each group switched to ground by its own narrow NFET (0.55 um a unit, which keeps the on-state time constant of the smaller units). The unit sets the bank ratio, band 31 over band 0 at vmid, which is 3.0 to 4.4 over the five points. The ring inverts the band bits, so a set bit opens its switches and removes its units. Band 31 has every unit removed and runs fastest.

## Floorplan and wire loads

The ring is placed as a folded square, so that every hop between cells has the same length and the crossed pair needs no long return:

```
  buffers 1, 5 | banks p1, p5 | cell 1 ---> cell 2 | banks p2, p6 | buffers 2, 6
                                  ^            |
                                  |            v
  buffers 0, 4 | banks p0, p4 | cell 0 <--- cell 3 | banks p3, p7 | buffers 3, 7
                                     (crossed)
```

Cell k drives nodes k and k + 4, and buffers k and k + 4 take exactly those two nodes, so each node's bank and both of its buffer inputs sit beside the cell that drives it. Each bank is a 4 by 8 array of unit sites at a 3.65 um pitch (31 units and one dummy), about 15 by 29 um. The route of every node is the same:

| Segment | Length |
|---|---|
| drains of the driving cell and the cross-coupled gate in it | 20 um |
| hop to the input pair of the next cell | 35 um |
| feed to the bank and strap over its units | 50 um |
| on to the coupling capacitors of the two phase buffers | 50 um |
| total, 0.3 um met2 | 155 um |

The capacitance per um comes from the PDK's technology LEF (`libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`), as area capacitance times width plus two edges:

| Layer, 0.3 um wide | Area (fF/um2) | Edge (fF/um) | Line (fF/um) |
|---|---|---|---|
| met1 | 0.0258 | 0.0406 | 0.089 |
| met2 | 0.0169 | 0.0378 | 0.081 |
| met3 | 0.0124 | 0.0410 | 0.086 |

Each ring node therefore carries 12.6 fF of wire. The tail nodes, the master's gate line, the band lines and the bank plates get their own lengths, written beside each load in `blocks/ring.spice`.

These estimates leave out what extraction adds beyond them: coupling between neighbouring lines (which the complementary nodes double), via and contact capacitance, and the exact diffusion areas. The ring is sized so that band 31 at vmid keeps at least 15 % over the 812.5 MHz that the band search needs at ss_hot, that is at least 956 MHz with the floorplan loads (812.5 / 0.85). Once the ring is drawn, the analog configuration's row `ring_top_band` holds the extracted ring to 812.5 MHz.

## Ring reference and converter

A cell's delay goes as its node capacitance times its swing over its tail current. The fixed part of the tail current therefore comes from a reference that follows the swing: the bias block holds the source-gate voltage of a replica of the diode load (pfet_01v8_lvt, 1.2 um, L = 0.35 um, at about half the loads' current density) across a res_high_po resistor (about 29 kOhm), and sinks that voltage over the resistor, about 25 uA at tt, from the converter. A current of this kind makes the delay go as R times C, with the load's threshold and mobility cancelled. A small amplifier (an lvt pfet degenerated by 20 kOhm into an nfet mirror) holds the replica's drain current equal to the resistor's, with 0.8 pF of MIM on the replica's drain as the loop's dominant pole, and a start-up branch like the beta multiplier's kicks it out of the zero-current state. The beta multiplier stays for the pump and adds 5 uA to the converter's bias. Its current rises with temperature, so it offsets part of the resistor's positive temperature coefficient (0.05 %/K) and of the frequency's fall from -40 to 125 C.

| Point | R of the reference against tt | Band 16 at vmid |
|---|---|---|
| tt | 1.00 | 563.0 MHz |
| ss_hot | 1.21 | 445.0 MHz |
| ff_cold | 0.84 | 743.1 MHz |
| ss, -40 C | 1.10 | 442.7 MHz |
| ff, 125 C | 0.91 | 689.2 MHz |

The resistor column is the kit's sheet resistance at the corner times its temperature coefficient. Band 16 spreads by 1.68 times, against a bank ratio of 3.63 at tt over 1.65 (2.2). With the beta multiplier's bias it spread by 4.56 times (204.8 MHz at ss and -40 C to 934.2 MHz at ff and 125 C, study deck `benches/studies/ring_quick.sp` at commit e4c627d, schematic). What is left is mostly the resistor together with the MIM capacitors, which move the same way at every corner (1.44 times for R and about 1.26 for the MIM between ss_hot and ff_cold).

The converter's gate filter, the fixed mirror of 10.5 to one and the hold bypass are unchanged. The tuned part comes from an lvt nfet (3 um, L = 1 um) over 6.0 kOhm of res_high_po with vctrl on its gate, mirrored five to one by lvt pfets. A copy of that input device and resistor with vmid on its gate sits in the bias block, and its current, scaled by 5 over 10.5, is taken off the converter's bias. At vctrl = vmid the tuned current and the copy cancel, so the tail current there is the reference's alone and does not follow the nfet threshold. The standard nfet did not conduct at vmid at ss and -40 C, and the low threshold keeps the converter on down to about 0.6 V there. The resistor was cut from 45 kOhm to 6.0 kOhm because the top bands at ss and -40 C tuned over only 1.04 of their steps with 14.9 kOhm (see the note on the top bands' tuning at ss and -40 C).

The tuned mirror stays at L = 0.5 um, against the 1 um of the other mirrors. Its gate lies in the loop's path, and an AC run of the first converter into the ring's master at tt put the pole of the tuned path at 18.2 MHz at vmid and 7.9 MHz at vctrl = 0.70 V with L = 1 um, against 44.5 and 25.4 MHz with L = 0.5 um. The model bench reads the present converter's pole at 65.6 MHz at tt (`ring_pole_mhz`). Its mismatch only scales the converter's gain, which the loop absorbs.

## Ring bench

`benches/ring.sp` loads the ring with the eight phase buffers and their spine loads, feeds it from the converter and the bias block, and drives the band word, the enables and hold through logic buffers. That set-up is `benches/ring_setup.spice`, which the phases bench includes too, with the spine model from `benches/spine.spice`. Hold is high, so the converter's gate filter is shorted and the fixed current settles in nanoseconds.

The bench sweeps vctrl = 1.30 V, vmid (0.47 vdd) and 0.40 V, and at each of them the bands from 31 down to 0 in a running transient that is paused to change the band. The converter's mirror takes tens of nanoseconds to follow a step of vctrl, so every vctrl point starts from its own operating point, with a differential kick of about 1 fC on p0 and p4. A band's window runs until two successive periods, half a period apart, agree within 0.03 %, and the band's frequency is its last period. The first two half periods after a band change are never measured, because the first holds the change and the second still moves by up to 0.5 %. Every window is therefore sized from the ring's own period. After each test the transient runs on to 0.6 of a period after the last crossing, just past the next one, so the next band changes about a tenth of a period after a crossing of p0 - p4. The sweep starts with a look at band 31 and 1.30 V in 20 ps steps, whose period sets the first step.

A transient's time step is the period of its first band over 40, which keeps the step error (about 4.6 (step / period)^2 %) under 0.29 %. Below 0 C the phase buffers' nfets fail Newton on long steps across their edges (see the note on Newton failures at ff_cold), and those edges stay fast in the slow bands. There the step is the period over 100, but at least a floor of 20 ps or the look's period over 40, whichever is longer (20 ps at ff_cold and 31 ps at ss_hot moved to -40 C). When the bands have slowed by 1.5 times and the step can grow by 1.3 times, the running transient is written out and the next band starts a new one. That is not done in the last eight bands, because a new transient's operating point and start of about ten periods cost more than the longer step saves there (see the note on the ring bench over its CPU target at ss and -40 C). The deck loosens abstol to 100 pA and vntol to 10 uV, which moved frequencies by under 0.01 % and saved a quarter of the CPU at ff_cold.

Each transient goes to `ring_POINT_BAND.dat` (point 0 at 0.40 V, 1 at vmid, 2 at 1.30 V, BAND the first band in it) with p0, p4, the ring's supply current, cell 0's tail node and the master's drain current. For every band and point the log holds one line such as `ring window: band 31 point 2 file ring_2_31.dat from 9.02E-09 to 1.00E-08`. `slarix-ring` (built by `make build` into `build/model/`) reads those lines and files and prints the figures. It takes each frequency from the crossings of p0 - p4 in both directions inside the window, which must be an odd number of at least three, and it fails when a window is missing or doubled, a file is missing or garbled, or a window holds no whole period. The deck gives `save` again before every transient, because the master's current was otherwise written as one value (see the note on the ring bench writing the master's current as one value). It prints its own CPU time, user and system, through `benches/cpu_seconds.sh`.

After the sweep the deck picks the preset band by the search's rule and finds its vctrl at 800 MHz on the same parabola as the tool, logs both (for example `ring preset: band 26 vctrl 0.892215`), and then runs that band for its supply pushing and its temperature reach. Each of these runs is a new transient from its own operating point with the kick, and its window follows the sweep's settling rule, so it is sized from the ring's own period. The runs go to `ring_extra_N.dat` with p0 and p4, and their windows are named by `ring supply window:` and `ring temperature window:` lines in the log.

Two runs at the preset vctrl give the supply pushing Kvdd, one at the run's supply and one with every supply of the set-up 50 mV higher (vsup, vring, vconv and vbuf, with the band word, the enables and hold at the same level). From Kvdd the tool gives the amplitude of a sinusoidal ripple at the reference rate (50 MHz) on the supply that alone makes a -30 dBc reference spur. In narrow-band FM each sideband is beta / 2 with beta = Kvdd A / 50 MHz, so A = 2 x 10^(-30/20) x 50 MHz / Kvdd.

The temperature reach is how far the temperature can move after calibration while the preset band still holds 800 MHz inside vctrl = 0.40 to 1.30 V. The deck moves the temperature between analyses with `option temp` and runs the band at 1.30 V and 0.40 V a quarter, half and all of the way from the run's temperature to each end of -40 to 125 C that is not its own. A hot run therefore goes toward -40 C, a cold run toward 125 C, and a run at 27 C both ways. At the first point where 800 MHz lies outside the band's two ends, the deck interpolates each end's margin to 800 MHz linearly from the last point that holds it and runs a point at the nearer crossing. It does that up to three times in all, each time between the two points that then bracket the crossing, and halves the margins of a bracket end that has been kept twice in a row (the Illinois rule of regula falsi). It ends the direction after the third such point, or when the next one would lie within 1 K of a bracket end. The tool starts from the sweep's own figures of the band at the run's temperature, finds the first point in order of distance where either margin changes sign, and interpolates that end's margin linearly from the point before it. The reach is therefore found whether the band speeds up or slows down as it warms. The extra points are needed because the drift can bend strongly: at ff_cold band 17 at 0.40 V ran at 719.6, 713.8, 727.0 and 844.3 MHz at -40, 1.25, 42.5 and 125 C (schematic, `signoff sim` at ff_cold at commit cbadb9e, before the extra points were added). A band that holds 800 MHz at every point gives the whole distance, which is 165 K from an end of the range and 67 K (cooling) or 98 K (warming) from 27 C.

The temperature points take the step that the sweep's transient used for the band at that end, so that the step error (up to 0.29 %) moves every point by about the same amount. Below 0 C the step is cut by the sweep's cold rule, which a hot run's points there need as well. Each point also logs the master's threshold from its operating point. The threshold of an nfet falls as it warms, and the tool gives no reach where it does not, because the models would then have stayed at the run's temperature. In a plain ngspice run of the schematic at tt (the set-up of commit e4c627d), the operating point after `option temp = -40` gave the same master threshold (0.64704 V), master current and supply currents to ten digits as a deck started at -40 C.

The tool uses these runs only where its own pick from the waveforms gives the same band and a vctrl within 2 mV of the deck's. Otherwise, and where the preset band does not reach 800 MHz, it prints none of kvdd_mhz_per_v, ripple_30dbc_mv and the reach figures, and it says why in a line of its output, as it does for preset_vctrl_v. A run that does not settle leaves out its own figures in the same way. None of these figures gates a row yet.

| Figure | Meaning |
|---|---|
| f_low_mhz, f_high_mhz | lowest and highest frequency any band reaches in the window |
| gap_mhz | widest part of 500 to 800 MHz that no band reaches |
| tuning_steps | least tuning range of any band, in steps to its upper neighbour at vmid (band 31 to band 30) |
| tuning_least_band | the band with that least range |
| reach_above_steps, reach_below_steps | least reach of any band above and below its vmid frequency, in steps to the neighbour on that side |
| band0_vmid_mhz, band31_vmid_mhz | the end bands at vmid |
| preset_band | band that the search leaves for 800 MHz: the highest whose count at vmid, floor(64 f / 800 MHz), is not above 64 |
| preset_vctrl_v, kvco_mhz_per_v | vctrl at which that band reaches 800 MHz, and its gain there, from a parabola through its three points |
| tail_ratio_vmid, tail_ratio_1v30 | one cell's tail current (ring supply current over four) against the master's, band 31, over the window's period |
| tail_node_vmid_v, tail_node_1v30_v | cell 0's tail node, averaged over the window's period, band 31 |
| master_current_vmid_ua, master_current_1v30_ua | the master's drain current |
| kvdd_mhz_per_v | supply pushing of the preset band at preset_vctrl_v, from the run's supply and every supply 50 mV above it |
| ripple_30dbc_mv | amplitude of a 50 MHz sinusoidal ripple on the supply that alone makes a -30 dBc reference spur, 2 x 10^(-1.5) x 50 MHz / abs(Kvdd) |
| reach_cooling_k, reach_warming_k | kelvin of cooling toward -40 C and of warming toward 125 C over which the preset band still holds 800 MHz inside vctrl = 0.40 to 1.30 V. A run at -40 C prints no reach_cooling_k and a run at 125 C no reach_warming_k |
| cpu_sweep_s, cpu_supply_s | CPU seconds when the sweep has ended and when the two supply runs have ended |
| cpu_s | user and system CPU seconds of the whole ngspice run |

You run it through sign-off with `signoff sim signoff/slarix.toml ring`, which runs the three corners and the two extremes, ss_hot moved to -40 C and ff_cold moved to 125 C. One extreme alone is `signoff sim signoff/slarix.toml ring --corner ss_hot --at temp=-40`. Note that `--corner tt` alone also runs tt moved to -40 C and to 125 C, because the rows at the extremes take the corner that is named. The rows range_low, range_high, range_gaps and band_tuning of the specification, their copies at the extremes, and the project's rows ring_band0_vmid and ring_band31_vmid are taken from it.

## Results

These figures come from the schematic with the floorplan wire loads (no layout exists yet), from `signoff sim signoff/slarix.toml ring` at commit e40f6cc on 2026-12-21, one run at a time with `--samples 0` and the corner's own temperature named by `--at` (for example `--corner tt --at temp=27`), on a machine that other work shared. The first three columns are the CI corners and the last two the ring's extremes, ss_hot moved to -40 C and ff_cold moved to 125 C.

| Figure | tt | ss_hot | ff_cold | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| f_low_mhz (at most 500) | 251.9 | 222.2 | 416.7 | 97.9 | 509.4, unmet |
| f_high_mhz (at least 800) | 1247.6 | 1133.4 | 1632.2 | 779.3, unmet | 1913.7 |
| gap_mhz (0) | 0 | 0 | 0 | 20.7, unmet | 9.4, unmet |
| tuning_steps (at least 2.5), band | 5.16, 30 | 4.22, 25 | 4.71, 15 | 4.59, 30 | 5.34, 30 |
| reach_above_steps (at least 1.2) | 3.37 | 3.06 | 2.86 | 3.70 | 2.82 |
| reach_below_steps (at least 0.7) | 1.89 | 1.23 | 1.93 | 0.99 | 2.59 |
| band0_vmid_mhz (at most 492) | 284.5 | 242.6 | 457.2 | 110.4 | 583.4, unmet |
| band31_vmid_mhz (at least 812.5) | 1039.5 | 961.4 | 1358.6 | 579.0, unmet | 1702.8 |
| preset_band | 26 | 28 | 17 | 31, slow | 12 |
| preset_vctrl_v | 0.892 | 0.741 | 0.946 | none | 0.860 |
| kvco_mhz_per_v, three-point fit | 272 | 186 | 216 | none | 248 |
| tail_ratio_vmid, tail_ratio_1v30 | 4.007, 3.852 | 3.988, 3.981 | 4.036, 3.967 | 3.858, 3.620 | 4.107, 4.092 |
| tail_node_vmid_v, tail_node_1v30_v | 0.406, 0.319 | 0.359, 0.244 | 0.445, 0.389 | 0.316, 0.228 | 0.481, 0.378 |
| master_current_vmid_ua, master_current_1v30_ua | 258.7, 403.7 | 259.2, 386.4 | 276.7, 442.2 | 170.2, 311.2 | 398.0, 537.2 |
| cpu_s (target 300) | 242.1 | 207.9 | 215.2 | 257.7 | 186.0 |

The ring is not yet designed for its extremes, so the rows there stay unmet until its re-design: at ss and -40 C band 31 at vmid is 579.0 MHz against 812.5 MHz, and at ff and 125 C band 0 at vmid is 583.4 MHz against 492 MHz. At ss and -40 C no band reaches 800 MHz, so the search would end at band 31 counting slow, and the bench prints no preset_vctrl_v or kvco_mhz_per_v there and says why.

Against runs of the previous deck (commit 830c3e5, the deck of the CI run of commit 955bcef) made in the same session at the same corners, the figures moved as below. Every band moved by at most 0.18 %, inside the step error of 0.29 %. The moves follow the changed steps. At the warm corners the slow bands now run more steps a period, because no transient starts in the last eight bands, and below 0 C the fast bands run at the longer floor and the slow ones at a hundredth of their period. tuning_steps and the reach figures move more than the bands, because they divide by the step between neighbouring bands at vmid. At ss_hot band 28 at vmid moved from 812.51 to 812.41 MHz, across the 812.5 MHz boundary of a count of 64, so the preset band there is 28 where the previous deck gave 27, with its own vctrl and gain. The master's current and the tail ratios moved by up to 2.2 %, because the previous deck wrote the master's current as one value (see the note on the ring bench writing the master's current as one value).

| Figure, previous and new | tt | ss_hot | ff_cold | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| f_low_mhz | 251.4, 251.9 | 222.2, 222.2 | 416.6, 416.7 | 97.8, 97.9 | 508.8, 509.4 |
| f_high_mhz | 1246.7, 1247.6 | 1132.8, 1133.4 | 1632.2, 1632.2 | 779.3, 779.3 | 1913.6, 1913.7 |
| gap_mhz | 0, 0 | 0, 0 | 0, 0 | 20.7, 20.7 | 8.8, 9.4 |
| tuning_steps | 5.12, 5.16 | 4.22, 4.22 | 4.72, 4.71 | 4.55, 4.59 | 5.34, 5.34 |
| band0_vmid_mhz | 284.6, 284.5 | 242.5, 242.6 | 457.3, 457.2 | 110.3, 110.4 | 582.7, 583.4 |
| band31_vmid_mhz | 1039.5, 1039.5 | 961.4, 961.4 | 1358.6, 1358.6 | 579.6, 579.0 | 1702.8, 1702.8 |
| preset_band | 26, 26 | 27, 28 | 17, 17 | 31, 31 | 12, 12 |
| largest move of a band | +0.18 % (band 0, 0.40 V) | +0.07 % (band 30, 0.40 V) | -0.15 % (band 22, 0.40 V) | -0.10 % (band 31, vmid) | +0.13 % (band 0, vmid) |
| cpu_s | 344.2, 242.1 | 346.6, 207.9 | 384.8, 215.2 | 620.5, 257.7 | 225.1, 186.0 |

The CPU times above come from runs on a machine that other work shared, and they move with its load: the previous deck took 384.8 s at ff_cold through `signoff sim` and 246.5 s in a plain ngspice run later in the same session. Counted in Newton iterations, in plain ngspice runs of both decks side by side, the deck does 38 % less work than the previous one at ss and -40 C, 8 % less at ff_cold, 5 % less at tt, 6 % less at ss_hot and 8 % less at ff and 125 C (see the note on the ring bench over its CPU target at ss and -40 C). At the rate of the CI run of commit 955bcef, about 3.1 ms an iteration, the runs at ss and -40 C, at ff_cold, at tt, at ss_hot and at ff and 125 C would take about 500, 440, 310, 290 and 250 s, so the 300 s target of the architecture's Corners and CI table is not sure to be met in CI at the first three.

Band 31 at vmid at ss_hot is 961.4 MHz, 18.3 % above 812.5 MHz, so extraction can slow the top band by that much beyond the floorplan loads before the band search loses its margin.

The gain from the three-point fit is low by 9 to 26 % near the lock point, because the tuning curve bends near 0.6 V where the converter's tuned part starts. For the loop, use the local gain at the preset band. Two transients 0.05 V either side of the lock point, with the same ring, converter, bias and spine-loaded buffers in plain ngspice outside sign-off (schematic), gave:

| Corner | Preset band | vctrl at 800 MHz | Kvco |
|---|---|---|---|
| tt | 26 | 0.88 V | 374 MHz/V |
| ss_hot | 27 | 0.91 V | 264 MHz/V |
| ff_cold | 17 | 0.93 V | 253 MHz/V |

These local gains were run at the preset bands of commit cb73b33. At ss_hot the bench now gives band 28, at which no local gain has been run.

The ring's supply current at vmid is four times the tail, about 4.15 mA at tt (7.5 mW), from tail_ratio_vmid and master_current_vmid_ua.

The tails carry 3.85 to 4.04 times the master over the control window at the three corners. The lowest ratio is at tt and 1.30 V, where the tail node averages 0.32 V and the tails spend the largest part of each cycle below saturation.

The supply pushing and the temperature reach of the preset band come from `signoff sim signoff/slarix.toml ring` at commit 493d30e on 2026-12-21, one run at a time with `--samples 0` and the temperature named by `--at`, on the schematic with the floorplan wire loads. They show the bench at work on the present ring, and the ring's re-design will change them. The CPU times are user and system seconds of each ngspice run, on a machine that other work shared.

| Figure | tt | ss_hot | ff_cold | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| preset_band, preset_vctrl_v | 26, 0.892 | 28, 0.741 | 17, 0.946 | 31, none | 12, 0.860 |
| kvdd_mhz_per_v | 769.9 | 722.2 | 525.0 | none | 204.4 |
| kvco_mhz_per_v, three-point fit | 271.7 | 186.0 | 215.9 | none | 247.8 |
| ripple_30dbc_mv | 4.11 | 4.38 | 6.02 | none | 15.47 |
| reach_cooling_k | 67 (the whole way) | 67.77 | none, run at -40 C | none | 130.86 |
| reach_warming_k | 44.64 | none, run at 125 C | 136.81 | none | none, run at 125 C |
| temperature points (C), in the order run | 10.25, -6.5, -40 and 51.5, 76, 71.67 | 83.75, 42.5, 56.71 | 1.25, 42.5, 125, 93.87, 96.75 | none | 83.75, 42.5, -40, 11.24, 1.98, -7.23 |
| supply and temperature runs | 14 | 8 | 12 | 0 | 14 |
| cpu_sweep_s | 100.3 | 98.1 | 171.0 | 158.0 | 93.5 |
| CPU of the supply runs (s) | 4.6 | 5.6 | 5.4 | 0 | 4.8 |
| CPU of the temperature runs (s) | 36.1 | 24.2 | 31.2 | 0 | 36.9 |
| cpu_s (target 300) | 141.0 | 127.9 | 207.6 | 158.0 | 135.2 |

The supply and temperature runs added 30 to 42 s of CPU a run, and every run stayed within the 300 s target of the architecture's Corners and CI table. At ss and -40 C no band reaches 800 MHz, so the deck makes no supply or temperature run there and the tool prints why. At the three corners Kvdd is 2.4 to 3.9 times the three-point kvco_mhz_per_v of the same runs, and 4.1 to 6.0 mV of ripple at 50 MHz on the supply makes a -30 dBc spur by itself. At tt the preset band still holds 800 MHz at -40 C, but by only 0.6 MHz (800.64 MHz at 1.30 V).
