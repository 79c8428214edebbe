# Phase buffer timing spread from current mirrors

The first phase buffer was a DC-coupled comparator: an NMOS input pair with PMOS diode loads, two PMOS mirrors and an NMOS mirror folding the pair's currents onto one output node, then an inverter chain. The phases bench with eight 45-degree pulse sources through 1 kohm in place of the ring (tt, 800 MHz) gave 0.02 ps of spacing error with mismatch off. Three runs with the kit's mismatch switch on (seeds 1 to 3) gave spacing errors of 40 to 63 ps, a spread of about 30 ps rms over the 24 spacings.

The output node slewed over most of the supply on the mirrored current, about 30 uA into 5 fF, so the crossing time followed the mirror ratios. The small mirror and inverter devices had 10 to 20 mV of threshold spread each, which the kit multiplies for small W and L, and ratio errors of 10 to 20 % moved the edges by tens of picoseconds. Larger mirrors with a feedback inverter on the output node brought the spread down to about 10 ps rms, still far from the row.

The buffer now couples the ring nodes through MIM capacitors onto two self-biased inverters with a weak cross-coupled pair between their outputs, followed by restoring inverters and the spine driver. No stage slews on a mirrored current, so the edges follow the input crossing. The same mismatch runs, now over 16 seeds, give 2.45 ps rms per spacing with the pulse sources.
