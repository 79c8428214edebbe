# Transistor segment failed its first steps on one supply

The first transistor segment with every block on one supply stopped at once with "Timestep too small; time = 2.8125e-12" at tt. Its supply was a source at the corner's vdd through 0.1 ohm and 1 nH to the on-chip node, with 500 pF of decoupling in series with 0.5 ohm to ground, and each block group was fed from the on-chip node through its own 0 V source. At 2.7 ps the on-chip node flipped between two values 3.8 uV apart on every retry while the step fell to 1e-22 s, and ngspice named the branch currents of the ideal control and reference sources, or the source of an hvt pfet in a control driver, as the trouble.

## Cause

The control lines and the reference were ideal sources at the corner's vdd, while the package resistance left the on-chip supply about 0.9 mV below it, so every high control input sat 0.9 mV above the supply of the kit buffer that it drives. Copies of the first 3 ns, run at tt with the configuration's `.spiceinit`, showed it:

| Supply of the copy | Control and reference high level | First 3 ns |
|---|---|---|
| one ideal source a group, as the fit decks have | corner vdd | ran, 65 time points |
| 0.1 ohm | corner vdd | stopped at 0.6 ps |
| 0.1 ohm, 1 pF on the on-chip node | corner vdd | stopped at 1.2 ps |
| 0.1 ohm and 1 nH, 500 pF with 0.5 ohm, either order | corner vdd | stopped at 2.4 to 2.7 ps |
| 0.1 ohm and 1 nH, no decoupling | corner vdd | ran, 65 time points |
| 0.1 ohm and 1 nH, 50 pF or 500 pF straight to ground | corner vdd | ran, 111 and 128 time points |
| 0.1 ohm | on-chip supply | ran, 66 time points |

The inductance only hid the fault, because it holds the on-chip node's current through the first femtosecond steps.

## Fix

The segment now takes every high control level from the on-chip supply through a 0 V source, and the divider enable, the pump enable and the reference from behavioural sources that scale a 0 to 1 waveform by the on-chip supply, as the logic and the reference's driver on the same supply would give them.

## Decoupling left out, and the resistance

Every copy with decoupling on the on-chip node took about twice the time points of the others, and the whole segment at tt with 1 nH and 500 pF, run outside sign-off on a loaded machine, had taken 1123 s of CPU when it was stopped short of its end, against 432 s for the segment on ideal supplies in the CI run at commit d832943. The inductance without decoupling would put the buffers' 800 MHz current through 1 nH. The segment therefore takes the supply as the package resistance alone.

With 0.1 ohm (two bond wires a side) the ff_cold segment through `signoff sim` at commit b218547 had taken 1783 s of CPU when it was stopped short of its 288 ns, against 696 s for the whole 337 ns segment on ideal supplies in the CI run. Copies of its first 40 ns, run side by side at ff_cold:

| Supply | Step cap | CPU | Time points |
|---|---|---|---|
| one ideal source a group | 20 ps | 126 s | 2012 |
| 0.1 ohm | 20 ps | over 210 s, stopped | not finished |
| 0.1 ohm | 15 ps | over 210 s, stopped | not finished |
| 0.02 ohm | 20 ps | 122 s | 2012 |

The cause was not traced. The segment now uses 0.02 ohm, the chip's analog supply on ten bond wires a side. Near 50 MHz a package's inductance against on-chip decoupling gives a few tenths of an ohm, so the segment's spur is no bound on the share that supply ripple adds.

## Operating point at ss_hot through 0.02 ohm

In the clean-clone CI run of 2026-12-21 at commit c544459 the ss_hot segment through 0.02 ohm had taken more than 48 minutes of CPU (against 320 s for the whole segment on ideal supplies at commit d832943), while tt and ff_cold took 615 s and 752 s. Copies of its first 30 ns, run outside sign-off with the configuration's `.spiceinit`, showed that the time goes to the transient's operating point:

| Supply of the copy | Operating point | CPU |
|---|---|---|
| one ideal source, every block through its 0 V sense source | converged after gmin stepping, then 30 ns in 37 s of analysis | 108 s |
| 0.02 ohm | not converged after 3.5 minutes, stopped | over 210 s |
| 0.02 ohm with a nodeset of the on-chip node at vdd | not converged after 4 minutes, stopped | over 240 s |
| a behavioural conductance of 1e6 S at the operating point and 0.02 ohm after it | not converged after 2.5 minutes, stopped | over 150 s |
| 0.02 ohm with 3.2 nH beside it, so that the operating point sees a short | failed (the pump's steering sources above the supply) | 123 s |

The cause was not traced. The segment now takes the one supply as an ideal source, with every block on its node through its 0 V sense source, so the power and each block's share are read as before, but the spur holds no ripple from a source impedance. That stands open in the open items.
