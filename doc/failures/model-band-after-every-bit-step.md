# A band read right after a step of every bit is off by up to 1 %

Band 15 at ff_cold read 732.8 MHz at vmid in the model bench at commit 830c3e5 and 726.1 MHz at commit 078e4b5, 0.9 % apart, while every other measured band of the same runs moved by 0.26 % at most. In the search's staircase band 15 follows band 16, so all five band bits switch at once (10000 to 01111). Each bit drives a bank section of its own weight through its own driver, so the bits do not settle together and the ring runs for a moment on other words. Its period then takes longer to settle than the two or three periods that the bench reads, as the periods of that segment in both runs show. In the run at commit 830c3e5 the same segment read 0.5 % faster over its first two periods than over all three, and the read moved again when the band's dwell changed to exactly two periods. The period interpolated between bands 14 and 16 gives 727.9 MHz.

No fix is made here, because the picks do not change: band 15 stays below the count of N = 15 in both runs, the search can leave band 15 or 16 at N = 15 in both, and the model locks on band 16. The step from band 16 to 15 is the only one of all five bits. Steps of four bits, as from band 24 to 23 or from 8 to 7, were not examined. A settling band ahead of such a step, as the table already uses after band 31, or one more skipped period there, would remove the error at about one ring period of CPU a step.
