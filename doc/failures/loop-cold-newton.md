# Newton failures at ff_cold

The first split run at ff_cold took about 14 minutes of CPU for the fit alone, against under 3 at tt, and the whole top netlist ran about 6 times slower there once the ring started. In a 40 ns run of the fit deck at ff_cold ngspice took 2630 time points and 51019 Newton iterations, of which 628 points were rejected, against 1032 points and 6400 iterations at tt. Each rejected point had run to ngspice's floor of 100 iterations before the step was cut by 8, and the short steps after it made the extra points.

The failures come from the phase buffers. Their restore, drive and tap inverters are full-swing stages of L = 0.15 nfets, driven by the slow, sine-like edges of the self-biased first stage. With trtol at 20 the step grows to a few hundred ps across such an edge, and from the old solution (output high) Newton must reach an output near 0 V. At -40 C the kit's short nfet does not get there: one nfet of W = 2 um with a 5 kOhm pull-up fails plain Newton at -40 C and -20 C in both ff and tt, and converges at 0 C and above or with L = 0.5 um. In a copy of its model card the failure follows the mobility's temperature exponent (it went away with ute of 0 or -0.5), so the high mobility at -40 C is the trigger. The BSIM4 parameter warnings that the ff cards print are not the cause, because they also appear at ff and 27 C, where the runs are quick.

Below 0 C the decks that run the ring on transistors now cap the time step at 15 ps. The 40 ns fit deck then took 2678 points with none rejected, 14396 iterations and 89 s against 271 s. The ring frequency moved from 789.8 to 785.1 MHz. Runs with caps of 5 and 10 ps gave 785.4 to 785.6 MHz, so the capped run is the closer one and the uncapped run was 0.6 % off. At tt the uncapped run reads 792.5 MHz against 797.3 MHz with a 10 ps cap, so the trtol of 20 costs about 0.6 % of frequency at either corner. The loop does not depend on it, because the fit and the segment share one step control.
