# Ring bench's temperature reach taken over a bend

The first version of the temperature reach ran the preset band at a quarter, half and all of the way to the far end of the range, and interpolated linearly between the last point that held 800 MHz and the first that did not. At ff_cold (schematic, `signoff sim` at commit cbadb9e) band 17 at vctrl = 0.40 V ran at 719.6, 713.8, 727.0 and 844.3 MHz at -40, 1.25, 42.5 and 125 C. Its drift is nearly flat up to 42.5 C and steep above, so the 82.5 K chord between the last two points put the crossing at 93.9 C and reach_warming_k at 133.87 K.

The deck then ran one more point at the crossing that the chord gives, and the tool interpolates over the shortest bracket. With one extra point (commit 8d6c131) the point at 93.87 C at ff_cold ran at 795.5 MHz, still below 800 MHz, and reach_warming_k became 136.75 K. Against runs at commit 19ec401, the one extra point moved reach_cooling_k at ss_hot from 68.29 to 67.77 K and reach_warming_k at tt from 44.67 to 44.64 K. At ff_cold moved to 125 C (commit 8d6c131) the preset band 12 at 1.30 V ran at 744.1, 812.3, 834.1 and 875.7 MHz at -40, 11.24, 42.5 and 83.75 C, so one extra point still left a 51 K bracket across a bend there. A second point at 1.98 C (commit 204db02) ran at 807.9 MHz and left a 42 K bracket, whose chord gave 128.19 K although the band's slope just above 2 C was a third of the chord's. The deck now runs up to three extra points and halves the margins of a bracket end that has been kept twice in a row (the Illinois rule), so that the third point moves well into such a bracket. At commit 493d30e the third point at ff_cold moved to 125 C fell at -7.23 C and ran at 798.6 MHz, which left a 9.2 K bracket and gave reach_cooling_k = 130.86 K. The other runs kept their figures, because their next point would have fallen within 1 K of a bracket end.
