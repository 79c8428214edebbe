# Transistor segment's operating point fails with KLU

After the ring's re-bias (lvt loads and pair, a replica reference and the converter's copy at vmid) the loop bench's transistor segment at ss_hot and ff_cold spent over ten minutes of CPU in its operating point: dynamic and true gmin stepping and source stepping failed, and the transient op that ngspice falls back to stopped with "timestep too small" after 7.5 minutes. At tt source stepping still converged. The ring, phases and model benches, which run the same bias, converter, ring and buffers from their own supplies, found their operating points at every point.

## What it was not

Runs of the segment deck that the bench wrote at ss_hot, stopped after its operating point (plain ngspice, one core, schematic):

| Change | Operating point |
|---|---|
| none | transient op, not finished in 10 minutes |
| nodesets on the bias block's new nodes at their tt values | failed after 7.5 minutes |
| no initial condition on p0 and p4 | transient op, not finished in 3.3 minutes |
| p0 and p4 started at 0.75 and 0.6 of vdd | failed after 45 s |
| more iterations and gmin and source steps | failed after 2.9 minutes |
| the default sparse solver in place of KLU | dynamic gmin stepping converged, 10.8 s in all |

## Fix

The segment's deck leaves out the `klu` option and keeps ngspice's default sparse solver. The whole segment at ss_hot then took 196 s of CPU in plain ngspice, against 173 s for the segment with KLU on the previous ring in the CI run at commit 9418d19. The other loop decks keep KLU.
