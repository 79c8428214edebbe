# Detector a cycle behind at loop closure

The first detector had no enable. While the logic held the divider in its closing state, the reference edges kept setting up, and nothing reset it because no divided edge came. When the first divided edge after the restart arrived ahead of the next reference edge, it only cleared that stale up state. The reference edge then set up again, and up stayed high until the following divided edge, nearly a whole reference period later.

`benches/closure.sp` shows it on the schematic at tt with the reset gate's en input tied high (the patch `tests/faults/pfd_closure_live.patch`). The first divided edge led the reference by 3.62 ns, yet up was high for 27.2 ns from the release to 5 ns after the next reference edge, and for 17.1 ns in the reference cycle after that.

The reset gate is now an a21boi_1 that also requests the reset while en is low, and en is wired to div_en_d. The detector is therefore clear when the divider restarts, and the first divided edge pairs with the next reference edge whichever comes first. The same bench then gives a first net dn time of 3.613 ns against the 3.617 ns lead and no up time longer than the 0.72 ns reset pulse.
