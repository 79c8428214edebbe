# Transistor loop too slow at ngspice's default step control

The first whole transistor loop at tt (about 1000 kit transistors with the logic in cosimulation) had not reached its end after 50 minutes. A shorter copy of the deck, stopped at 1.55 us, took 868 s. It used 8.3 time steps a nanosecond while the ring was off and 120 a nanosecond (150 an output cycle) once the ring ran, with 28 % of the steps rejected, at about 23 ms a step. The trapezoidal truncation-error control was resolving every edge of every phase buffer, divider stage and kit cell.

The loop deck now sets `trtol=20`, lets ngspice choose the step and prints the steps it took in each output cycle of the settled window. In the band 26 deck at tt this setting took 26 steps a nanosecond against 63 at the default, and moved the measured frequency from 794.3 to 791.0 MHz (0.4 %). A value of 50 took 7 steps a nanosecond and read 661 MHz, so it was not used. The run also uses KLU, which cut the transient time of a band deck by 28 %, and stops 50 reference cycles after the pump comes on.
