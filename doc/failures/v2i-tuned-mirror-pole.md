# Tuned mirror at L = 1 um slowed the converter

Moving the converter's tuned mirror from L = 0.5 um to L = 1 um, at the same W/L, multiplied its gate area by four. An AC run of the converter into the ring's master at tt put the pole of the tuned path at 18.2 MHz at vmid and 7.9 MHz at vctrl = 0.70 V, against 44.5 and 25.4 MHz at L = 0.5 um. That pole lies in the loop's path, and at the 2.5 MHz crossover it would add about 8 degrees of lag at vmid and 18 degrees at 0.70 V, against 3 and 6 degrees. The tuned mirror stays at L = 0.5 um. Its mismatch only scales the converter's gain, which the loop absorbs, and the fixed minimum, which carries most of the tail current, keeps its filtered L = 1 um mirror.
