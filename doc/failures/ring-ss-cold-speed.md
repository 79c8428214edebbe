# Ring too slow at the ss_cold crossing

`make crossings` left three ss_cold symptoms: the phases bench found no ring at band 16, the model bench's ring table held one edge in 13 ns at band 31, and the ring bench did not finish in 30 minutes. The open item read "cause not found".

## What it was not

Short decks answered this: the ring bench's circuit (bias, converter with hold high, ring, eight phase buffers with spines), one band, one control voltage, 12 to 50 ns, `set num_threads=1` on one core.

- The ring oscillates at every point tried at ss_cold, from band 0 at 0.40 V (98 MHz) to band 31 at 1.30 V (791 MHz). The ring bench itself, run alone on one core, oscillated at every point of its first 5 bands, at about 36 s a band.
- It does not latch. At the balanced operating point the cell's small-signal gain, gm of the pair over (gm of the diode + gds - gm of the cross-coupled load), is 3.9, above the 1.41 that four stages need. A start from p0 and p4 10 mV apart gave the first edge at 0.76 ns.
- It is not the cold Newton trouble of `loop-cold-newton.md`. Band 31 at vmid read 586.0 MHz with a 5 ps step cap, 585.7 MHz with 15 ps and 582.6 MHz with no cap.

Each bench symptom comes from a window that assumes the CI corners' speed:
- Phases: band 16 at vmid runs at 206 MHz. Its edges fall at 3.7, 8.6 and 13.4 ns, so the first decision window, 5 to 10 ns, holds one rising edge. The bench needs two, so it reported that the ring did not run.
- Model: the probe gives band 31 (5 + 4.3) periods of its 700 MHz guess, 13.3 ns. At 586 MHz with the first edge at 2 ns that holds about 7 edges, one after the 6 that the bench skips.
- Ring: the bench is slow at -40 C (15 ps step cap, and points at 100 to 200 MHz in the low bands). It was still running, on a shared machine, when the 30 minutes ran out.

## Cause

The ring is far too slow at ss_cold. Band 31 gave 536, 586 and 791 MHz at 0.40 V, vmid and 1.30 V, against 974 MHz at vmid at ss_hot on the same deck. 800 MHz is just out of the control window, and the band search cannot bracket it (band 31 at vmid must reach 812.5 MHz). Two effects multiply:

1. Less current. The master gets 170 uA at vmid against 258 uA at tt and ss_hot. The beta-multiplier bias gives 14.1 uA to the converter against 20.0 to 21.0 uA at the CI corners. Its current falls with cold (x0.82 from 27 C to -40 C at ss) and with high resistors (x0.84 from nominal to high at -40 C). The CI corners pair high resistors with 125 C and low resistors with -40 C, so the two effects cancel there, and only the crossing gets both. Process hardly matters: 13.6 uA at ff, -40 C, high resistors. The converter's tuned part at vmid is 26 uA against 41 to 69 uA at the CI corners, because its NFET threshold is high.
2. A slower ring at the same current. With 170 uA forced into the master, band 31 at vmid gives 586 MHz at ss_cold, 801 MHz at ss_hot and 1173 MHz at ff_cold. The standard pfet_01v8 at L = 0.15 um has a 0.92 V threshold at ss and -40 C (0.59 V at ss and 125 C). The diode load's drop is the swing, so the nodes swing 1.17 V against 0.92 V at ss_hot. Because of that swing the low level (0.49 V) leaves little headroom at 1.71 V. At the balanced point the tail node sits at 14 mV, with the tails in triode and 105 of 680 uA flowing. In oscillation it averages 0.31 V against 0.44 V at ss_hot. The same deck at 1.89 V gave 692 MHz.

More current alone cannot fix it. With the master forced, band 31 at vmid at ss_cold gave 686, 767, 821 and 875 MHz for 230, 290, 340 and 400 uA, so it needs about 335 uA, twice today's. At ff_cold, band 0 at vmid gave 461, 476 and 515 MHz for 276, 310 and 400 uA, so its 492 MHz limit allows only about 350 uA there, while today's converter gives ff_cold 1.6 times the current that it gives ss_cold. A flat bias (no temperature or resistor dependence) would still have left ss_cold near 235 uA and 690 MHz.

