# Ring table drifted after each step of vctrl

The first ring deck of the model bench stepped vctrl through seven levels in one transient of band 29 at tt and read the frequency over the last few nanoseconds of each level. After each step the period kept moving for about 10 ns, by 1.5 % over the first eight periods after the step from vmid to 0.40 V, so a level held for 7 ns read up to 1 % off its settled value. The ring's common mode moves with the tail current, the 72 fF coupling capacitors of the phase buffers pass that step to the self-biased input inverters, and their 66 kOhm feedback resistors bring the inputs back over about 6 ns, which changes the load on the ring nodes meanwhile.

A run that starts from the unbalanced initial condition settles within three periods, and a step of the band word settles within one, because the bank changes the load and not the common mode. The bench now runs one transient for each control voltage, starting from the operating point, and steps the band word down through the measured bands within it.
