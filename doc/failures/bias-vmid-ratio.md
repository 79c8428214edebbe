# vmid sat 0.5 % below 0.47 vdd

The first operating-point runs of the bias at tt, ss_hot and ff_cold gave vmid at 0.4677 of vdd at all three corners, about 4 mV low. The divider legs had been sized from the body resistance alone, and the enable switch and the resistor heads added to the top leg. The top leg was shortened until the operating point gave 0.4700 of vdd at the three corners (0.8460 V, 0.8037 V and 0.8883 V). The ratio holds across corners because both legs are the same resistor type and width.
