# Model bench over its CPU share

The first model bench took 388 s of CPU for the ring alone at tt and 425 s at ff_cold, against about 4 minutes for all of its block measurements. It ran one transient for every band and voltage, with seven voltages and fourteen bands. Three more costs were found in its logs. The pump's DC sweep shared its deck with the converter and the balanced ring for the pole, and every one of its 38 points needed dynamic gmin stepping (44 s). The divider deck carried the whole detector as the load of its buffer and took 67 s, most of it in device evaluation. The detector deck with the whole pump as its load took 93 s.

The ring table now steps the band word within one transient at each of five voltages, measures two periods a band after one settling period, and measures only the picked bands, the neighbours of the pick at N = 16 and the end bands. The pole has its own AC deck. The divider's buffer drives the two cells that the detector's divided-clock input drives, and the detector's outputs drive two inv_2 inputs each, as in the detector's own bench. At ff_cold the ring still costs most of the bench, because every step there is capped at 15 ps to avoid Newton failures at -40 C (a 25 ps or 40 ps cap and Gear integration were each slower).

At the third landing the bench still took 505, 504 and 690 s of CPU at tt, ss_hot and ff_cold in CI, against the 300 s a corner of the architecture's Corners and CI table. Run through `signoff sim` at commit a6fbb13 it took 490, 462 and 770 s. Its noise estimate took 294 to 397 s of that: the operating point ran two bands and four windows of eight periods, a separate run measured the ring period, the kick run took a step of a hundredth of a period over 20 kicks 6.08 periods apart, the detector ran once more for the pump's duty, and the trip-point sweeps of the edge chains took 1360 DC points each, 84 to 112 s with the detector's flip-flops as the load. The ring took 98 to 299 s, with every table band measured at every voltage.

The noise estimate now takes the band, the lock vctrl and the detector's pulse from the model bench and runs two windows of five periods 0.06 V either side of the lock point, places the kicks at the target's period, kicks every 4.08 periods with 2 periods of settling at 25 ps steps (20 ps below 0 C), and sweeps the trip points over 0.3 to 0.7 of the supply on a 0.2 mV grid. The ring table measures bands 0, 31 and those of N = 16 at the four voltages besides vmid and scales the others from them. At commit 50211e7 the bench took 327, 267 and 458 s through `signoff sim` at tt, ss_hot and ff_cold. At ff_cold the 20 ps step costs about 1 s of CPU a nanosecond of ring, the search at vmid needs 15 bands and the kick run at least 20 kicks, so that run stays about 150 s over its 300 s, and tt about 30 s over on a busy machine.

At the CI run of commit 955bcef the bench took 381, 330 and 553 s, and through `signoff sim` at commit 830c3e5 it took 296, 241 and 419 s of user and system time on two cores. The ring decks then drove their controls through kit buffers, which cost about a seventh of each deck, and held each band for 4.3 periods of a low guess, which at ff_cold was half the ring's speed in the first deck. The noise estimate still ran its own operating point (33 s at ff_cold). Now the controls come from sources through 100 ohm, the transient pauses to step each band right after its last measured edge, the ring decks read the ring's supply current for the tail gain, the detector's cycle is 4.5 ns and the edge-noise decks search their trip points on three grids. At commit 078e4b5 the bench took 212, 180 and 291 s through `signoff sim` at tt, ss_hot and ff_cold, and 275 s at ff_cold again at commit 831eed3. A first version paused a ring transient about 14 times a band and took 105 s for the ring at tt, more than before, because each pause and resume cost about 0.04 to 0.14 s there, as much as several time steps. The pauses now come about twice a band, and the ring at tt took 74 s. The same deck's CPU time moved by up to 50 % with the load on the machine, so ff_cold can still pass 300 s on a busy machine.
