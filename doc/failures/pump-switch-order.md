# Pump switching errors did not cancel in the reset overlap

The first pump drove its up pair straight from `upb` and `up`, and its down pair straight from `dn` and `dnb`. In `benches/studies/pump.sp` at tt the 0.8 ns overlap of up and dn (the detector's reset pulse in lock) left -10.9 fC on vctrl, against about 100 fC for a 1 ns pulse.

The waveforms showed why. The detector makes its active-low outputs one inverter earlier than its active-high ones. The up pair's output switch sat on the leading signal, so that pair opened a break-before-make gap only at the end of a pulse, and its source node rose by 0.25 V while both switches were off. The down pair's output switch sat on the lagging signal, so its gap came at the start of the pulse, and its sink node fell by 0.27 V. Both gaps took charge from vctrl, so they added.

Each output switch is now driven from the leading signal, so both pairs break before make only at the end of a pulse and their gap charges cancel. The down pair was first put behind one inverter each, its output switch fed from `dnb`, and the same bench then gave -1.7 fC at tt, -1.1 fC at ss_hot and -2.2 fC at ff_cold. Since `en` gates the drive, the down pair goes through one gate each and the up pair through two, which keeps the same order.
