# The ring's jitter term moves with the phases of the kicks

The model bench's jitter at ff_cold moved from 5.93 to 5.66 ps when the noise estimate stopped running its own operating point and took the loop model's lock vctrl for the kick run. The new vctrl was 4.3 mV lower (0.9367 against 0.9410 V), so the ring ran at 799.9 MHz instead of 801.0 MHz in the kick run. The tail gain and every other source stayed within 0.5 %, but the ISF went from an rms of 0.569 and a dc of -0.106 to 0.554 and -0.090, and the ring term from 3.67 to 3.23 ps.

The cause is the sampling of the ISF. Each of the 20 kicks lands at its own phase of the cycle, and a carrier 0.14 % off moves the later kicks by up to a tenth of a period. The ISF rises steeply from -1.07 to -0.34 between the kicks at 2.73 and 3.22 rad, so the trapezoids of its rms and dc change with where the kicks fall. A second run with a table that moved the lock vctrl by another 0.4 mV gave an rms of 0.550 and a dc of -0.055, with the jitter at 5.65 ps. An attempt with 16 kicks (a phase step of 1 / 10.5 cycle) gave 0.585 and -0.085 and 5.78 ps, so the kick count went back to 20.

No fix is made here. You should read the jitter at ff_cold to about 0.3 ps and its ring term to about 12 %, which is the accuracy of this kick schedule and not a change of the design. More kicks, or a second kick run a half phase step later, would tighten it at about 5 s of CPU a kick at ff_cold.
