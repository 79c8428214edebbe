# Spur read low from a few cycles in lock

The spur rows moved from the settling run's 20 cycles to the transistor segment's three cycles in lock before its phase step. `slarix-measure` fitted a straight line through the output edges to remove the drift of a loop that has not quite settled, then took the reference bin of what was left. Over 20 cycles the line takes almost nothing of the spur, but over a few it takes a large part of it. A line through the edges correlates with any component that is odd about the window's middle, so it absorbed part of the fundamental and, through the same correlation, moved part of the pattern's harmonics into the bin.

On synthetic edges with a known answer (a 50 MHz sine of beta = 0.0632 rad on an 800 MHz clock drifting by 0.03 % either way) the line fit read the spur 1.3 dB low over two cycles and 0.6 dB low over three. With a pattern that repeats every reference cycle and carries second and third harmonics three and two times the fundamental, as a pump pulse followed by a slow decline does, it read 3.4 dB low over two cycles and 1.4 dB low over three.

The drift is now taken from a straight line through the mean edge time of each reference cycle. A pattern that repeats every cycle moves every cycle's mean by the same amount, so the line holds the drift alone however few the cycles and whatever the harmonics, and the same signals read within 0.01 dB. A window now needs at least two reference cycles. The spur tests keep both signals at two and three cycles, drifting either way, and the old line fit fails all eight of those checks. A drift that bends within the window, such as a loop still settling, still leaks into the bin, which is why the segment's window starts one cycle after the pump comes on.
