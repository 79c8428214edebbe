# Phases bench vctrl search circled after the ring's re-size

In the CI run after the ring's re-size, 20 of the 48 mismatch samples of the phases bench printed "vctrl search did not converge". A tt sample stepped between 0.866 V (791.7 MHz) and 0.957 V (821.1 MHz) without reaching 0.25 % of 800 MHz.

Each secant step measured the ring 3 ns after it moved vctrl. The re-sized ring's tail master and its cascode put the converter's pole near 33 MHz at ss_hot (model bench), so 3 ns read a frequency that had not followed the step, and the secant's slope came out wrong. Each step now waits 10 ns, and the search may take eight steps instead of six.
