# Converter's bias followed vmid's slow settling

With the converter's copy at vmid in the bias block, the model bench at the ff_passives_high crossing failed: "slarix-fit startup failed: i(vsense_v2i) is still more than 1 % from its final value within 200 ns of 1290.1265 ns" (`make crossings` at commit 8d5343e, schematic). The converter's bias current rose to 26.9 uA within 0.1 us of the bias enable and fell to its final 10.8 uA over about 1.5 us. At the CI corners the same current was still 0.5 % (tt) and 1.6 % (ss_hot) away from its final value when the ring was enabled at 1.29 us.

## Cause

The copy's gate sat on vmid, which charges the loop filter's 30 pF through the hold switches from the divider's 6.5 kOhm and settles over about a microsecond, slower with high resistors. The copy's current, taken off the converter's bias, followed it.

## Fix

The copy's gate takes its own divider from the same switched top node, five times the resistance of the vmid divider, with no load but the gate. At the three corners it sits 0.05 to 0.17 mV below vmid (`benches/studies/vrep_check.sp`), and the converter's bias now settles by 0.6 us: 21.05, 18.52 and 21.68 uA at 1.29 us against the same final values at tt, ss_hot and ff_cold (model bench's start-up deck, `-D model_stage=params`, schematic, on the blocks of the commit that made this change).
