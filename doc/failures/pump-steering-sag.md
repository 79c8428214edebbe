# Steering node sagged on a lone pulse

With one steering amplifier, `benches/studies/pump.sp` at tt gave 93.6 fC for a 1 ns up lead that ends in a 0.8 ns overlap with dn, where the single-pulse figures predict about 99 fC.

While up alone is on, the down sink keeps drawing 100 uA from the steering node and the amplifier can supply at most about 10 uA, so the node sagged by about 0.1 V. The sink node followed it, and when dn then switched to vctrl it took the charge back from vctrl. A steering capacitor 2.25 times larger moved the figure only to 94.0 fC.

The steering node is now held by three amplifiers in parallel, which cost 0.08 mW and gave 96.4 fC at tt, 97.2 fC at ss_hot and 95.9 fC at ff_cold. Six in parallel gave 96.9 fC at tt, so the rest is left. The larger unit devices chosen later for matching add capacitance on the sink node, and the pump now gives 95.1 fC at tt, 95.8 fC at ss_hot and 94.6 fC at ff_cold.
