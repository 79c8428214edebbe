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

A cell's delay goes as its node capacitance times its swing over its tail current. The fixed part of the tail current therefore comes from a reference that follows the swing: the bias block holds the source-gate voltage of a replica of the diode load (pfet_01v8_lvt, 1.2 um, L = 0.35 um, at about half the loads' current density) across a res_high_po resistor (about 28 kOhm), and sinks that voltage over the resistor, about 26 uA at tt, from the converter. A current of this kind makes the delay go as R times C, with the load's threshold and mobility cancelled. A small amplifier (an lvt pfet degenerated by 20 kOhm into an nfet mirror) holds the replica's drain current equal to the resistor's, with 0.8 pF of MIM on the replica's drain as the loop's dominant pole, and a start-up branch like the beta multiplier's kicks it out of the zero-current state. Pulled 2 uA off its resistor node for 20 ns, the reference's output dipped by 2.5 to 2.9 uA, overshot by 0.01 to 0.19 uA on its return and was back within 0.01 uA 28 to 63 ns after the pulse at the five points, so its loop is well damped (study deck `benches/studies/bias_kick.sp` at commit f0d81d3, schematic). The beta multiplier stays for the pump and adds 5 uA to the converter's bias. Its current rises with temperature, so it offsets part of the resistor's positive temperature coefficient (0.05 %/K) and of the frequency's fall from -40 to 125 C.

| Point | R of the reference against tt | Band 16 at vmid |
|---|---|---|
| tt | 1.00 | 563.9 MHz |
| ss_hot | 1.21 | 445.0 MHz |
| ff_cold | 0.84 | 744.3 MHz |
| ss, -40 C | 1.10 | 443.8 MHz |
| ff, 125 C | 0.91 | 683.4 MHz |

The resistor column is the kit's sheet resistance at the corner times its temperature coefficient. Band 16 spreads by 1.68 times (ring bench at commit cc3a510, schematic), against a bank ratio of 3.63 at tt over 1.65 (2.2). With the beta multiplier's bias it spread by 4.56 times (204.8 MHz at ss and -40 C to 934.2 MHz at ff and 125 C, study deck `benches/studies/ring_quick.sp` at commit e4c627d, schematic). What is left is mostly the resistor together with the MIM capacitors, which move the same way at every corner (1.44 times for R and about 1.26 for the MIM between ss_hot and ff_cold).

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

These figures come from the schematic with the floorplan wire loads (no layout exists yet), from `signoff sim signoff/slarix.toml ring` at commit cc3a510 on 2026-12-21, one run at a time with `--samples 0` and the corner's own temperature named by `--at` (for example `--corner tt --at temp=27`), on a machine that other work shared. The first three columns are the CI corners and the last two the ring's extremes, ss_hot moved to -40 C and ff_cold moved to 125 C.

