# Model step could not lock at ss_hot from the fit's ring table

In the second CI run the loop bench failed at ss_hot with "slarix-model step failed: cal_fail rose before lock". The model's parameter file takes the ring from the bench's own fit, three points at vmid and 0.1 V either side. At ss_hot the preset band 27 ran at 773.5 MHz at vmid and 799.0 MHz at vmid plus 0.1 V, so 800 MHz lay just outside the table. The model holds a table's end value beyond it, so its ring never reached 800 MHz, the loop could not lock, and the sequencer set cal_fail after its second try.

The fit now steps vctrl 0.15 V either side of vmid, so the table spans the lock point at every corner (about 0.10 V above vmid at ss_hot, 0.02 V at tt and 0.04 V at ff_cold). The fitted oscillator of the settling run uses the same three points.
