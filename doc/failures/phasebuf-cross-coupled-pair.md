# Phase spacing widened by the buffer's cross-coupled pair

The phase buffer had a cross-coupled pair (nfet 1.2/0.18 um, pfet 2/0.15 um) between the outputs of its two input inverters, so that the two sides switched together and their offsets partly averaged. The CI run at commit 9418d19 gave 9.62, 8.74 and 11.76 ps of worst spacing error at tt, ss_hot and ff_cold against the specification's 6 ps (16 fixed-seed samples, schematic).

The pair adds the spread of its own four devices to the output edge, and it ties each side's timing to the other's, so an offset in one side moves both. The averaging that it gives did not make up for this.

The pair was removed at commit 039b5cf. The same 16 samples (`signoff sim signoff/slarix.toml phases --samples 16`, schematic) then gave 6.12, 6.15 and 8.47 ps, and the buffers' running current at 800 MHz at tt fell from 4415 uA (commit e4c627d) to 3644 uA. The row is still missed at every corner, at ff_cold largely through the ring's own spacing (1.35 to 5.88 ps at the ring nodes). Without the pair the ring runs slightly slower at the same band and vctrl, so the bench's tt operating point moved from 0.880 V to 0.903 V on band 26.

At commit aa1f487 the b side drives node c again, through a join inverter that averages the two sides' edges without coupling their input inverters (nfet 2.4 um and pfet 4 um for the inverters from ca, from cb and from cd). The same run gave 6.42, 6.42 and 6.48 ps, with medians of 2.94, 2.68 and 3.73 ps against 4.42, 4.43 and 6.08 ps without the join, and the running current at tt fell to 3177 uA. The ring's nominal tt point moved further, to 0.915 V on band 26.
