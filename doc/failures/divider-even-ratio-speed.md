# Even ratios one cycle long at 2 GHz

The coarse frequency sweep of the divider bench at tt passed up to 1.75 GHz and failed at 2 GHz. The failing periods were 11, 13, 15 and 17 input cycles for selects 0, 2, 4 and 6, so every even ratio came out one cycle long while every odd ratio was right.

An even ratio puts the same ring stage on both taps. That stage then drove two pass gates, and each tap net carried three TSPC inputs with PMOS stacks of up to four (ring stage 1, the output flip-flop and the started flag). The feedback arrived after the next clock edge and stage 1 stayed high for one more cycle. With an odd ratio the earlier of the two taps sets the falling feedback a cycle ahead, which hid the delay.

The pass gates now drive one inverter each, and ring stage 1 and the output flip-flop take the inverted taps through NAND input stages with two-high pull-ups. The started flag no longer loads the taps. It is set from ring stage 8, which goes high in the first ring cycle after the feedback has gone low for every ratio.
