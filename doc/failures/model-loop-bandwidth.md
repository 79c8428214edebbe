# Loop bandwidth and margin from the measured gain

The model bench run through signoff sim gives a crossover of 3.57 MHz and a phase margin of 45.7 degrees at tt at N = 16, 3.00 MHz and 46.3 degrees at ss_hot, and 2.63 MHz and 50.2 degrees at ff_cold, with the sampling delay included. The loop was designed for 2.5 MHz at tt, 1.8 to 3.3 MHz over the corners and at least 50 degrees. The ring's gain at the lock point is 332 MHz/V at tt against the 200 MHz/V that the filter was sized for, while Icp (99.6 uA) and R (12.0 kOhm) still hold their first values, so the crossover scales up with the gain and the zero sits relatively lower.

The lock time is not at risk (10.27 to 10.67 us against 16 us), but a ringing loop holds the lock window less well at ff_cold, where the window edge is 0.50 ns. The fix belongs to the pump and the filter: bring Icp times R down by about 30 % at tt and raise C1 to keep the zero near a quarter of the crossover, then read the crossover and margin again from this bench at every corner.

The fix applied: Icp is now 75 uA (15 pump units for the four-unit input diode), C1 30 pF and C2 0.8 pF, with R kept at 12 kOhm. A sweep of the loop model's linear analysis over the model bench's tt and ss_hot parameter files of the re-sized ring, with the filter and pump figures scaled to the candidate values, gave 3.16 MHz and 55.9 degrees at tt and 3.00 MHz and 54.3 degrees at ss_hot. The ff_cold file of the earlier ring gave 2.05 MHz and 60.3 degrees. The crossover at tt sits above 2.5 MHz because ff_cold carries about 0.62 of tt's loop gain, so 2.5 MHz at tt would leave ff_cold near 1.5 MHz. The CI run of the model bench prints the figures of the blocks as they now are.
