# Phases bench too slow for sixteen samples a corner

The first phases bench restarted the transient for every band decision and every vctrl step, each 16 to 24 ns long, and then ran 42 to 46 ns for the measurement. With the band rule of the logic a sample took 79 s at tt and 380 s at ff_cold, against a budget of 90 s.

Two causes were found. At -40 C the time step was capped at 15 ps, and a 16 ns trial at ff_cold then needed 16560 Newton iterations and 94 rejected steps (34 s). A 10 ps cap needed 8520 iterations and 6 rejected steps (19 s), and 8 ps and 5 ps were no faster. The restarts also made the buffers' input coupling settle again in every trial.

The bench now runs one transient and pauses it with `stop when time > T` after each window. While it is paused, `alter` changes the band or vctrl and `resume` carries on, so the buffers settle once. Each decision is measured over 3.5 ns (at least 2.5 periods) from 1.5 ns after the change, and each vctrl step over 5 ns from 3 ns after it. The step cap is 10 ps below 0 C. With mismatch off a sample then took 44 s at tt, 46 s at ss_hot and 84 s at ff_cold (ngspice's own CPU count, `signoff sim ... phases --samples 0`, schematic).
