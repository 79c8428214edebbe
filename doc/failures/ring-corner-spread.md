# Ring frequency spread over its five points

With the beta multiplier's bias, band 16 at vmid ran at 204.8 MHz at ss, 1.71 V and -40 C and at 934.2 MHz at ff, 1.89 V and 125 C, a spread of 4.56 times against a bank ratio of about 3.7. Band 31 at vmid at the slow point (581.8 MHz) was slower than band 0 at vmid at the fast point (585.0 MHz), so no band word could bracket 500 to 800 MHz at both, and the eight ring rows at the two points failed.

## Cause

Three terms multiplied. The fixed tail current went as 1/(mobility R squared) and fell 30 % from the CI corners to ss and -40 C. The swing, the diode load's source-gate voltage, carried the standard pfet's threshold, which grows by about 0.3 V from ff and 125 C to ss and -40 C. And at ss, 1.71 V and -40 C the swing and the pair's gate-source voltage left the tails in triode.

## Fix

The fixed tail current is now the source-gate voltage of a replica of the diode load over a res_high_po resistor, so a cell's delay goes as R times C. The loads and the pair are low-threshold devices, and the converter's tuned current is cancelled at vmid by a copy of its input stage with vmid on its gate. The attempts, each on the study deck `benches/studies/ring_quick.sp` at the five points (schematic, frequencies about 1 % above the ring bench's):

| Step | Change | Band 31 at vmid, slowest point | Band 0 at vmid, fastest point | Ratio (at least 1.94 with the margin for extraction) |
|---|---|---|---|---|
| 0 | beta multiplier's bias, standard loads | 581.8 MHz (ss, -40 C) | 585.0 MHz (ff, 125 C) | 0.99 |
| 1 | replica reference (36 kOhm), lvt loads 24 and 18 um, lvt converter over 45 kOhm with its copy at vmid | 820.7 MHz (ss_hot) | 410.7 MHz (ff_cold) | 2.00 |
| 2 | reference 31 kOhm, converter 20 kOhm | 900.8 MHz (ss_hot) | 466.2 MHz (ff_cold) | 1.93 |
| 3 | lvt pair, bank units 2.45 to 2.8 um | 928.0 MHz (ss_hot) | 400.7 MHz (ff_cold) | 2.32 |
| 4 | reference 26 kOhm, converter 14.9 kOhm | 1020.3 MHz (ss_hot) | 458.9 MHz (ff_cold) | 2.22 |
| 5 | loads 32 and 24 um, tail 160 um, converter 7.9 kOhm | 973.9 MHz (ss_hot) | 471.9 MHz (ff_cold) | 2.06 |
| 6 | converter 6.0 kOhm, 5 uA of the beta multiplier in the bias, reference 29 kOhm | 976.4 MHz (ss_hot) | 457.3 MHz (ff_cold) | 2.14 |

Step 4 failed band_tuning at ss and -40 C (the note on the top bands' tuning there), which steps 5 and 6 mend. The wider loads of step 5 cut the bank ratio and with it the ratio of the table, and the beta multiplier's share of step 6, whose current rises where the resistor's falls, gave part of it back. After step 6 the master went to an exact quarter of a tail (40 um) and the reference to about 28 kOhm, and the ring bench through `signoff sim` at commit f661109 met every ring row at the five points (the ring guide, section Results).
