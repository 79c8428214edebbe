# Buffer noise deck found node c near a rail

With the phase buffer that drives node c from both sides (the a side through one inverter and the b side through two), the model bench failed at ss_hot: "phase buffer node c at 0.284 V in its operating point, away from its switching bias" (`signoff sim` at commit cc3a510, schematic). At tt and ff_cold c stayed inside 0.35 to 0.65 of the supply, but not at its middle.

## Cause

The noise deck holds the buffer's inputs at the ring nodes' mean and lets both input gates self-bias. Each side then sits at its own trip point, and the restoring inverter and the join that drive c see inputs a few millivolts apart from their own trip points. Two inverter gains turn that into a node c far from half the supply, where the deck's noise is no longer that of a switching edge.

## Fix

The deck adds a noiseless current into gate ga, sweeps it over -2 to 2 uA and then 0.1 uA more finely, and runs the noise where c crosses half the supply. At ss_hot the current was -0.118 uA and c came to 0.855 V. The check on c stays, so a deck that cannot find that point still fails.
