# Ring tails left saturation at high current

The first ring's tails (32 um at L = 0.5 um) and master (8 um, diode-connected) carried 3.52 times the master at tt and 3.37 at ss_hot at vmid, and 3.21 at tt at vctrl = 1.30 V, against the four of their sizes. A band-31 point at tt showed the master's drain at 0.93 V while each tail node moved between 0.13 and 0.52 V over a cycle (0.10 to 0.40 V at 1.30 V), so the tails spent much of every cycle below saturation. Matching the master's drain to the average tail node alone did not bring the ratio back to four: with the drain matched, the ratio stayed near 3.85, because the tail current is not linear in its drain voltage over the swing.

Three changes together hold the ratio within a few percent of four. The tails are 128 um at L = 1 um, which keeps them nearer saturation, the loads are wider (28 um diode, 21 um cross-coupled), which lifts the low level and with it the tail node, and the master's drain is held near the tail-node level by a cascode with its gate at vdd. The master is 31 um, against the 32 um of an exact quarter, to take out the remaining average error.
