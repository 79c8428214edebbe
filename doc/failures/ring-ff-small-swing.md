# Ring stuck in a small-swing mode at ff_cold

With the cross-coupled loads at half the diode width (8 um beside 16 um), the first ring bench at ff_cold gave 1869 MHz in band 31 and about 600 MHz in band 0, where an earlier run of the same ring had given 447 MHz, and the frequency fell as vctrl rose. A sweep of an ideal master current from 130 to 200 uA in band 0 left the frequency between 568 and 600 MHz, with the nodes swinging only 0.4 to 0.55 V. The strong fast-corner PMOS loads left each cell with too little gain, so the pair never steered its whole tail and the ring settled in a near-sinusoidal mode set by the loads, not by the tail current. The cross-coupled loads are now 12 um, which gives full switching at ff_cold (band 0 from 361 to 396 MHz for 180 to 230 uA). The cell is slower for the same current, so the converter's fixed and tuned mirrors were raised by about 20 %.
