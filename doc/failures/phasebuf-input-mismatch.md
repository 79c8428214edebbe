# Phase spacing set by the buffers' input stage

The sixteen-sample run of the phases bench misses the specification's 6 ps phase-spacing row at tt. A run with the kit's mismatch in one device group at a time showed that the buffers' input stage (coupling capacitors, self-biased input inverters, feedback resistors, cross-coupled pair and enable switches) gives 82 % of the spread, the buffers' restoring inverters and drivers 13 %, and the ring's pairs, loads, tails and bank together 5 %.

Each input inverter compares its AC-coupled ring node with its own trip point. A threshold offset of a few millivolts moves the trip point, and the self-bias through the feedback resistor follows only about half of it, so the output edge moves by the rest divided by the slope at the gate (about 1.4 mV/ps at 800 MHz by estimate). The input inverters of that run (nfet 3 um and pfet 6 um, both at L 0.15 um) had about 4 mV of trip-point spread, and the minimum-size cross-coupled pair added about a fifth of the input stage's variance.

These changes were tried at tt with mismatch in the input stage only, seeds 1 to 4, at band 28 and vctrl 0.867 V (`benches/studies/phase_groups.py`, schematic):

| Change | Spread per spacing | Worst sample | Ring at the same band and vctrl |
|---|---|---|---|
| none (sizes before this change) | 2.86 ps rms | 7.31 ps | 796 MHz |
| cross-coupled pair 1 um and 2 um | 2.51 ps rms | 6.24 ps | 805 MHz |
| cross-coupled pair 0.84 um and 1.68 um at L 0.3 um | 2.63 ps rms | 6.06 ps | 801 MHz |
| cross-coupled pair 2 um and 4 um | 3.06 ps rms | 7.39 ps | 812 MHz |
| input inverters 1.5 times wider | not measured at 800 MHz | | 732 MHz |
| input inverters twice as wide, coupling 144 fF | not measured at 800 MHz | | 670 MHz |

With the 1 um and 2 um pair, the restoring inverters doubled (4 um and 8 um) and the first driver stage doubled (6 um and 12 um), the drivers' spread fell from 1.18 to 0.76 ps rms, but over eight seeds with mismatch in every ring and buffer group the total rose from 3.20 to 3.50 ps rms (worst sample 10.03 ps against 9.48 ps), and the buffers drew 1.1 mA more. The sixteen-sample run at three corners with these sizes missed the row (worst 9.15 ps at tt, 8.63 ps at ss_hot, 9.72 ps at ff_cold).

The first sizes then went back in, and their sixteen-sample run missed the row too (worst 9.93 ps at tt over 15 samples and 10.44 ps at ss_hot over 13, stopped before ff_cold). One tt sample of that run had a buffer output stuck high (failure note "Phase buffer output stuck high at a mismatch sample"), so the wider sizes were kept.

The wider sizes are in `blocks/phasebuf.spice`, with every nfet since moved to L 0.18 um at 1.2 times its width so that cold runs converge (failure note "Newton failures at ff_cold"). Every pfet stays at L 0.15 um.

| Stage | nfet (W/L, um) | pfet (W/L, um) |
|---|---|---|
| input inverters | 3.6/0.18 | 6/0.15 |
| cross-coupled pair | 1.2/0.18 | 2/0.15 |
| restoring inverters | 4.8/0.18 | 8/0.15 |
| first driver stage | 7.2/0.18 | 12/0.15 |
| second driver stage | 9.6/0.18 | 16/0.15 |

The coupling capacitors are 6 um by 6 um (72 fF). The table of changes above was run on the L 0.15 um nfets and was not repeated on these.

Wider input inverters load the ring so much that it runs 8 to 16 % slower at the same band. Halving the input stage's share needs about four times the input inverters' area, and so about four times their load on every ring node, which the ring's 4.6 % of headroom at band 31 at ss_hot cannot absorb. The row stays open.

The cross-coupled pair was later removed (failure note "Phase spacing widened by the buffer's cross-coupled pair"), and a duty-cycle trim of the input stage was tried and not built (failure note "Trip-point trim loop did not settle within the phases bench").
