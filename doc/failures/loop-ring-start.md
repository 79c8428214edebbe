# Ring did not start in the loop deck

The first loop deck enabled the ring through osc_en with nothing else to start it. A test deck with the top netlist, the ring enabled by a ramp on osc_en and no initial condition ran 60 ns with 89 time steps and no oscillation, because every ring node pair saw the same load and ngspice's devices are silent. The tail current came up, both sides of each cell fell together and the ring stayed at its balanced point.

A real ring starts from device noise. The loop deck now injects a 20 uA current pulse of 200 ps between ring nodes p4 and p0, 5 ns after osc_en rises, and says in a comment that it stands in for device noise only. The band measurement decks start the ring from an initial condition on p0 and p4 instead.
