# Loop decks' operating point fails at ss_hot and ff_cold

After the ring's re-bias the loop bench's transistor segment at ss_hot and ff_cold spent over ten minutes of CPU in its operating point: dynamic and true gmin stepping and source stepping failed, and the transient op that ngspice falls back to stopped with "timestep too small" after 7.5 minutes. At tt source stepping still converged. Once the phase buffers drove their output node from both sides, the fit decks at ff_cold failed the same way. The ring, phases and model benches, which run the same bias, converter, ring and buffers from their own supplies without the rest of the top netlist, found their operating points at every point.

## What it was not

Runs of the decks that the bench wrote, stopped after their operating point (plain ngspice, one core, schematic):

| Deck and change | Operating point |
|---|---|
| segment at ss_hot, none | transient op, not finished in 10 minutes |
| segment at ss_hot, nodesets on the bias block's new nodes | failed after 7.5 minutes |
| segment at ss_hot, no initial condition on p0 and p4 | transient op, not finished in 3.3 minutes |
| segment at ss_hot, more iterations and gmin and source steps | failed after 2.9 minutes |
| segment at ss_hot, the default sparse solver in place of KLU | dynamic gmin stepping converged, 10.8 s in all |
| fit at ff_cold, nodesets at mid-rail on every node of every buffer's input stage | not finished in 2.5 minutes |
| fit at ff_cold, a minimum-size cross-coupled pair added to the buffer | not finished in 2.5 minutes |
| fit at ff_cold, the buffer of commit e4c627d | dynamic gmin stepping converged, 13.6 s in all |
| fit at ff_cold, `rshunt = 1e10` | dynamic gmin stepping converged, 12.4 s in all |
| segment at ss_hot, KLU with `rshunt = 1e10` | dynamic gmin stepping converged, 7.0 s in all |

## Cause

Each phase buffer's input gates have no DC path but their 66 kohm feedback resistors through transmission gates, behind 72 fF coupling capacitors. In the whole top netlist, with the divider and the rest of the loop, Newton's steps from the first guess did not converge at those nearly floating nodes, and the stepping methods that ngspice tries did not help. The buffer with a cross-coupled pair between its two sides was easier, because the pair tied the sides into one latch.

## Fix

Every deck of the loop bench sets `rshunt = 1e10`, which puts 10 Gohm from every node to ground. That moves a gate biased through 66 kohm by about 6 uV and leaves every other node with a few tenths of a nanoampere. The segment first went to the sparse solver, which took 196 s of CPU for the segment at ss_hot against 173 s with KLU on the previous ring, and went back to KLU with the shunt.
