# Ring bench read the converter before it had settled

To save the ring's start-up at every point, a version of `benches/ring.sp` ran each band as one transient with vctrl stepped through its three values, and took each frequency from the crossings after the step. At tt the first segment agreed with separate runs within 0.3 %, but the later ones did not: with the steps going down from 1.30 V, band 31 read 1158.6 MHz at vmid against 1042.0 MHz from its own operating point, and with the steps going up it read 931 MHz at vmid and 963 to 981 MHz at 1.30 V against 1042.0 and 1261.0 MHz. The converter's tuned mirror charges its gate from the converter's own small current, so it took tens of nanoseconds to follow a step, far longer than the one period that the bench allowed. These runs had the tuned mirror at L = 1 um. At L = 0.5 um its small-signal pole is about 2.5 times higher, which still leaves several periods of settling after each step.

Every point now starts from its own operating point, as before, and the bench saves its time by running seven crossings a point instead of ten.
