# Phase buffers drew their full bias while the ring was stopped

The self-biased input inverters of the phase buffer sit at their own trip point whenever the ring is stopped, so they draw their short-circuit current through idle, precharge and every recalibration, and the spine driver holds out near the rail that the trip point happens to give. With the ring's converter disabled and the buffers running, the phases bench at tt measured 4932 uA from the eight buffers (more than the 2929 uA they draw while running at 800 MHz) and out at 1.70 V into the lanes.

The buffer now has an enable. While en is low, transmission gates open both feedback paths, ga is pulled to vss and gb to vdd, so both input inverters sit at a rail and the latch holds ca high and cb low, which puts out and tap low. The top level drives en from osc_en_d. The same bench then measured 0.035 uA from the eight buffers with out and tap below 1 uV, and 0.045 uA with the present, wider drivers (tt, schematic).

A first attempt placed the transmission gates between the resistors and the gates instead of between the resistors and the inverter outputs. With mismatch off, the ring then ran 3.4 to 5.1 % slow at the same band and vctrl, and by a different amount from run to run, so that placement was dropped.
