# Divider ring stuck in an illegal loop

The divider's Johnson ring had no way out of a state that reset does not give. A ring put into 10101010 at N = 10 or 14 ran a loop of two input cycles, and 11001100 at N = 12 a loop of four, and a cycle-level model of the ring also found loops of N cycles with two or three output edges at every ratio. Reset clears the ring, but nothing cleared it while it ran.

`benches/studies/divider_illegal.sp` starts three dividers running in those states, with their select latched, and reads their periods over 75 ns at 800 MHz. On the schematic at tt the plain ring gave periods of 2, 4 and 2 input cycles at N = 10, 12 and 14 to the end of the run.

Stage 3 now goes high only while stages 1 and 2 are both high, and stage 5 goes low only while stages 4 and 1 are both low. Legal states obey both rules, so normal counting is unchanged. The same bench then gave periods of exactly 10, 12 and 14 input cycles at tt. The last short period ended 10.2 ns into the run at N = 12 and 9.0 ns at N = 14, and none came at N = 10. The model reaches the legal cycle within 13 input cycles from any of the 256 states at every ratio.
