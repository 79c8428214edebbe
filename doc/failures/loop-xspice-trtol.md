# XSPICE devices reset the truncation tolerance

The loop deck set `.option trtol=20`, but every deck that holds an XSPICE device (the logic's d_cosim instance and its bridges) ran at a truncation tolerance of 1. ngspice lowers trtol to 1 whenever the circuit holds an `A` device and says so in one log line ("Reducing trtol to 1 for xspice 'A' devices"), which nobody had read. The whole transistor loop therefore took about 160 time steps an output cycle, and the 77 minutes that it needed at tt came mostly from that.

A 60 ns test of the whole top netlist at tt, with the ring running and every control static, showed the effect alone. Without any XSPICE device it took 1628 time points and 61 s. With one adc_bridge on a static input it took 11027 time points (about 7 ps a step) and 201 s. With `set xtrtol=20` in the control section, ngspice reported "Override trtol to 20 for xspice 'A' devices" and the same deck took 1612 time points and 36 s.

Every deck with the logic in cosimulation now sets `xtrtol` to the same 20 as `trtol`, so the decks with and without the logic use one step control. With it the whole transistor loop runs at about 0.9 s of CPU a nanosecond at tt once the ring runs, against about 5 s before.
