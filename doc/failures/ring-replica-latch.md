# Replica-biased master latched off

The first attempt at holding the master's drain at the tail-node level used a low-voltage cascode over the master, with the cascode's gate at the drain of a replica load. The replica load was a quarter-size PMOS diode whose current came from an NFET sink driven by the master's gate (`itail`). A transient at ss_hot and ff_cold, band 31, showed `itail` at the supply and 1.6 to 6.6 uA in the master, with the tails fully on and the ring near 1.35 GHz at every vctrl. A rising `itail` turned the sink on harder, which pulled the cascode's gate down and cut the master's current, so `itail` rose further. That positive loop had more gain than the master's own feedback, and the circuit settled at the wrong state from the operating point.

The cascode's gate now sits at vdd, with the cascode narrow (2 um at L = 0.15 um) so that its gate-source drop brings the master's drain down to the tail-node level. Nothing in its bias depends on `itail`, so there is one operating point.
