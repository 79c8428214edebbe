# Spur tests blind to the line fit

A copy of the spur code in which the fitted output period was replaced by the reference period over 16 still passed every test. Each synthetic clock in the spur tests ran at exactly N times the reference, so the fitted line and the ideal one were the same and nothing exercised the fit. A loop that has not quite settled leaves a phase ramp across the window, and without the fit that ramp lands in the reference bin. The spur test now adds a clock 0.02 % fast with the same modulation, which must read the same spur within 0.05 dB, and the altered copy fails it.
