# Transistor loop too slow for CI

The first whole transistor loop at tt (about 1000 kit transistors, with the logic in cosimulation) had not finished after 50 minutes, the bench's time limit. A copy of the deck stopped at 1.55 us took 868 s at ngspice's default step control. It used 8.3 time steps a nanosecond while the ring was off and 120 a nanosecond (150 an output cycle) once the ring ran, with 28 % of the steps rejected, at about 23 ms a step. The trapezoidal truncation-error control was resolving every edge of every phase buffer, divider stage and kit cell.

The deck now sets `trtol=20` and KLU, and lets ngspice choose the step. In the band 26 deck at tt this took 26 steps a nanosecond against 63 at the default, and moved the measured frequency from 794.3 to 791.0 MHz (0.4 %). A value of 50 took 7 steps a nanosecond and read 661 MHz, so it was not used. The precharge then ran at about 5 minutes of CPU a microsecond, but the whole deck still took about 160 steps an output cycle and about 5 s of CPU for each nanosecond with the ring running. The settled run at tt, stopped 35 reference cycles after the pump came on, took 77 minutes.

That is far over the plan's 20 minutes and CI's budget. CI therefore runs the loop bench without the whole deck and lists the loop rows in `signoff/pending`, and `make loop` runs the whole deck at tt. The fix that the specification names is the split run: a settling run with a behavioural oscillator and dividers fitted to their benches at the corner, and ten reference cycles on transistors alone, started in lock. Cutting the divider (339 transistors) and the detector (232, mostly kit flip-flops and delay cells) would also help.
