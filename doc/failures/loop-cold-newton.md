# Newton failures at ff_cold

The first split run at ff_cold took about 14 minutes of CPU for the fit alone, against under 3 at tt, and the whole top netlist ran about 6 times slower there once the ring started. In a 40 ns run of the fit deck at ff_cold ngspice took 2630 time points and 51019 Newton iterations, of which 628 points were rejected, against 1032 points and 6400 iterations at tt. Each rejected point had run to ngspice's floor of 100 iterations before the step was cut by 8, and the short steps after it made the extra points.

The failures come from the phase buffers. Their restore, drive and tap inverters are full-swing stages of L = 0.15 nfets, driven by the slow, sine-like edges of the self-biased first stage. With trtol at 20 the step grows to a few hundred ps across such an edge, and from the old solution (output high) Newton must reach an output near 0 V. At -40 C the kit's short nfet does not get there: one nfet of W = 2 um with a 5 kOhm pull-up fails plain Newton at -40 C and -20 C in both ff and tt, and converges at 0 C and above or with L = 0.5 um. In a copy of its model card the failure follows the mobility's temperature exponent (it went away with ute of 0 or -0.5), so the high mobility at -40 C is the trigger. The BSIM4 parameter warnings that the ff cards print are not the cause, because they also appear at ff and 27 C, where the runs are quick.

Below 0 C the decks that run the ring on transistors then capped the time step at 15 ps. The 40 ns fit deck took 2678 points with none rejected, 14396 iterations and 89 s against 271 s. The ring frequency moved from 789.8 to 785.1 MHz. Runs with caps of 5 and 10 ps gave 785.4 to 785.6 MHz, so the capped run is the closer one and the uncapped run was 0.6 % off. At tt the uncapped run reads 792.5 MHz against 797.3 MHz with a 10 ps cap, so the trtol of 20 costs about 0.6 % of frequency at either corner. The loop does not depend on it, because the fit and the segment share one step control.

