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
| input pair | 16 um, L = 0.15 um | |
| tail | 128 um, L = 1 um | |
| diode load | 28 um, L = 0.15 um | |
| cross-coupled load | 21 um, L = 0.15 um | three quarters of the diode |
| master | 31 um, L = 1 um | gate at `itail` |
| master cascode | 2 um, L = 0.15 um | gate at vdd, drain at `itail` |

Each tail's drain (the cell's tail node) moves between about 0.15 and 0.55 V over a cycle, so a diode-connected master at about 0.9 V would not copy the tails' operating point. The master's drain is instead held near the tail-node level by the cascode, whose gate sits at vdd, and the tails and master share L = 1 um. Because the tails still dip below saturation at the bottom of each swing, the master is 31 um rather than an exact quarter of 128 um, which brings the average ratio back to about four. The bench prints the ratio and the average tail node at vmid and at 1.30 V.

## Band bank

Every node carries MIM units of 2.45 um square (13.5 fF at tt) in groups of 1, 2, 4, 8 and 16, each group switched to ground by its own minimum-width NFET (0.42 um a unit). The ring inverts the band bits, so a set bit opens its switches and removes its units. Band 31 has every unit removed and runs fastest.

## Floorplan and wire loads

The ring is placed as a folded square, so that every hop between cells has the same length and the crossed pair needs no long return:

```
  buffers 1, 5 | banks p1, p5 | cell 1 ---> cell 2 | banks p2, p6 | buffers 2, 6
                                  ^            |
                                  |            v
  buffers 0, 4 | banks p0, p4 | cell 0 <--- cell 3 | banks p3, p7 | buffers 3, 7
                                     (crossed)
```

Cell k drives nodes k and k + 4, and buffers k and k + 4 take exactly those two nodes, so each node's bank and both of its buffer inputs sit beside the cell that drives it. Each bank is a 4 by 8 array of unit sites at a 3.3 um pitch (31 units and one dummy), about 13 by 26 um. The route of every node is the same:

| Segment | Length |
|---|---|
| drains of the driving cell and the cross-coupled gate in it | 20 um |
| hop to the input pair of the next cell | 35 um |
| feed to the bank and strap over its units | 45 um |
| on to the coupling capacitors of the two phase buffers | 50 um |
| total, 0.3 um met2 | 150 um |

The capacitance per um comes from the PDK's technology LEF (`libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`), as area capacitance times width plus two edges:

| Layer, 0.3 um wide | Area (fF/um2) | Edge (fF/um) | Line (fF/um) |
|---|---|---|---|
| met1 | 0.0258 | 0.0406 | 0.089 |
| met2 | 0.0169 | 0.0378 | 0.081 |
| met3 | 0.0124 | 0.0410 | 0.086 |

Each ring node therefore carries 12.2 fF of wire. The tail nodes, the master's gate line, the band lines and the bank plates get their own lengths, written beside each load in `blocks/ring.spice`.

These estimates leave out what extraction adds beyond them: coupling between neighbouring lines (which the complementary nodes double), via and contact capacitance, and the exact diffusion areas. The ring is sized so that band 31 at vmid keeps at least 15 % over the 812.5 MHz that the band search needs at ss_hot, that is at least 956 MHz with the floorplan loads (812.5 / 0.85). Once the ring is drawn, the analog configuration's row `ring_top_band` holds the extracted ring to 812.5 MHz.

## Converter

The tail current has two parts. A fixed minimum mirrors the bias's 20 uA 10.5 to one (21 to 2 units at L = 1 um) through an RC-filtered gate (about 225 kohm of res_high_po and 9 pF of PMOS gate), so bias noise reaches the tails only below the filter's pole. While `hold` is high, a switch shorts the filter's resistor so that the gate can settle before the band search. The tuned part comes from an NMOS over a res_high_po degeneration resistor with vctrl on its gate, mirrored five to one. It starts near vctrl = 0.6 V and grows almost linearly up to 1.3 V, so the oscillator gain rises across the control window.

The tuned mirror stays at L = 0.5 um, against the 1 um of the other mirrors. Its gate lies in the loop's path, and an AC run of the converter into the ring's master at tt put the pole of the tuned path at 18.2 MHz at vmid and 7.9 MHz at vctrl = 0.70 V with L = 1 um, against 44.5 and 25.4 MHz with L = 0.5 um. At the loop's 2.5 MHz crossover that is about 8 and 18 degrees of lag against 3 and 6. Its mismatch only scales the converter's gain, which the loop absorbs.

## Ring bench

