# Loop bench fit misread the divider, and its pause came too early

The first fit deck enabled the divider at 30 ns and stepped vctrl at 60 ns. The second divided edge came at 72 ns, after the step, so the ring period measured at vmid did not hold for it and the bench read 15.69 ring periods between the first two divided edges. The divider is now enabled at 25 ns and the first step waits until 75 ns, so both divided edges fall in the vmid window, and the fit measures its divided edges only before the step.

The first transistor segment then stopped with "the second divided edge came at 61.81 ns, not in the 62.88 to 64.88 ns that the fit expects". The number of ring edges from the divider's enable to its first edge is fixed, but where the enable falls within a ring period is not, so the first edge can come up to one ring period early. The pause now waits two ring periods past the expected edge, and the check allows two ring periods either side.
