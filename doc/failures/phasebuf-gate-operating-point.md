# Phase buffer stuck by an operating point with its gate at 258 V

The ring bench at ff_cold moved to 125 C read band 20 at its preset vctrl as 728.3 MHz in the supply run that starts from a fresh operating point, where the sweep's running transient put the same band and vctrl at 800 MHz. The tool printed Kvdd = +1343 MHz/V from it, and tuning_steps fell from 11.1 to 9.7 in the same run, because the sweep's restarted transients met the same state (`signoff sim` at commit 686964a, schematic).

## Cause

In that operating point the input gate ga of buffer 0 sat at 258 V and its first-stage output ca at -0.66 V, so out0 stayed high and the buffer's input stage loaded its ring node with its whole gate capacitance. Each input gate's only DC path is the 66 kohm feedback resistor through a transmission gate, and at 258 V the gate's own tunnelling current in the device model carries the resistor's 4 mA, so ngspice accepted the point. No real circuit reaches it. The buffer of commit e4c627d, whose cross-coupled pair tied the two sides together, gave 818 MHz from the same start.

## Fix

Every deck that holds the phase buffers starts their input gates at mid-rail with `.nodeset` (`benches/ring_setup.spice` for the ring and phases benches, and the decks that the loop, model and noise benches write). From the same start the ring then ran at 805 MHz with every buffer toggling, and the ring bench at ff, 125 C gave Kvdd = -159 MHz/V and tuning_steps = 11.16 at commit cc3a510. The nodesets only guide the operating point's first guess, so they change no settled figure.
