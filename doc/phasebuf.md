# Phase buffer

Each of the eight phase buffers turns one differential pair of ring nodes into a full-swing clock on the spine. Buffer k takes ring node k on inp and node k + 4 on inn, so every ring node carries exactly two buffer inputs, and each input presents the same load. The block is in `blocks/phasebuf.spice`. No layout exists yet, so every figure here is from the schematic.

## Design

The ring nodes are coupled through 72 fF MIM capacitors (cap_mim_m3_1, 6 um by 6 um) onto the gates of two input inverters. A feedback resistor of about 66 kohm (res_xhigh_po, 0.35 um by 9 um) from each inverter's output to its input biases it at its own trip point, so the buffer does not depend on the ring's common mode or swing. A pair of minimum-size cross-coupled inverters between the two input inverters' outputs keeps them complementary. The true side then drives a restoring inverter, whose output (node c) feeds the two-stage spine driver and the tap. The other side drives a copy of the restoring inverter and a dummy load equal to the gates on c, so both input inverters see the same load.

The tap is two inverters on node c. Buffer 0's tap drives the divider's clock input. The other seven taps are unloaded and are there so that every buffer, and so every ring node, is loaded alike.

Every PFET has L 0.15 um. At L 0.3 um and above the kit's pfet_01v8 threshold is 0.94 V at tt and 1.04 V at ff_cold (sizing tables), which leaves too little headroom on 1.71 V.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| inp | input | ring node k |
| inn | input | ring node k + 4 |
| out | output | phase k, drives a spine of 200 ohm and 60 fF |
| tap | output | phase k for the divider's clock input (buffer 0) or unloaded |

## Results

The phases bench (`benches/phases.sp`) runs the ring, the V-to-I converter and the bias with vctrl from a source, and the eight buffers into spine loads, with buffer 0's tap on a stand-in for the divider's clock input. It finds the band by bisection at vmid and then sets vctrl by secant steps until a 24 ns trial puts the ring within 0.2 % of 800 MHz. It then runs 46 ns and measures ten cycles from the 24th rising edge of out0. It prints each adjacent spacing from the rising vdd/2 crossings of out k to out k + 1, the largest spacing error against a period over eight, the same error at the ring nodes (ring_spacing_error_ps), the worst duty cycle and the supply power of one buffer. A run takes 80 to 190 s on one thread.

| Corner | Band, vctrl | Frequency | Spacing error | At the ring nodes | Duty cycle | Power per buffer |
|---|---|---|---|---|---|---|
| tt | 29, 0.73 V | 801.5 MHz | 0.63 ps | 0.57 ps | 47.8 % | 0.65 mW |
| ss_hot | 31, 0.49 V | 803.5 MHz | 1.40 ps | 0.83 ps | 47.1 % | 0.59 mW |
| ff_cold | 19, 0.95 V | 800.1 MHz | 0.13 ps | 0.17 ps | 48.4 % | 0.76 mW |

These runs have mismatch off. At every corner spacings 3 and 7 (into phases 4 and 0) are the long ones, and the ring nodes show most of the same error, so it comes from the ring's node pair 0 and 4 rather than from the buffers. The frequency is measured over the last cycles and can sit up to 0.5 % from the trial's reading.

With eight pulse sources of 150 ps edges through 1 kohm in place of the ring, the buffers alone give these figures (mismatch off, 40 periods run, ten measured):

| Corner | 450 MHz duty, power | 800 MHz duty, power | 950 MHz duty, power |
|---|---|---|---|
| tt | 50.5 %, 0.38 mW | 50.8 %, 0.63 mW | 50.9 %, 0.74 mW |
| ss_hot | 50.2 %, 0.35 mW | 50.3 %, 0.58 mW | 50.4 %, 0.68 mW |
| ff_cold | 50.5 %, 0.46 mW | 50.7 %, 0.72 mW | 50.8 %, 0.84 mW |

The spacing error was below 0.02 ps in each of these nine runs. Each input draws the charge of about 20 fF over a rising edge of 0.8 V (19.6 fF at tt, 18.6 fF at ss_hot, 21.2 fF at ff_cold), so a ring node carries about 40 fF of buffer inputs.

## Mismatch

The spread between buffers comes mostly from the trip points of the input inverters. The feedback only partly cancels a trip-point offset, because it holds the gate's mean at the output's mean rather than at the trip point, and the kit's threshold mismatch grows steeply for small devices.

| Run (tt, mismatch on) | Samples | Spread per spacing | Worst spacing error of a sample |
|---|---|---|---|
| pulse sources, seeds 1 to 16 | 16 x 8 spacings | 2.45 ps rms | 1.9 to 6.6 ps, three samples above 6 ps |
| ring, converter and bias, seeds 1 to 4 | 4 x 8 spacings | | 5.3, 5.1, 2.8 and 3.5 ps (ring nodes 2.2, 3.2, 4.1 and 1.9 ps) |

Runs with pulse sources and mismatch left on in one group of devices at a time (seeds 1 to 6) gave 2.4 ps rms for the input inverters, 0.9 ps for the spine driver, 0.6 ps for the restoring inverters, 0.45 ps for the coupling capacitors and feedback resistors and 0.4 ps for the cross-coupled pair. A stronger cross-coupled pair (1 um and 2 um) and larger input inverters (4 um and 8 um with 98 fF coupling) gave 2.3 ps and 1.7 ps rms over six seeds, no clear gain over 1.75 ps for the chosen sizes over the same seeds. The specification's phase-spacing row (6 ps over 16 samples) is therefore at risk. The buffers alone exceed it in three of 16 samples, and the four samples with the ring stayed below it. The 16-sample run with the ring at each corner has not been made. Halving the input inverters' share needs about four times their area, and so about four times the load on the ring, or an offset-cancelling loop with gain.

The bench leaves the mismatch switch and the seed to the caller and changes only sources between its trial runs (`alter`), so each run keeps one mismatch sample throughout.

## Idle state

When the ring stops, each input inverter settles at its trip point and draws its short-circuit current. The operating point with both inputs at vdd - 0.4 V gives 0.62 mA per buffer at tt (0.57 mA at ss_hot, 1.10 mA at ff_cold), and out sits at 1.70 V at tt and 0.92 V at ff_cold, so the divider sees no valid clock until the ring runs.
