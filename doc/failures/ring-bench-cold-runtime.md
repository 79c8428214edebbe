# Ring bench ran past its CPU budget at ff_cold

The first sign-off run of the ring bench took 460 s of CPU at tt and 428 s at ss_hot, but 927 s at ff_cold, against 480 s a corner. At -40 C every point cost about three times a tt point. The 15 ps step cap binds below about 1.3 GHz, and the PDK's short nfet needs more Newton iterations at that temperature, most of all while the ring starts from its operating point. Doubling a point's length at ff_cold raised its CPU by 60 %, so about 40 % went to the operating point and the start.

Plain ngspice runs of the three points of band 5 at ff_cold with the corner's models, 34 s of CPU as the bench stood, measured the choices. Gear integration took 35 s, a reltol of 3e-3 33 s and a 25 ps cap 62 s. With abstol at 100 pA and vntol at 10 uV the band took 26 s, with frequencies within 0.01 % of the bench's, and on top of that a 20 ps cap took 41 s and a start with all eight nodes set in the ring's own phase pattern 27 s. The bench now loosens abstol and vntol and keeps the 15 ps cap.

A later CI run took 1739 s at ff_cold, and its waveforms hold 6394 step cuts over the 96 points, 54 to 77 a point: with the phase buffers as they stand, Newton fails on steps over about 10 ps at -40 C, and each failure costs 100 iterations (failure note "Newton failures at ff_cold"). The same run read band 31 up to 0.36 % low against a run with every step capped at 5 ps, because the step of the bound over 50 gave the fast bands only about 40 steps a period. Plain runs of band 31's three points at ff_cold, against 5 ps steps (1650.06, 1375.14 and 1251.12 MHz, 15294 iterations): the bound over 50 took 28098 iterations and read 0.18 to 0.31 % low, a 10 ps cap 13272 and 0.08 to 0.17 % low, an 8 ps cap 11139 and 0.04 to 0.10 % low, and the bound over 130 with a 10 ps cap 13124 and 0.02 to 0.04 % low, with no rejected points. Below 0 C the bench then took each point's step as its bound over 130, at most 10 ps. At ff_cold through signoff it took 1120 s of CPU against 1812 s for the same deck with a 5 ps cap on the same machine (and 1739 s in CI with the old step), and all 96 frequencies lie within 0.031 % of the 5 ps run. The waveforms hold 135180 points and 163 step cuts, against 98039 and 6394 in the CI run, about 0.56 against 1.03 million iterations at 4 a point and 100 a cut. Run side by side on two cores of one machine with plain ngspice, the old deck took 1900 s, 1163545 iterations, 104452 points and 6413 rejected points, and read the CI run's figures exactly; the new deck took 1116 s, 613889 iterations, 135327 points and 147 rejected points, and read the signoff run's figures exactly. Both spent 40237 iterations on the operating points, about 420 a point. That is 1.7 times faster in CPU and 1.9 times fewer iterations, not the 2 times sought: the bands below about 850 MHz run at the 10 ps cap, where accuracy alone would allow 15 to 20 ps but Newton fails.

Newton failed there because of the phase buffers' L 0.15 um nfets. With every buffer nfet at L 0.18 um (failure note "Newton failures at ff_cold"), the bench still takes each point's step as its bound over 130 below 0 C, but caps it at 20 ps. Through `signoff sim` on 2026-12-21 (schematic), the 20 ps cap read every figure within 0.03 % of the 10 ps cap at ff_cold and took 735 s of CPU against 832 s, and the bound over 50 with a 20 ps cap took 632 s but read band 31 0.3 % low.

At tt nothing changed: the bench keeps the bound over 50 without a cap, took 532 s in the same session and read all 96 frequencies as the CI run did. It has the same step error, though: band 31's three points read 0.22 to 0.32 % low against 5 ps steps (6668 against 17426 iterations), so the tt figures of the fast bands are about 0.3 % low. A shorter step at tt was not tried, because it would cost CPU there and tt is already at its budget.

The bench now takes a hundredth of the period as its step below 0 C, but at least 20 ps or the first look's period over 40, as the note on the ring bench over its CPU target at ss and -40 C describes.
