# Mismatch run compared two different samples

A first 16-seed mismatch run of the pump's static sweeps at tt (the kit's mismatch switch on, `rndseed` 1 to 16) gave a worst `mismatch_pct` of 8 %. The operating point of the worst seed showed the up and down currents within 0.1 % of each other.

The bench set the held switch with `alterparam` and `reset` between the up sweep and the down sweep. In plain ngspice a `reset` parses the circuit again and draws new mismatch, so each figure compared the up current of one sample with the down current of another.

The bench now sets the drive sources with `alter`, which keeps one sample for both sweeps and also removes the gmin stepping that each reparsed sweep needed. The same 16 seeds then gave a worst of 3.6 %, and 1.9 % after the pump's unit devices were made four times larger (PMOS 10/2, NMOS 5/4). With the replica at full size as well, the worst of the 16 seeds is 1.1 % at tt and 1.0 % at ss_hot and ff_cold.
