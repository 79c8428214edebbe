# Studies

These decks and scripts made figures that the block guides and failure notes quote, but no make
target and no sign-off row runs them. Each deck runs one corner at a time through `signoff sim` on
`studies.toml`, which adds them as benches to the sign-off configuration, for example

```
signoff sim benches/studies/studies.toml pump --corner ss_hot
```

Add `--schematic` where you read inner devices by name (`pump_op`). The runs land in
`build/signoff/slarix-studies.sim.BENCH/`.

| File | What it shows | How you run it |
|---|---|---|
| `bias_startup.sp` | The bias block on a 10 us supply ramp, then disabled and enabled again: the mirror currents and vmid after each start | `signoff sim` bench `bias_startup` |
| `divider.sp` | Every ratio from 10 to 16 at 800 and 300 MHz, the latency, clock to divclk, duty, the monitor prescaler and a coarse sweep for the highest working input frequency | `signoff sim` bench `divider` |
| `divider_illegal.sp` | Three dividers started in the two-cycle and four-cycle Johnson loops, which must return to their ratio | `signoff sim` bench `divider_illegal` |
| `pump.sp` | The charge pump's currents at vctrl 0.40, 0.85 and 1.30 V, up and down charge, mismatch, leakage when off, overlap charge, enable start-up and power, with a 20 uA mirror in place of the bias | `signoff sim` bench `pump` |
| `pump_op.sp` | Operating point of the steering amplifiers' output cascode at vctrl 0.85 and 1.30 V | `signoff sim` bench `pump_op` with `--schematic` |
| `refbuf.sp` | Delay of the reference and divided-clock buffers into the detector with the logic's clock load on both, against the buffers before that load was copied | `signoff sim` bench `refbuf` |
| `devices.sp` | Gate-source voltages of the standard and low-threshold nfet and pfet at 10 uA a micron, diode-connected | `signoff sim` bench `devices` |
| `ring_quick.sp` | The ring with its converter, bias and loaded phase buffers at bands 0, 16, 30 and 31 and vctrl 0.40 V, vmid and 1.30 V, one short transient a point, for sizing runs (its frequencies read about 1 % above the ring bench's) | `signoff sim` bench `ring_quick` |
| `bias_kick.sp` | The bias block's ring reference pulled 2 uA off its resistor node for 20 ns: the dip, overshoot and recovery of the converter's bias current | `signoff sim` bench `bias_kick`, with `--at temp=-40` at ss_hot and `--at temp=125` at ff_cold for the extremes |
| `vrep_check.sp` | The bias block's operating point with vmid and the converter copy's own gate divider side by side, and their difference in mV | `signoff sim` bench `vrep_check` |
| `phase_groups.py` | Share of each device group of the ring and phase buffers in the phase-spacing spread, from mismatch in one group at a time | `python3 benches/studies/phase_groups.py --band 23 --vctrl 0.8998 --seeds 8` after `make build` (see the phase buffer's user guide) |
| `swaps/` | The behavioural loop from reset with the filter, bias, pump, reference buffers and PFD swapped in as transistors, written by `swaps/make_decks.py` | ngspice from a folder two levels below the repository (see Loop with transistor blocks) |