## Candidate fix, not yet in the ring

The fix found is to make the diode and cross-coupled loads sky130_fd_pr__pfet_01v8_lvt at its minimum L of 0.35 um, with the diode at 24 um and the cross-coupled pair at 18 um, still three quarters of the diode. It was tried on a copy of `blocks/ring.spice`, and `blocks/ring.spice` still has the standard loads, because the change moves every ring, phases, model and loop figure at the three CI corners and the loop gain must be set again from the new Kvco. It goes in with the ring's layout, which needs the ring sized first. With these loads the diode's gate-source voltage at the balanced point is 0.66 to 0.76 V over the four corners, where the old loads gave 0.77 to 0.94 V. The threshold is a smaller part of the drop, and at cold the lower overdrive from the higher mobility offsets the threshold's rise. The cell's gain at balance rose from 3.5 to 4.3 to between 5.1 and 5.6.

On the short deck (MHz; tuning is ln(f at 1.30 V / f at 0.40 V) in band steps at vmid, band 31 against 30 and band 0 against 1; tail ratio is ring supply current over four tails against the master, band 31 at 1.30 V):

| Corner | Loads | b0 0.40 V | b0 vmid | b0 1.30 V | b31 0.40 V | b31 vmid | b31 1.30 V | b31 tuning | b0 tuning | tail ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | old | 252.8 | 285.9 | 350.9 | 939.7 | 1051.3 | 1264.1 | 5.31 | 12.2 | 3.84 |
| tt | lvt | 295.5 | 339.6 | 423.6 | 1050.1 | 1166.6 | 1349.1 | 4.87 | 14.4 | 3.97 |
| ss_hot | old | 223.5 | 243.9 | 298.8 | 906.9 | 973.6 | 1144.3 | 4.27 | 10.3 | 3.97 |
| ss_hot | lvt | 254.4 | 275.3 | 317.6 | 929.6 | 975.7 | 1067.5 | 3.11 | 8.3 | 3.95 |
| ff_cold | old | 419.5 | 460.7 | 533.0 | 1252.3 | 1374.7 | 1650.6 | 8.24 | 9.1 | 3.95 |
| ff_cold | lvt | 373.1 | 448.6 | 601.2 | 1237.9 | 1431.4 | 1788.2 | 6.99 | 20.2 | 4.10 |
| ss_cold | old | 98.0 | 110.6 | 164.1 | 535.2 | 585.7 | 791.0 | 4.32 | 17.0 | 3.61 |
| ss_cold | lvt | 171.5 | 190.0 | 249.1 | 760.8 | 825.4 | 1027.5 | 4.94 | 13.1 | 3.87 |

At ss_cold band 31 reaches 825 MHz at vmid and 1028 MHz at 1.30 V. Band 0 at vmid stays below 492 MHz at every corner, and is lower than before at ff_cold. Band 31 at ss_hot holds 976 MHz at vmid, so the 15 % margin for extraction is kept.

The ring bench itself on the copy with the new loads (`signoff sim benches/crossings.toml ring --corner ss_cold --schematic`, 1284 s of ngspice time on a free core, measured with slarix-ring) met every row at ss_cold: f_low 171.5 MHz, f_high 1024.4 MHz, no gap, least tuning 4.72 steps (band 27), band 0 at vmid 190.1 MHz, band 31 at vmid 823.2 MHz, tail ratio 4.01 at vmid and 3.85 at 1.30 V, and no point without oscillation. At the ff_hot_low crossing, band 0 at vmid moved from 521.9 to 525.7 MHz on the short deck, so that crossing's separate failure is neither fixed nor made much worse.

Other widths, same L:

| Diode / cross | ss_cold b31 vmid | ss_hot b31 0.40 / vmid / 1.30 V | ss_hot b31 tuning | ff_cold b0 vmid |
|---|---|---|---|---|
| 20 / 15 um | 836.9 | 941.9 / 981.1 / 1069.7 | 2.66 | 438.0 |
| 24 / 18 um | 825.4 | 929.6 / 975.7 / 1067.5 | 3.11 | 448.6 |
| 28 / 21 um | 809.1 | 909.8 / 961.9 / 1059.1 | 3.58 | 455.7 |

