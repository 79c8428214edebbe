# Phase buffer output stuck high at a mismatch sample

In the sixteen-sample run of the phases bench at tt with the first buffer sizes (cross-coupled pair 0.42 um and 0.84 um, restoring inverters 2 um and 4 um, first driver 3 um and 6 um), sample 15 gave no figure. Output 7 stayed at 1.80 V for the whole 66 ns run while its ring nodes swung by 1 V either way, so the measurement found no rising edge of phase 7 and refused the run. The other fifteen tt samples toggled every output.

The run kept only the outputs and the ring nodes, so the buffer's inner nodes were not seen and the cause is not known. The input stage of that buffer held a static state against the coupled ring swing, which a self-biased inverter with a minimum-size cross-coupled pair should not be able to do. None of the 48 samples of the run with the wider pair (1 um and 2 um), restoring inverters and first driver showed it, and the buffer was returned to those sizes. The case is not closed: a run that saves the inner nodes of the stuck buffer at that sample is still needed.

The cross-coupled pair was removed at commit 039b5cf. Every output toggled in all 48 samples of the row's run at that commit.