`benches/ring.sp` loads the ring with the eight phase buffers and their spine loads, feeds it from the converter and the bias block, and drives the band word, the enables and hold through logic buffers. That set-up is `benches/ring_setup.spice`, which the phases bench includes too, with the spine model from `benches/spine.spice`. Hold is high, so the converter's gate filter is shorted and the fixed current settles in nanoseconds.

The bench sweeps vctrl = 1.30 V, vmid (0.47 vdd) and 0.40 V, and at each of them the bands from 31 down to 0 in a running transient that is paused to change the band. The converter's mirror takes tens of nanoseconds to follow a step of vctrl, so every vctrl point starts from its own operating point, with a differential kick of about 1 fC on p0 and p4. A band's window runs until two successive periods, half a period apart, agree within 0.03 %, and the band's frequency is its last period. The first two half periods after a band change are never measured, because the first holds the change and the second still moves by up to 0.5 %. Every window is therefore sized from the ring's own period, and the next band changes just after a crossing of p0 - p4. The very first point starts with a look at band 31 in 5 ps steps that gives the period.

A transient's time step is the period of its first band over 40, which keeps the step error (about 4.6 (step / period)^2 %) under 0.29 %. When the bands have slowed by 1.5 times, the running transient is written out and the next band starts a new one with a longer step. Below 0 C the step is at most 20 ps, because the phase buffers' nfets fail Newton on longer steps across their slow edges at -40 C (see the note on Newton failures at ff_cold). The deck loosens abstol to 100 pA and vntol to 10 uV, which moved frequencies by under 0.01 % and saved a quarter of the CPU at ff_cold.

Each transient goes to `ring_POINT_BAND.dat` (point 0 at 0.40 V, 1 at vmid, 2 at 1.30 V, BAND the first band in it) with p0, p4, the ring's supply current, cell 0's tail node and the master's drain current. For every band and point the log holds one line such as `ring window: band 31 point 2 file ring_2_31.dat from 9.02E-09 to 1.00E-08`. `slarix-ring` (built by `make build` into `build/model/`) reads those lines and files and prints the figures. It takes each frequency from the crossings of p0 - p4 in both directions inside the window, which must be an odd number of at least three, and it fails when a window is missing or doubled, a file is missing or garbled, or a window holds no whole period. The deck prints its own CPU time, user and system, through `benches/cpu_seconds.sh`.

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
| cpu_s | user and system CPU seconds of the ngspice run |

You run it through sign-off with `signoff sim signoff/slarix.toml ring`, which runs the three corners and the two extremes, ss_hot moved to -40 C and ff_cold moved to 125 C. One extreme alone is `signoff sim signoff/slarix.toml ring --corner ss_hot --at temp=-40`. Note that `--corner tt` alone also runs tt moved to -40 C and to 125 C, because the rows at the extremes take the corner that is named. The rows range_low, range_high, range_gaps and band_tuning of the specification, their copies at the extremes, and the project's rows ring_band0_vmid and ring_band31_vmid are taken from it.

## Results

These figures come from the schematic with the floorplan wire loads (no layout exists yet), from `signoff sim signoff/slarix.toml ring` at commit cb73b33 on 2026-12-21, on a machine that other work shared. The first three columns are the CI corners and the last two the ring's extremes, ss_hot moved to -40 C and ff_cold moved to 125 C.

| Figure | tt | ss_hot | ff_cold | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| f_low_mhz (at most 500) | 251.4 | 222.2 | 416.6 | 97.8 | 508.8, unmet |
| f_high_mhz (at least 800) | 1246.7 | 1132.8 | 1632.2 | 779.3, unmet | 1913.6 |
| gap_mhz (0) | 0 | 0 | 0 | 20.7, unmet | 8.8, unmet |
| tuning_steps (at least 2.5), band | 5.12, 30 | 4.22, 25 | 4.72, 15 | 4.55, 30 | 5.34, 30 |
| reach_above_steps (at least 1.2) | 3.35 | 3.06 | 2.87 | 3.67 | 2.82 |
| reach_below_steps (at least 0.7) | 1.88 | 1.23 | 1.93 | 0.98 | 2.59 |
| band0_vmid_mhz (at most 492) | 284.6 | 242.5 | 457.3 | 110.3 | 582.7, unmet |
| band31_vmid_mhz (at least 812.5) | 1039.5 | 961.4 | 1358.6 | 579.6, unmet | 1702.8 |
| preset_band | 26 | 27 | 17 | 31, slow | 12 |
| preset_vctrl_v | 0.893 | 0.950 | 0.946 | none | 0.860 |
| kvco_mhz_per_v, three-point fit | 272 | 244 | 216 | none | 248 |
| tail_ratio_vmid, tail_ratio_1v30 | 4.020, 3.897 | 3.984, 3.996 | 4.033, 4.006 | 3.776, 3.661 | 4.126, 4.092 |
| tail_node_vmid_v, tail_node_1v30_v | 0.406, 0.319 | 0.358, 0.244 | 0.445, 0.389 | 0.316, 0.229 | 0.481, 0.378 |
| master_current_vmid_ua, master_current_1v30_ua | 257.9, 399.1 | 259.5, 384.9 | 276.9, 437.9 | 173.8, 307.6 | 396.2, 537.2 |
| cpu_s (target 300) | 299.7 | 255.9 | 404.4 | 593.4 | 240.9 |