| Figure | tt | ss_hot | ff_cold | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| f_low_mhz (at most 500) | 256.9 | 201.4 | 329.4 | 222.0 | 277.0 |
| f_high_mhz (at least 800) | 1478.8 | 1174.8 | 1859.0 | 1236.5 | 1538.1 |
| gap_mhz (0) | 0 | 0 | 0 | 0 | 0 |
| tuning_steps (at least 2.5), band | 6.90, 30 | 6.90, 28 | 8.07, 30 | 3.12, 28 | 11.16, 30 |
| reach_above_steps, reach_below_steps | 3.76, 3.23 | 3.79, 3.14 | 4.17, 4.04 | 2.01, 1.17 | 4.94, 6.37 |
| band0_vmid_mhz (at most 492) | 336.7 | 255.5 | 462.6 | 248.0 | 438.5 |
| band31_vmid_mhz (at least 812.5) | 1221.3 | 979.5 | 1506.3 | 1084.3 | 1253.7 |
| band 16 at vmid | 563.9 | 445.0 | 744.3 | 443.8 | 683.4 |
| preset_band, preset_vctrl_v | 23, 0.900 | 27, 0.825 | 18, 0.884 | 26, 0.888 | 20, 0.914 |
| kvco_mhz_per_v, three-point fit | 432.4 | 348.8 | 503.2 | 191.6 | 524.5 |
| kvdd_mhz_per_v | -206.9 | -160.0 | -223.2 | 475.8 | -159.1 |
| ripple_30dbc_mv | 15.3 | 19.8 | 14.2 | 6.6 | 19.9 |
| reach_cooling_k | 67 (the whole way) | 165 (the whole way) | run at -40 C | run at -40 C | 165 (the whole way) |
| reach_warming_k | 98 (the whole way) | run at 125 C | 165 (the whole way) | 165 (the whole way) | run at 125 C |
| tail_ratio_vmid, tail_ratio_1v30 | 4.04, 4.08 | 4.07, 4.53 | 4.03, 4.05 | 3.96, 3.91 | 4.08, 4.15 |
| tail_node_vmid_v, tail_node_1v30_v | 0.539, 0.389 | 0.446, 0.230 | 0.663, 0.525 | 0.378, 0.266 | 0.761, 0.586 |
| master_current_vmid_ua, master_current_1v30_ua | 326.9, 510.9 | 279.8, 445.7 | 370.9, 578.5 | 320.4, 488.1 | 313.2, 494.4 |
| cpu_s (target 300) | 126.8 | 102.8 | 130.4 | 143.0 | 86.4 |

Every ring row of the specification is met at the five points. Band 31 at vmid at ss_hot, the slowest point for it, is 979.5 MHz, 20.6 % above 812.5 MHz and 2.5 % above the 956 MHz kept for extraction, and band 0 at vmid at ff_cold, the fastest point for it, is 462.6 MHz, 6 % below 492 MHz. Band 16 at vmid spreads by 1.68 times over the five points. The band that the search picks for 800 MHz keeps 800 MHz inside 0.40 to 1.30 V from the run's temperature to the other end of -40 to 125 C at every point, because its tuning spans three to eleven steps while the ring's frequency at a fixed current moves by about two steps over the 165 K.

The supply now slows the ring at four points (Kvdd of -159 to -223 MHz/V), because the tail current follows the load's source-gate voltage and not the supply, and 14 to 20 mV of 50 MHz ripple makes a -30 dBc spur by itself. At ss and -40 C the tails are closest to triode, and the supply speeds the ring (476 MHz/V, 6.6 mV). On the previous ring the same bench gave 525 to 770 MHz/V and 4.1 to 6.0 mV at the CI corners (commit 493d30e).

The ring draws four times the tail current plus the master's, about 5.4 mA at tt (9.8 mW) at vmid, above the 8 mW of the architecture's ring row. The loop bench's power row (at most 24 mW) holds the whole PLL.

The tails carry 3.91 to 4.15 times the master over the control window, except at ss_hot and 1.30 V, where the ratio is 4.53. The master's drain voltage there was not read.

With mismatch, the 16 samples of the phases bench left 800 MHz on bands 22 to 24 at tt, 26 to 28 at ss_hot and 15 to 20 at ff_cold (commit cc3a510). Taken with each sample's vctrl, the ring's frequency at a fixed band and vctrl spread by about 3.3, 2.6 and 5.1 % rms (commit 686964a). Every device of the replica reference and of the converter moves the whole set of bands together: the replica's threshold (an lvt pfet of 0.42 um2), the reference's mirrors, and at tt about a third of the tail current at vmid, which passes the converter's tuned mirror and is taken off again through its copy at vmid (the bias block's net 20.8 uA against its 31 uA, bias_hold bench at tt, commit cc3a510). The spread has not been split by device group. Three sigma of it is larger than the 6 % by which band 0 at vmid at ff_cold stays below 492 MHz (open item `ring_mismatch_spread`).

The supply and temperature runs of the bench on the previous ring, which proved the deck, took 30 to 42 s of CPU a run (commit 493d30e, see the ring bench section).
