# Model bench over its CPU share

The first model bench took 388 s of CPU for the ring alone at tt and 425 s at ff_cold, against about 4 minutes for all of its block measurements. It ran one transient for every band and voltage, with seven voltages and fourteen bands. Three more costs were found in its logs. The pump's DC sweep shared its deck with the converter and the balanced ring for the pole, and every one of its 38 points needed dynamic gmin stepping (44 s). The divider deck carried the whole detector as the load of its buffer and took 67 s, most of it in device evaluation. The detector deck with the whole pump as its load took 93 s.

The ring table now steps the band word within one transient at each of five voltages, measures two periods a band after one settling period, and measures only the picked bands, the neighbours of the pick at N = 16 and the end bands. The pole has its own AC deck. The divider's buffer drives the two cells that the detector's divided-clock input drives, and the detector's outputs drive two inv_2 inputs each, as in the detector's own bench. At ff_cold the ring still costs most of the bench, because every step there is capped at 15 ps to avoid Newton failures at -40 C (a 25 ps or 40 ps cap and Gear integration were each slower).
