# Phases bench measured off 800 MHz after tuning

The first sixteen-sample run of the phases bench with the paused transient gave no figure in 5 of the 16 tt samples. The tuning had stopped once a 5 ns trial window measured within 0.25 % of 800 MHz, but the 13 ns measuring window that followed ran up to 0.53 % fast, and the measurement refuses a run more than 0.5 % from 800 MHz. The buffers' input coupling is still drifting for some tens of nanoseconds after a change of vctrl, which moves the load that the ring sees.

The bench now measures the ring's frequency over the measuring window itself. When the window sits more than 0.2 % from 800 MHz, it takes one more secant step and measures a new window, up to three windows, and it stops with no figures when none comes within 0.2 %.
