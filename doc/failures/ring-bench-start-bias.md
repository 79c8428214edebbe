# Ring bench read the fast bands low while the ring was still starting

The ring bench up to commit a6fbb13 ran every band and vctrl point from its own operating point, with p0 and p4 set to 1.6 V and 1.0 V, and averaged the periods from the second rising crossing to the end of a window of about nine periods. At tt the periods of band 31 at vmid fell from 0.991 to 0.966 ns over that window (`signoff sim`, schematic), so the figure of 1032.2 MHz was an average over the ring's start. Two plain ngspice runs of the same point outside sign-off (schematic) settled near 0.961 ns, or 1041 MHz: one from its operating point with a differential kick of about 1 fC and 8 ps steps, which held 0.9606 ns from the 15th period to the 25th, and one with 4 ps steps that was still falling at 0.9630 ns after seven periods. The old figures of the top bands were therefore about 0.85 % low, and those of band 0 about 0.1 % low, where the ring settles in a few periods.

Two things slowed the start. The initial condition moved the common mode of p0 and p4 by about 0.4 V, which charged the input coupling of phase buffers 0 and 4 away from their bias. With a kick that has no common-mode part, the ring still took 12 to 15 periods at band 31 to settle within 0.01 %, with or without a 25 times larger kick, so the rest is the ring's own settling after it starts to draw its running current.

The bench now starts each vctrl point once, with the differential kick, and changes the band in the running transient. A band's period is taken only once two successive periods agree within 0.03 %, so the start and the disturbance of each band change are left out. The figures of the top bands moved up by up to 1.0 % and those of band 0 by under 0.15 % (the Results section of "Ring oscillator and V-to-I converter" gives both).
