# Ring table measured at the wrong bands

The model bench chose the bands of its ring table from bands 31, 16 and 0 at vmid, with the period taken as linear in the band word between them. The ring's period falls less than linearly towards band 31, so that estimate read the upper bands up to 4.6 % slow at tt and 6.6 % at ss_hot and picked one or two bands too high. At tt (model bench run at commit a6fbb13) it picked bands 17, 19, 21, 23, 24, 26 and 27 for N = 10 to 16, and the measured table picked 22, 25 and 26 for N = 13, 15 and 16. At ss_hot six of the seven ratios moved, N = 12 by two bands. The bench only logged this, and took its Kvco at the estimate's band when the measured pick was missing from the table.

A second fault sat under the first. A band that runs between N times 50 MHz and one count above it (65/64 of that) counts 64 or 65 edges in its window, by the phase of the window, so the search can leave either that band or the one below it. The bench's rule took the upper band, while the loop model's search, run on the same table, left the lower band at N = 10, 11 and 12 at tt and at N = 16 at ss_hot. Those bands were not in the table, so the model locked on bands interpolated between measured ones, band 16 at tt between bands 0 and 17.

The bench now measures at vmid, after bands 31, 16 and 0, every band that the estimate lets the search leave and the band above it, and repeats until every possible band and the band above it are measured, which took one run after the first at each corner at commit 50211e7. The table holds both possible bands of every ratio, and the bench fails when every band counts fast, when the table lacks a band that it lets the search leave, when the table's picks differ from those that chose its bands, and when the model's search leaves a band outside them.
