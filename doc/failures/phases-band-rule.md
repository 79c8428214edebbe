# Phases bench ran a band that the loop never uses

The first phases bench bisected the band in four decisions and then tuned vctrl by secant steps on the fifth word it reached, which it never tested. At tt it ran band 29 at 0.73 V, where the loop locks on band 28 near 0.86 V, and at ss_hot band 31 at 0.49 V, where the converter is nearly off and the tail current is about 19 % below the loop's. Its secant could also clamp vctrl at 0.35 V and accept a frequency up to 2 % from 800 MHz.

The bench now follows the logic's rule: decisions at word 16 with steps 8, 4, 2 and 1, then a fifth decision that lowers the word by one if fast, all at vmid, where fast means that 64 divided cycles at N = 16 count more than 64 reference periods (at least 812.5 MHz). It reads vmid from the bias, starts the vctrl search there, and stops with no figures when vctrl would leave 0.40 to 1.30 V or the search does not come within 0.15 % in six steps. The measurement then refuses a run whose outputs are more than 0.5 % from 800 MHz.
