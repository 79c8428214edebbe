# Pump delivered extra charge for 100 ns after enable

The first pump turned its bias off while `en` was low. A transient at tt with `en` rising at 10 ns and a 1 ns up pulse every 20 ns gave 166 to 278 fC in the second to sixth cycles after enable, against 103 fC settled.

The sink gate started at 0 V and the replica loop took about 100 ns to bring it up, with some overshoot. Until then the sink took almost nothing from the steering node, which ran up to the supply. The up source's drain followed it, and each up pulse dumped that node's charge into vctrl on top of the pulse.

The bias, the replica loop and the steering amplifier now run whatever `en` is, and `en` low steers both currents into the steering node. The first up pulse 15 ns after `en` rises now comes within 1.7 % of the settled charge at tt, ss_hot and ff_cold. The pump draws its full supply current while disabled.
