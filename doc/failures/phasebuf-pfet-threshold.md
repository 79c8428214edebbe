# Phase buffer loads starved by the pfet threshold

The second DC-coupled comparator used PMOS diode loads and mirrors of L 0.3 um to improve their matching. Its operating point at tt with both inputs at 1.4 V put the diode nodes at 0.42 V and the tail node at 0.36 V, so the input pair sat in triode and the mirrors ran at more than 1.3 V of source-gate voltage.

The sizing tables show why: the pfet_01v8 threshold is about 0.70 V at L 0.15 um but 0.94 V at L 0.3 um and above at tt, and 1.04 V at ff_cold. A diode-connected PFET of W 3 um and L 0.3 um needs 1.2 to 1.3 V to carry 30 to 50 uA, which leaves no headroom under an input pair whose common mode is 1.4 V.

Every PFET in the phase buffer now has L 0.15 um, and the input stage no longer depends on the ring's common mode because it is AC-coupled.
