# First output cycle of a 2/3-cell divider

The divider was first planned as a chain of four 2/3 cells with range extension. Before any circuit was drawn, a cycle-level model of that chain (a short script run once, not kept in the project) was used to pick the reset state, because the loop closes with the divider restarted on a reference edge and needs the first output edge exactly N input cycles after the start.

The model gave the right ratios from 10 to 17, but no reset state gave that first edge. A search over all 4096 states of the four cells found none even for the ratios 10 to 15 alone, because the chain's state at its terminal count depends on the ratio. Only a reset value that followed the select for each cell would have worked, and the cells after the first run on rippled clocks that stay high in reset for some of those values.

The divider is now a Johnson ring on one clock with a fixed all-zero reset and a started flag that holds the output low through the first ring cycle. The same model, rewritten for the ring, gave the first output edge N cycles after the first counted input edge for every select, and a select change never produced a period other than the old or the new ratio.
