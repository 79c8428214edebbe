# Top bands tune over one step at ss and -40 C

With the converter over 14.9 kOhm, the ring bench at ss_hot moved to -40 C gave tuning_steps = 1.04 at band 29 against the 2.5 of the band_tuning row (`signoff sim` at the design of step 4 in the note on the ring's spread, schematic, 138 s of CPU). Band 29 reached 949.2 to 1031.1 MHz over 0.40 to 1.30 V, while the step to band 30 at vmid was 78.5 MHz.

## Cause

The binary bank's steps are largest at the top, about 8 % of the frequency there, and the top bands tuned over only 8.6 %. Two things kept the tuning small at that point. The converter's input device conducts little at vmid at ss and -40 C, so most of the range lies above vmid. And the ring's frequency rose only about 0.3 % for each percent of tail current, because the swing (the diode load's source-gate voltage) grew with the current and the tails dipped below saturation.

## Fix

The converter's resistor went to 6.0 kOhm, which gives the tails about 0.9 times the reference's current over the window at ss and -40 C. The diode and cross-coupled loads went to 32 and 24 um and the tails to 160 um, so the swing grows less with the current and the tail node sits higher. The ring bench at commit f661109 gives tuning_steps = 3.30 at band 27 at ss and -40 C, and 6.99 to 11.0 at the other four points.
