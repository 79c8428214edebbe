# Trap integration left a slow error in the bias output currents

`benches/studies/bias_startup.sp` at tt printed 17.5 uA at ib_pump 2 us after the bias was enabled again, while the DC operating point gave 19.95 uA. The waveforms showed every node voltage settled within 20 ns, and the channel currents of the output mirror and of the load PFET read 19.96 uA throughout. Only the terminal currents through the ammeters were off, by up to 3 uA, and they crept back over tens of microseconds. The same deck with Gear integration gave 19.95 uA from 50 ns after the edge, so the error came from trap integration of the kit devices' charges after the fast enable edge. Both bias benches now use Gear integration, with the reason in a comment beside the option. They contain no oscillator, so the trap setting that the oscillator benches need does not apply to them.
