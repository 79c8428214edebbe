# Trip-point trim loop did not settle within the phases bench

A slow loop on each side of the phase buffer was to drive the first stage's duty cycle to one half, so that the input inverters' trip-point spread would be cancelled exactly. Three versions were simulated at tt on the schematic, on a deck of one buffer driven by ideal 800 MHz sine sources and on the phases bench's circuit at a fixed band and vctrl. Neither deck is part of the project. The guide Phase buffer (section Trip-point trim loop) gives their figures.

Driving ga's bias only from the loop's amplifier made the ring about 4.6 % slower at the same band and vctrl, because the feedback resistor then hangs from a quiet node, and the loop either rang or took more than 100 ns to settle. With the self-bias kept and the trim added as a current into ga, the ring's start, which moves the mean of every ring node by up to 0.5 V, winds up the integrator while the self-bias recovers, and the spacing error took about 60 ns to fall below 0.5 ps. That is far later than the phases bench's measuring window near 22 ns, and the loop's devices nearly doubled the CPU that each nanosecond of the bench costs. The settled loop also left the input inverter's delay spread, which a duty-cycle loop can halve at most, so it cut the single-buffer edge spread by about a fifth, not to the loop's own offset.

The loop was not built. The cross-coupled pair between the two sides was removed instead and the two sides are averaged at node c (failure note "Phase spacing widened by the buffer's cross-coupled pair"), which gave 6.42, 6.42 and 6.48 ps at tt, ss_hot and ff_cold. The row stays pending.