The ring is not yet designed for its extremes, so the rows there stay unmet until its re-design: at ss and -40 C band 31 at vmid is 579.6 MHz against 812.5 MHz, and at ff and 125 C band 0 at vmid is 582.7 MHz against 492 MHz. At ss and -40 C no band reaches 800 MHz, so the search would end at band 31 counting slow, and the bench prints no preset_vctrl_v or kvco_mhz_per_v there and says why.

Against the CI run of 2026-12-21 at commit d832943, which ran every point from its own operating point, the figures at the CI corners moved as below. The old sweep averaged each point over the ring's start, which read the top bands up to 0.85 % low (see the note on the ring bench reading the fast bands low), so the top bands moved most. Because the top band's step to band 30 grew, the least tuning at tt is now band 30 with 5.12 steps, where the old sweep gave band 28 with 5.26 steps. Plain ngspice runs outside sign-off (schematic) put the step from band 30 to band 31 at vmid at 58.2 MHz, with band 31 from its own operating point in 8 ps steps and band 30 in a running sweep in 4 ps steps. This bench reads 58.0 MHz there and the old sweep read 55.6 MHz.

| Figure | tt, old and new | ss_hot, old and new | ff_cold, old and new |
|---|---|---|---|
| f_low_mhz | 251.6, 251.4 | 222.2, 222.2 | 416.1, 416.6 |
| f_high_mhz | 1241.7, 1246.7 | 1122.0, 1132.8 | 1631.2, 1632.2 |
| tuning_steps | 5.26, 5.12 | 4.18, 4.22 | 4.81, 4.72 |
| band0_vmid_mhz | 284.6, 284.6 | 242.6, 242.5 | 457.1, 457.3 |
| band31_vmid_mhz | 1032.2, 1039.5 | 955.2, 961.4 | 1358.6, 1358.6 |
| cpu_s | 545, 299.7 | 521, 255.9 | 1280, 404.4 |

The old CPU times are ngspice's own count in the CI run, which counts elapsed time, and the new ones the user and system time of the run. On this machine the old sweep took 638 s at tt and 572 s at ss_hot by ngspice's own count, and the new one took 298.5, 273.3, 412.9, 615.0 and 244.6 s in an earlier run of the same deck, so a run's CPU time moves by up to about 7 % with the machine's load. At ss_hot band 28 now reads 812.51 MHz at vmid, which counts 65 and so fast by 0.01 MHz, so the preset band there is 27 where the old sweep gave 28.

The two cold runs stay over the 300 s target. At -40 C every step is at most 20 ps, and a band needs about 2.5 periods after its change (two half periods to settle and one whole period to measure), so the 96 points at ss and -40 C, whose periods add up to 462 ns, need about 58000 steps (see the note on the ring bench over its CPU target at ss and -40 C).

Band 31 at vmid at ss_hot is 961.4 MHz, 18.3 % above 812.5 MHz, so extraction can slow the top band by that much beyond the floorplan loads before the band search loses its margin.

The gain from the three-point fit is low by 9 to 26 % near the lock point, because the tuning curve bends near 0.6 V where the converter's tuned part starts. For the loop, use the local gain at the preset band. Two transients 0.05 V either side of the lock point, with the same ring, converter, bias and spine-loaded buffers in plain ngspice outside sign-off (schematic), gave:

| Corner | Preset band | vctrl at 800 MHz | Kvco |
|---|---|---|---|
| tt | 26 | 0.88 V | 374 MHz/V |
| ss_hot | 27 | 0.91 V | 264 MHz/V |
| ff_cold | 17 | 0.93 V | 253 MHz/V |

The ring's supply current at vmid is four times the tail, about 4.15 mA at tt (7.5 mW), from tail_ratio_vmid and master_current_vmid_ua.

The tails carry 3.90 to 4.03 times the master over the control window at the three corners. The lowest ratio is at tt and 1.30 V, where the tail node averages 0.32 V and the tails spend the largest part of each cycle below saturation.
