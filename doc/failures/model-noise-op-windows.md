# The noise bench's operating-point windows ran out

The model bench failed at ss_hot in the clean-clone CI run of 2026-12-21 made after the phase buffers' nfets went to L 0.18. Its operating-point deck for the noise estimate (`benches/slarix_noise.py`) measures eight ring periods in four windows of one transient: the band above at vmid, then the preset band at vmid, 0.1 V below it and 0.15 V above it. The windows had fixed starts (14, 33, 51 and 69 ns) and the run stopped at 80 ns. At ss_hot band 27 the ring ran at 810 MHz in the last window, whose first crossing came at 70.17 ns, so the ninth crossing fell after the stop and `high_last` failed. The ring was 0.5 % slower than with the L 0.15 buffers, enough to push it out.

The same log showed a second fault that no check had caught: the window 0.1 V below vmid ran to 62.36 ns at 750 MHz, past the step of vctrl at 62 ns, so its last period already saw the next control level.

Each window now spans 14 ns, which holds the first crossing and eight periods down to 640 MHz, and the next change starts where it ends (band switch at 28 ns, steps at 49 and 70 ns, stop at 91 ns). The deck fails when a window's last crossing lies past its end, instead of taking a period from the next operating point.
