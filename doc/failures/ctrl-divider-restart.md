# Divider restart at loop closure

The behavioural loop from reset (`benches/behav_loop.sp`, behavioural blocks around the RTL) first used a divide-by-16 ripple counter cleared while `div_en` was low, so its first rising edge came 16 input cycles after release. At closure vctrl jumped from 0.85 V to 1.86 V and the divided edge sat 7 ns behind the reference edge before the loop pulled it back.

The band search had left the ring about 0.2 % fast, so the first divided edge arrived about 1 ns before the next reference edge. The PFD still held the up state set by the reference edge of the cycle in which the divider was held. The early divided edge cleared that state, the following reference edge set up again, and each up pulse then lasted until the next divided edge, nearly a full reference period.

The counter is now preset to its terminal count while `div_en` is low, so its first rising edge comes on the first input edge after release and pairs with the releasing reference edge. The closure then starts with a phase error of about 1 ns and vctrl peaks at 0.92 V. The logic also keeps the pump off for the one cycle after the release. The transistor divider needs the same first-edge timing.
