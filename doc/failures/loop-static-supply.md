# Power measurement refused the control drivers' supply

The first whole transistor loop at tt asked the measurement for the power of every supply group, the control drivers included. `slarix-measure` stopped with "supply 'v(vdd_logic)' delivers no power in the window", because the kit buffers that carry the logic's outputs are static in lock and draw only leakage, which rounds to zero. The measurement is right to refuse a supply that delivers no power, since that is what a swapped current sign or a wrong column looks like.

The loop bench now leaves the control drivers out of the power figures. The logic's own power is the flow's figure, which the locked goal adds to the loop's. The figures of that run were taken from its waveform file with the same measurement and the same arguments less that supply.

The same run also stopped at the end on the lock flag's measure, which cannot rise within the 35 cycles that the run covers, since lock needs 64 in-window cycles. The bench now lists that measure as one that may fail.
