# Phases spacing figure still moves with the bench's timeline and step

The spacing error that the phases bench prints depends on where its measuring window sits in the transient, on how many cycles the window holds, and on the time step. Each effect exceeds 0.1 ps. These figures come from the baseline run at commit 830c3e5 (16 samples at each corner, schematic), re-read by `build/model/slarix-phases` over other spans of the same waveforms, and from single reruns of one sample.

The output spacings have not settled when the window opens. The deck starts the ring from `.ic v(p0)=1.6 v(p4)=1.0`, and in ss_hot sample 2 the spacing from phase 3 to phase 4, read over sliding 3.9 ns spans, went from -65 ps at 4 ns to -13.5 ps at 10 ns, -3.1 ps at 23 ns and -2.4 ps at 28 ns, while the ring's own spacing stayed near 2.66 ps throughout. The window opens near 22 ns. In the 13 ss_hot samples with one window, starting it 2 ns earlier moved the figure by up to 0.21 ps, and 3 ns earlier by up to 0.33 ps.

The figure also changes from one cycle to the next, most at ff_cold. Ending the 10.5 ns window one cycle early (six cycles instead of seven) moved the figure by up to 0.08 ps at ss_hot, 0.18 ps at tt and 0.41 ps at ff_cold over the 48 samples.

The 20 ps step cap leaves an error of its own. ss_hot sample 2 gave 2.96 ps with a 10 ps cap, 2.78 ps with 20 ps and 3.53 ps with 25 ps, and ff_cold sample 4 gave 9.05 ps with 25 ps against 6.00 ps with 20 ps.

For these reasons the bench's timeline (ring start, decision windows, the 8 ns wait and the 10.5 ns window) and its 20 ps cap were kept where the row's figures were made. Only the windows after a missed one were cut. The open fix is a start that settles the buffers' input coupling before the first decision (initial conditions on the coupled gates, or a longer run-in), and a check of the figure against a 10 ps cap at each corner. Both cost CPU, and neither was run here.
