# Where the settling run's time goes, and two figures read off the step pattern

The settling run took 451 s of CPU at tt in the third CI run. A copy of its deck at tt, stopped at fixed times with `rusage` at each stop, took 577 s of analysis time on a shared machine: 58549 accepted and 14512 rejected time points, 283673 Newton iterations, and 440 s (76 %) in the device load. The matrix factor took 60 s and the solve 18 s, so the time is the kit transistors' evaluation, about 1.5 ms an iteration for the 2759 equations.

| Phase | Time | Accepted points | Iterations | Analysis time |
|---|---|---|---|---|
| reset, bias off | 0 to 0.14 us | 1216 | 7273 | 15 s |
| bias on, precharge, ring off | 0.14 to 1.42 us | 10931 | 64419 | 141 s |
| ring start, divider restart, closure | 1.42 to 1.54 us | 2241 | 11131 | 23 s |
| pull-in | 1.54 to 2.0 us | 8740 | 40858 | 77 s |
| settling and locked | 2.0 to 4.14 us | 35421 | 159992 | 321 s |

In the precharge nothing needs a fine step: the loop is open and the ring is gated off. Still each reference edge, rising and falling, was followed by about 80 steps of 17 to 70 ps over 2.5 ns (the reference buffer, the logic's clock buffer and the kit cells at a trtol of 1), with 1 ns steps between, about 8.5 points a nanosecond. A locked reference cycle took about 324 points, of which about 120 lay within 2.5 ns after the rising edge (the detector's reset pulse and the pump pulse, steps of 13 to 16 ps for about 1 ns) and about 100 after the falling edge. The rest, about 7 points a nanosecond, came from the fitted oscillator's edges on tap0.

## What was tried

- Precharge at `xtrtol=20`, then `unset xtrtol` at a stop at 1.40 us, a cycle before the ring starts, and resume. The precharge took 22313 iterations instead of 71692, and mean_offset_ps, lock_error_ps, settle_drift_ps, the lock flag and the settled vctrl moved by less than 0.001 ps and 0.01 mV. The offsets of the last 20 cycles were the same to 0.01 ps, cycle by cycle. The bench now does this. ngspice prints "doAnalyses: Too many iterations without convergence" at the first stop of a deck with XSPICE devices and "pause requested" at later ones; the run goes on either way.
- No analog copy of the oscillator on tap0, its edges read from the event node with `eprint`, and a 200 ps step cap so that the d_osc never steps over two of its own edges. It took 17 % of the points in the locked part off but only 5 % of the iterations, because the steps between the tap0 edges were cheap. Without a time point on each edge the divided edges then moved by about 1 ps from cycle to cycle (offsets from -0.9 to 3.5 ps against 1.95 to 2.55 ps), so lock_error_ps rose from 2.55 to 3.46 ps. The copy stays. A 300 ps ramp on tap0 instead of 50 ps gave the same time points to the last digit, so the ramp ends cost nothing.
- `.option bypass=1` cut the load time per iteration by about 40 % with the same iterations, but the divided edges then moved by up to 3 ps each way from cycle to cycle, lock_error_ps read 4.84 ps and the settled vctrl moved by 0.56 mV. Not used. `option bypass=1` before the run and `option bypass=0` at the stop gave the same time points and figures as bypass throughout, so ngspice keeps the option across a resume, unlike trtol, whose XSPICE override it sets again from `xtrtol`.
- A looser step control after the precharge. At `xtrtol=2` the run took 193076 iterations against 235390 at 1, and the offsets of the last 20 cycles stayed as steady, but the mean offset read 3.63 ps against 2.22 ps and the settled vctrl 0.12 mV higher. At `xtrtol=4` (163535 iterations) the mean offset read 12.0 ps. So the static phase error follows the step control by about 1.4 ps for each unit of trtol near 1, and the figure at 1 likely holds an error of that size too.
- The rest is the transistor detector, pump and buffers at the trtol of 1 that loop-settling-wander.md found necessary, for 130 cycles after closure. With the precharge change the run takes 83 % of the iterations it took (235390 against 283673), so the run cannot be made twice as fast this way without moving the settled figures.

At ff_cold (-40 C) the precharge to 1.40 us took 73288 iterations at a trtol of 1 and 45835 at 20. The loose steps there fail Newton now and then (400 rejected points, about 10 iterations a point), as in loop-cold-newton.md, but the precharge still costs 40 % less.

## The spur and the reference delay were read off the step pattern

The bench through `signoff sim` at tt with both changes below and the loose precharge gave the same mean offset, lock error, drift, settled vctrl and lock flag as before to 0.001 ps and 0.1 mV, a spur of -62.1 dBc against -67.2 dBc and a reference delay of 139.3 ps against 138.8 ps. Its settling run took 50289 time points, 387 s of CPU against 559 s for the old deck on the same machine that night.

The spur was read from the rising crossings of tap0, which the dac_bridge ramps over 50 ps. In the last 20 cycles 61 of 400 crossings were read across a step longer than that ramp, with the ramp's two ends missing, so the linear interpolation placed those edges up to 5 ps late. Two edge positions of each cycle (about 5 and 15 ns after the reference edge) carried +2.3 and +5.4 ps. The spur figure of -67.2 dBc was mostly these errors partly cancelling the real modulation, and any change of the step pattern moved it: stops in the deck alone gave -68.1 dBc, the precharge above -67.9 dBc. The oscillator's own edges show a clean cycle shape, a step at the pump pulse and a straight decline of 0.9 ps over the cycle, the same in every cycle to 0.06 ps, whose fundamental reads -62.1 dBc. The bench now passes the edges of the event node (`eprint xtop.vco`) to `slarix-measure --clock-events`, and the tap0 copy stays only for its breakpoints.

The reference buffer's delay was one `meas` on reference edge 97. Its crossing lies between steps of 10 to 30 ps on a curved edge, so it moved by about 1 ps with the steps (138.8, 138.5 and 137.4 ps in three runs whose later cycles were identical), while the mean over the last 20 cycles read 139.35 ps in all three. The bench now takes that mean, over the same cycles as the offsets.

## Idle control drivers

The settling run's top kept the nine kit buffers that drive the band, select and count-select lines, although their only loads, the ring's bank and the divider, are replaced by the fitted models. Their 54 transistors never switch after the band write but are evaluated at every iteration. A copy of the tt settling deck at commit 830c3e5 without them, run with the configuration's `.spiceinit`, took 423 s of analysis against 485 s (2471 against 2759 equations, 43443 against 43474 time points), and slarix-measure read the mean offset 4.076 against 4.065 ps, the lock error 4.946 against 4.935 ps and the fitted oscillator's spur -62.195 against -62.194 dBc. The bench's top now leaves them out. At ff_cold through `signoff sim` at commit 494a391 the settling run's mean offset and lock error matched the CI run at commit 955bcef to the last printed digit (4.9304 and 5.27704 ps).
