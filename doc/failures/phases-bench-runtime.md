# Phases bench too slow for sixteen samples a corner

The first phases bench restarted the transient for every band decision and every vctrl step, each 16 to 24 ns long, and then ran 42 to 46 ns for the measurement. With the band rule of the logic a sample took 79 s at tt and 380 s at ff_cold, against a budget of 90 s.

Two causes were found. At -40 C the time step was capped at 15 ps, and a 16 ns trial at ff_cold then needed 16560 Newton iterations and 94 rejected steps (34 s). A 10 ps cap needed 8520 iterations and 6 rejected steps (19 s), and 8 ps and 5 ps were no faster. The restarts also made the buffers' input coupling settle again in every trial.

The bench now runs one transient and pauses it with `stop when time > T` after each window. While it is paused, `alter` changes the band or vctrl and `resume` carries on, so the buffers settle once. Each decision is measured over 3.5 ns (at least 2.5 periods) from 1.5 ns after the change, and each vctrl step over 5 ns from 3 ns after it. The step cap is 10 ps below 0 C. With mismatch off a sample then took 44 s at tt, 46 s at ss_hot and 84 s at ff_cold (ngspice's own CPU count, `signoff sim ... phases --samples 0`, schematic).

## Later cut to about 30 s a sample

With mismatch on, the bench as it stood at commit a6fbb13 took 54 to 59 s of CPU a sample at tt, 36 to 63 s at ss_hot and 55 to 60 s at ff_cold on a shared machine (user and system time of ngspice, `signoff sim ... phases --samples 3`, schematic), against the 30 s target. Its transient ran 60 to 80 ns: about 35 ns for six band decisions from word 16, two secant steps of 15 ns each, then a 5 ns wait and the 13 ns measuring window.

Three changes shortened it. The band search starts one band above the loop bench's preset band, so it usually needs two decisions, and it still ends at the highest band that does not count fast. The first vctrl step takes a guess of the corner's chord gain and goes straight into the measuring window, and a window is kept when it lies within 0.35 % of 800 MHz, inside the 0.5 % that the measurement allows. The measuring window is 10.5 ns, which holds seven whole cycles of phase 0 where 13 ns held ten. Most samples now run about 33 ns: two decisions, an 8 ns wait and the window.

Over the row's 48 samples at commit 396a830 a sample took 19.7 s on average at tt, 24.1 s at ss_hot and 25.6 s at ff_cold, the longest 24.5, 68.9 and 33.5 s (user and system time, `signoff sim signoff/slarix.toml phases`, schematic). The 68.9 s sample had measured a slope near zero from two windows that still followed the step before them, and its secant ran through seven windows. At commit 95eef2f a measured slope replaces the guess only between half and twice the guess, and that sample then took three windows and 38.1 s. Samples above 30 s remain at ss_hot and ff_cold, where the first window misses 0.35 % or the machine's load raises the CPU count by up to about a third.

