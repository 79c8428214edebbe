# Phases bench took three measuring windows at ss_hot

In the bench as it stood at commit 830c3e5, three of the 16 ss_hot samples (5, 9 and 11) took about twice the CPU of the others, 41.7 to 49.8 s against 13.0 to 26.1 s (`signoff sim signoff/slarix.toml phases --corner ss_hot --samples 16`, schematic, 403.7 s of user and system time for the run on a shared machine). Their transients ran to about 66 ns and 3310 time points, against about 33 ns and 1650 points for a sample with two decisions and one window.

The band search was not the cause. Six samples ended on band 27, one below the ss_hot preset of 28, which takes a third decision (5 ns more), and three of them (8, 13 and 14) still finished in 17.6 to 20.2 s. Newton was not the cause either. The ss_hot transients had no rejected points and took 4.8 iterations a point, the same in the long samples as in the short ones.

The cause was the first vctrl step on band 27. From 768 to 774 MHz at vmid the step is 0.12 to 0.15 V, and the slope that the band needs there is 246 to 262 MHz/V, against the 220 MHz/V guess for ss_hot. The first window therefore read 803.3 to 804.3 MHz (0.41 to 0.53 % fast), outside the 0.35 % that the bench kept. Because the ring was still settling 8 ns after the step, the window's mean lagged the settled frequency by about 2 MHz, so the secant's next step was too small and the second window also missed (802.95 MHz in sample 5). Each further window cost 15.5 ns.

## Fix

The bench now keeps a window within 0.45 % of 800 MHz, inside the 0.5 % that the measurement allows. A missed window is followed by a step from the frequency of its last three periods, not from its mean. When the search ends below the preset band, the first step takes 1.1 times the corner's guess. On the same seeds every band-27 sample then took one window and about 1830 time points, and the samples on band 28 ran exactly as before. The spacing errors that moved are listed in the phase buffer guide, under Results.
