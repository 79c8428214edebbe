# Phase buffer measured before its input coupling settled

The first AC-coupled buffer had feedback resistors of about 370 kohm. The phases bench with pulse sources, measuring from 15 to 28 ns, gave a period of 1251.2 ps for 800 MHz sources and 2.1 ps of spacing error with mismatch off, where the design is symmetric and should give almost none.

With the input inverters switching fully, the feedback resistor and about 40 fF on the gate node set a time constant of about 15 ns, so the inverter bias was still drifting during the measurement and each cycle came out longer than the source period. With the feedback resistors at about 66 kohm (about 3 ns) the same run gave a period of 1250.00 ps and 0.005 ps of spacing error. The bench now also measures later, from the 24th rising edge of out0 (about 30 ns), to leave margin for the slower start of the ring.