Narrower loads are faster at ss_cold, but their swing grows faster with current at 125 C, so band 31 tunes less at ss_hot. 24 um keeps 1.6 % over 812.5 MHz at ss_cold and 3.1 steps of tuning at ss_hot. An lvt input pair was tried first. It gave only 661 MHz at ss_cold and raised band 0 at ff_cold to 531 MHz.

## Costs and open checks of the candidate

- Tuning at ss_hot falls from 4.3 to 3.1 steps at band 31. The ring bench's least tuning at ss_hot (band 27, 4.15 steps before) is likely to fall to about 3. The ring bench has not been run at the CI corners with the new loads.
- The slope of the tuning curve moves apart across corners. Band 31 above vmid gives 185 MHz/V at ss_hot against 344 before, and 867 against 670 at ff_cold. The loop's crossover and margin at ss_hot and ff_cold must be checked with the model bench.
- The lvt pfet's threshold mismatch coefficient is 10.9 mV um against 5.9 for the standard pfet. On the larger gate area the load's sigma rises from about 2.9 to 3.8 mV for the diode and from 3.3 to 4.3 mV for the cross-coupled pair. phase_spacing already fails. The phase-group run (`benches/studies/phase_groups.py`, group ring_loads) should be repeated.
- The node levels rise (low level about 0.2 V higher). The phase buffers take the nodes through coupling capacitors, so their input bias should not move, but the phases bench has not been run.
- The 812.5 MHz at ss_cold has 1.6 % margin before extraction, against 20 % at ss_hot.
- The benches' messages hid the cause. The phases bench says that the ring did not run when its first window holds fewer than two edges. The model's probe assumes 700 MHz at band 31. A message that names the edges found in the window would have pointed at the speed at once.

## The candidate through the CI-corner benches

The ring bench through `signoff sim` on the copy with the lvt loads (2026-12-21, schematic, the ring deck of that copy with the 15 ps step cap at ff_cold) met every ring row at the three CI corners, and the phases bench at tt did not improve:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| range_low (at most 500 MHz) | 294.9 | 253.8 | 372.9 |
| range_high (at least 800 MHz) | 1348.0 | 1065.0 | 1785.2 |
| band_tuning (at least 2.5), band | 5.04, 30 | 2.86, 27 | 7.36, 30 |
| band0_vmid (at most 492 MHz) | 338.9 | 274.7 | 448.4 |
| band31_vmid (at least 812.5 MHz) | 1163.7 | 973.4 | 1428.1 |
| preset band | 24 | 27 | 19 |
| three-point Kvco | 275 MHz/V | 120 MHz/V | 447 MHz/V |

The three-point gain spreads from 120 MHz/V at ss_hot to 447 MHz/V at ff_cold, where the present loads give 233 and 207 MHz/V (CI run of 2026-12-21). With one pump current and filter that spread would move the crossover by far more than the 1.8 to 3.3 MHz that the three corners hold, so the candidate needs either a converter whose gain falls with the loads' speed or a pump current that follows it. The phases bench at tt with 16 mismatch samples gave a worst spacing error of 12.83 ps, 10 samples over 6 ps, against 10.69 ps with the present loads.

## Fix

The lvt loads went into the ring together with a tail current that follows the swing and a converter referenced at vmid (the ring guide, section Ring reference and converter, and the note on the ring's spread over its five points). With a reference current of the loads' own source-gate voltage over a resistor, the converter's gain no longer falls with the loads' speed: the model bench's Kvco at the lock point is 515, 410 and 578 MHz/V at tt, ss_hot and ff_cold, and one pump current of 45 uA puts the crossover at 2.68, 2.64 and 2.58 MHz (model bench through `signoff sim` at commit 982d565, schematic). At ss and -40 C band 31 at vmid now runs at 1083.5 MHz.
