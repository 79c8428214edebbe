# Replica loop rang after a step of vctrl

The replica loop first had a nulling resistor of two squares. A transient at tt with vctrl stepped by 100 mV in 0.5 ns left the replica node ringing through seven zero crossings, and it took 59 ns to settle within 2 mV.

The resistor was too small to move the right-half-plane zero of the Miller capacitor far enough. A nulling resistor of 12 / 0.35 squares settled the same step within 18 ns at tt and 24 ns at ss_hot and ff_cold, with one crossing. A larger compensation capacitor damped the loop too but slowed it to over 60 ns.

The later full-size replica with four-times larger unit devices puts about 8 pF on the sink gate. The same resistor and capacitor then settle the 100 mV step within 34 to 37 ns with three crossings, and a 0.85 V step within 84 to 135 ns. A capacitor of 24 by 24 um made the large steps slew for over 200 ns. The replica loop only has to follow the mean of vctrl, because the vctrl ripple of a single pulse moves the static up and down currents by well under 1 %.
