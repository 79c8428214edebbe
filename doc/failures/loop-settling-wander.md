# Settling run wandered at a loose step control

The first settling run at tt set `xtrtol=20`, as the whole deck does, and did not meet the settling rule after 80 cycles: the mean edge offset moved from -30.0 ps to -1.5 ps between its last two 10-cycle windows. Cycle by cycle the offset wandered by about 50 ps with a period of about 20 reference cycles, and vctrl sampled at the reference edges moved by about 5 mV. The same deck with `xtrtol=7` wandered by about 30 ps, and with ngspice's own value of 1 for XSPICE decks the offset settled smoothly to within 2 ps, so the wander came from the step control and not from the loop.

The fitted oscillator is an XSPICE d_osc, which holds the control value over each analog step, and the transistor detector and pump resolve their pulse widths only as finely as the step allows, so long steps add a few tens of ps of error each cycle. The settling run now keeps the trtol of 1. It takes about 4 minutes at tt against 1.5 minutes at 20, which its budget allows.
