# Ring bench wrote the master's current as one value

The waveform files of the ring bench up to commit 830c3e5 held one value of the master's drain current (`@m.xring.xmaster.msky130_fd_pr__nfet_01v8[id]`) in every row, for instance 399.081 uA in all 1454 rows of the first transient at tt and 1.30 V. That value was the current at the end of the transient, when `wrdata` ran, so the figures master_current_vmid_ua and master_current_1v30_ua, and the tail ratios taken from them, came from the last band of the transient and not from band 31's window. The frequencies, the ring's supply current and the tail node were not affected.

In the runs of commit 830c3e5 this held for every file but one, the first transient at ff_cold moved to 125 C, whose 1.30 V figures therefore did not move. Short plain ngspice runs of the deck's control section at tt (schematic) wrote it properly in a run without the first look, and in every transient once `save` was given again just before it. The deck now gives `save` before every transient.

Through `signoff sim` at commit e40f6cc (schematic), against the runs of commit 830c3e5 at the same corners, band 31's window read:

| Corner | master_current_vmid_ua | master_current_1v30_ua | tail_ratio_vmid | tail_ratio_1v30 |
|---|---|---|---|---|
| tt | 257.9 to 258.7 | 399.1 to 403.7 | 4.020 to 4.007 | 3.897 to 3.852 |
| ss_hot | 259.5 to 259.2 | 384.9 to 386.4 | 3.984 to 3.988 | 3.996 to 3.981 |
| ff_cold | 276.9 to 276.7 | 437.9 to 442.2 | 4.033 to 4.036 | 4.006 to 3.967 |
| ss_hot at -40 C | 173.8 to 170.2 | 307.6 to 311.2 | 3.776 to 3.858 | 3.661 to 3.620 |
| ff_cold at 125 C | 396.2 to 398.0 | 537.2 to 537.2 | 4.126 to 4.107 | 4.092 to 4.092 |

The old figures therefore differed from band 31's own window by up to 2.2 % (ss_hot at -40 C, vmid). The frequencies of every band stayed within 0.18 % in the same runs, for the reasons given in the note on the ring bench over its CPU target at ss and -40 C.
