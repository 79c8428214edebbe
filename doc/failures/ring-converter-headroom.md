# V-to-I converter flattened above 1.25 V

A DC sweep of the first converter (NMOS W = 10 um, L = 1 um over a 15 kohm res_high_po, PMOS diode of L = 1 um) at tt showed the tuned current flattening as vctrl approached 1.3 V. The wide converter kept its source near vctrl - 0.65 V while the PMOS diode, with a threshold near 1 V at L = 1 um, held its drain near 0.55 V, so the converter went into triode. The converter is now 3 um wide over 7 kohm, which keeps its source below 0.4 V at 1.3 V, and the tuned-part diode and its mirror use L = 0.5 um at four times the width. The sweep is linear up to 1.35 V at all three corners.
