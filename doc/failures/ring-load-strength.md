# Ring cells swung rail to rail with long-channel loads

The first ring cells had PMOS diode and cross-coupled loads of 4 um at L = 0.3 um and 1 mA tails. A transient at tt with an ideal tail current showed the nodes swinging from 0.1 V to 1.8 V and the ring running near 350 MHz with 100 fF on each node. The pfet_01v8 threshold is 0.7 V at L = 0.15 um and about 0.95 V at L = 0.3 um, so the loads could not carry the tail current within a normal swing and the tails fell into triode. The loads were moved to L = 0.15 um, with a 16 um diode beside an 8 um cross-coupled pair, which held the low level near 0.65 V at tt. The loads have been re-sized twice since (failure note "Ring stuck in a small-swing mode at ff_cold", and the ring's re-size), and `blocks/ring.spice` now has a 28 um diode beside a 21 um cross-coupled pair, both still at L = 0.15 um. The low level was not measured again for this note.
