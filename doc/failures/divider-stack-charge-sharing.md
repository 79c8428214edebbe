# Charge sharing in the TSPC input stacks

A short deck at 300 MHz, tt, select 0 gave 9 input cycles per output cycle, while the same deck at 800 MHz gave 10.

The waveforms showed node x of the first ring flip-flop rising to 0.86 V in the high half of the clock, right after its tap inputs fell. The clock PMOS sat at the supply end of the pull-up stack, so the stack's inner nodes stayed charged, and when the input PMOS turned on they shared that charge onto x. Stage 2 was still evaluating and took the new value one cycle early. At 800 MHz the high half ended before stage 2 had discharged, which hid the fault. The plain input stage of the other ring stages showed the same effect at 0.55 V, below the threshold.

The clock PMOS now sits next to x in all three input stages, so the inner nodes are cut off from x while the clock is high. The 300 MHz deck then gave 10 again, and the 800 MHz and 2 GHz decks were unchanged.