With the phase buffers as they stand now, 15 ps is no longer below the failures. In 52 ns of the ff_cold fit deck (band 17, the CI run's deck) a 15 ps cap took 4498 points, 322 of them rejected, 54533 iterations and 406 s of CPU; a 10 ps cap 5244 points, 10 rejected, 25994 iterations and 195 s; a 5 ps cap 10411 points, none rejected, 38741 iterations and 337 s. The fit's ring read 797.39, 797.55 and 797.74 MHz. The first 110 ns of the CI run's transistor segment, with the reference and the pump starting after 80 ns, took 9539 points, 695 rejected, 117367 iterations and 719 s at 15 ps, and 11214 points, 64 rejected, 59678 iterations and 415 s at 10 ps; the second divided edge moved 16 ps earlier and vctrl at 109 ns by 0.14 mV. The three points of ring bench band 5 gave the same picture: 215 rejected points and 40995 iterations at 15 ps, 140 and 34987 at 12 ps, 4 and 22615 at 10 ps, none and 36641 at 5 ps. The failures start between 10 and 12 ps, and a failure, 100 iterations and the short steps after it, costs as much as about 25 good points. In the CI run's ring waveforms at 15 ps the step cuts fall evenly over the ring's phase, about 8 a period, as many as there are phase buffers.

Settings that did not move the threshold, on band 5 at 15 ps: gmin at 1e-10 (the same 215 rejections and iterations) and Gear with maxord 2 (450 rejections, 39379 iterations, frequencies 0.07 to 0.15 % low). The failed points do not converge late: with itl4 at 200 the vmid point of band 5 failed at the same 69 points and took 20173 iterations against 13273. A smaller trtol with a longer cap, to let the truncation error shorten the step at the edges alone, did worse than the 10 ps cap on that point (7239 iterations, 528.109 MHz): trtol 7 and 20 ps took 14078 iterations, trtol 2 and 20 ps 8981 iterations with 559 rejected points and 527.934 MHz. On band 31 with 6 to 8 ps steps, bypass=1 saved a quarter of the CPU at the same iterations but read 0.2 % high; vntol at 100 uV saved 2.6 % of the iterations, reltol at 2e-3 1.3 % and abstol at 1 nA nothing. The operating point of each ring bench point takes about 400 iterations (plain Newton fails and dynamic gmin stepping finishes it), about 7 % of a point.

Until the fix below, `transient()` (then in `benches/slarix_bench.py`, now in `benches/spice.py`) capped the step at 10 ps below 0 C, for the fit, the segment and the model bench's ring runs, and `benches/ring.sp` took each point's step as its period bound over 130, at most 10 ps, below 0 C (failure note "Ring bench ran past its CPU budget at ff_cold"). `benches/phases.sp` already capped at 10 ps. The noise bench's operating-point deck (then `benches/slarix_noise.py`, now `benches/noise_bench.py`) capped at 15 ps and was not measured.

## The fix: L 0.18 nfets in the phase buffers

A chain of three inverters with L 0.15 pfets, driven by an 800 MHz sine, shows the failure on its own at ff_cold with no step cap: 40 ns took 20128 iterations and 250 rejected points with the nfets at L 0.15, 10565 and 144 at 0.16, 2469 and 72 at 0.18 and 1986 and 56 at 0.20; at tt the same chain took 1650 to 1820 iterations at every length. A single nfet of W 2 um with a 5 kOhm pull-up gave the same picture, worse with a wider nfet (W 3 to 8 um at L 0.15 and 0.16 took 3000 to 6500 iterations, against 1000 to 3600 at 0.17).

On the CI run's 80 ns ff_cold fit deck at vmid (band 17), with the phase buffers' nfets at L 0.18 and 1.2 times their width:

| Buffers' nfets | Step cap | CPU | Rejected points | Iterations | Ring |
|---|---|---|---|---|---|
| L 0.15 | 10 ps | 214 s | 32 | 42143 | 798.29 MHz |
| L 0.15 | none | 516 s | 1358 | 131525 | 793.77 MHz |
| L 0.18 | none | 272 s | 1168 | 62096 | 788.09 MHz |
| L 0.18 | 25 ps | 93 s | 9 | 22232 | 787.48 MHz |
| L 0.18 | 20 ps | 140 s | 1 | 24460 | 787.86 MHz |
| L 0.18 | 15 ps | 156 s | 0 | 27078 | 788.19 MHz |
| L 0.18 | 12 ps | 161 s | 0 | 31117 | 788.36 MHz |

The same deck at tt with no cap took 145 s (16089 iterations) with the L 0.15 buffers and 122 s with the L 0.18 buffers. Changing only the latch, restoring, driver, tap and dummy nfets and leaving the self-biased input inverters at L 0.15 did not help: those runs took over 17 minutes at 15 and 20 ps before they were stopped, so the input inverters' nfets are part of the failure. Moving the divider's and the ring's nfets to L 0.18 as well did not remove the failures with no cap either (876 rejected points), so a cap stays.

Every nfet of the buffer is now L 0.18 with 1.2 times its width, and the cap below 0 C is 20 ps in `transient()`, `benches/ring.sp`, `benches/phases.sp` and the noise bench's operating-point deck. The ring is 1.3 % slower at the fit point for the buffers' larger gates. Through `signoff sim` on 2026-12-21 (schematic): the ring bench at ff_cold took 735 s against 832 s with a 10 ps cap on the same buffers, with every figure within 0.03 %; the loop bench at ff_cold took 1362 s of CPU (fit 354 s, settling run 417 s, model step 57 s, segment 535 s) against 2025 s in the CI run before, and the segment 8.9 minutes of wall time against 17; a phases sample at ff_cold took 24 to 36 s against up to 115 s.

The ring bench has since taken its own cold step: a hundredth of the band's period, never below 20 ps (see the note on the ring bench over its CPU target at ss and -40 C). The loop bench's `transient()`, the phases bench and the noise bench's decks keep the 20 ps cap.
