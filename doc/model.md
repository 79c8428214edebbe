# Loop model

The loop model is an event-driven C++ simulator of Slarix built around the Verilated control logic from `rtl/`. It takes its block figures from a parameter file that the model bench writes at each corner from transistor block simulations, and its noise sources from a noise file that the same bench writes. This page gives the two file formats, which the bench, the model and the logic bench share.

## Parameter file

A parameter file holds one `key = value` line a figure. Values are in SI units and the key names the unit. Lines starting with `#` are comments. A list is written as numbers separated by spaces. The model refuses a file with an unknown key, a missing key, a value it can't read or a list of the wrong length.

| Key | Meaning |
|---|---|
| `corner` | corner name (tt, ss_hot, ff_cold, or a crossing) |
| `vdd_v` | supply |
| `ref_hz` | reference frequency |
| `vmid_v` | hold level of vctrl |
| `vctrl_min_v`, `vctrl_max_v` | control window |
| `ring_vctrl_v` | control voltages of the ring table, rising |
| `ring_band_B_hz` | output frequency of band B at each voltage of `ring_vctrl_v` (one line a measured band) |
| `ring_pole_hz` | pole of the converter and ring tail between vctrl and the ring current |
| `pump_vctrl_v` | control voltages of the pump table, rising |
| `pump_up_a`, `pump_dn_a` | up and down currents at each voltage of `pump_vctrl_v`, both positive |
| `pfd_reset_s` | PFD reset pulse with no phase error |
| `pfd_window_s` | the lock window: inwin is high when up and dn have both ended this long after the reference edge |
| `divider_delay_s` | delay from the ring's tap edge to the divided edge at the PFD input |
| `divider_first_count` | ring edges from div_en rising to the first divided edge |
| `filter_r_ohm`, `filter_c1_f`, `filter_c2_f` | loop filter |
| `bias_start_s` | bias_en rising to the bias currents within 1 % of their final value |
| `tail_start_s` | osc_en rising to the ring tail current within 1 % of its final value |

Bands that are not listed are interpolated with the ring period linear in the band word at each control voltage, because each bank unit adds the same capacitance to every node. Between voltages the model interpolates linearly, and outside the table it holds the end values.

## Noise file

A noise file has the same syntax. Spectral densities are single-sided.

| Key | Meaning |
|---|---|
| `corner` | corner name |
| `carrier_hz` | output frequency at which the sources were taken |
| `ring_isf_rms` | rms of the ring's impulse sensitivity function, from the charge kicks |
| `ring_qmax_c` | charge swing of a ring node |
| `tail_gain_hz_per_a` | ring frequency change per ampere of tail current |
| `noise_offsets_hz` | offset frequencies of every source line, rising |
| `noise_SOURCE_KIND` | spectral density of one source at each offset |

KIND says where the source enters the loop and gives its unit:

| KIND | Unit | Enters |
|---|---|---|
| `output_phase` | rad²/Hz | free-running phase at the ring output, high-passed by the loop |
| `tail_current` | A²/Hz | ring tail current, turned into frequency by `tail_gain_hz_per_a`, high-passed by the loop |
| `pump_current` | A²/Hz | pump output into the filter |
| `filter_voltage` | V²/Hz | in series with the filter resistor |
| `input_time` | s²/Hz | edge time at the PFD input, as on the reference |
| `output_time` | s²/Hz | edge time at the phase-buffer output, not shaped by the loop |

The model carries each source to the output phase through the loop's transfer function, integrates it from 10 kHz to 25 MHz and prints the jitter source by source and in total. The reference is taken as noiseless. The result is an estimate from device noise and simulated sensitivities, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Model bench

The model bench (`benches/slarix_bench.py model`, bench `model` of the sign-off configuration) writes the parameter file at each corner from transistor simulations of the blocks, then runs `slarix-model`. Every block comes from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the file holds the corner's schematic figures. You can stop the bench after the file with `-D model_stage=params`, which is what `make model-params` does.

| Figure | Deck | How it is measured |
|---|---|---|
| `ring_band_B_hz` | ring | bias, converter, ring with its bank and the eight phase buffers into their spine loads, hold asserted so that the converter's gate filter is shorted. One transient at each control voltage steps the band word down through the measured bands. Each band is read over two periods of the rising crossings of p0 and p4, after one settling period past the step, and the first band only after six crossings from the start |
| `ring_vctrl_v` | ring | 0.40 V, vmid less 0.1 V, vmid, vmid plus 0.1 V and 1.30 V |
| measured bands | ring | bands 31, 16 and 0 at vmid first, which give every band by the rule of the parameter file. Then the bands that the search picks for N = 10 to 16, the two neighbours of the pick at N = 16, and bands 0 and 31 at every voltage |
| `ring_pole_hz` | converter | AC from vctrl to the gate of the ring's tail master, with the converter driving the ring held at its operating point, -3 dB point |
| `pump_up_a`, `pump_dn_a` | static | DC sweep of vctrl from 0.40 to 1.30 V in 50 mV steps through the pump's own bias block, with up or dn held on through the detector's output inverters |
| `filter_*` | static | AC at 1 MHz of the filter netlist with hold released. R, C1 and C2 follow from the admittance at vctrl and the ratio of the zero node to vctrl, so they include the switches' junctions |
| `pfd_reset_s` | detector | both outputs high with no phase error, with both clocks through the two matched reference buffers and two inv_2 inputs on every output |
| `pfd_window_s` | detector | the phase error changes on every 6 ns cycle, from 0.35 to 1.25 ns in 0.1 ns steps, lagging and then leading. inwin is read just before the next reference edge. The window is the narrower side's edge plus the reset pulse |
| `divider_delay_s`, `divider_first_count` | divider | N = 16 at 800 MHz from a clock through two kit inverters, with divclk into the detector's buffer and the two cells behind its divided-clock input. The divider is enabled in the low half of the clock, which gives its later first edge (N + 2 clock edges) |
| `bias_start_s`, `tail_start_s` | startup | bias, filter, pump and converter into the ring's tail master, hold asserted, bias_en at 10 ns and osc_en 64 reference cycles later, Gear integration. Each time runs from the enable to the last time that the current is more than 1 % from its mean over the last 200 ns before the next enable or the end |

After the file the bench runs `slarix-model lock --all-ratios` and `slarix-model loop --ratio 16`, calls `measure_noise` of `benches/slarix_noise.py` for the noise file, and runs `slarix-model jitter`. The bench fails when the noise script is missing. It prints the block figures, `lock_time_us`, `crossover_mhz`, `phase_margin_deg`, `jitter_ps` with its sources, and `model_cpu_s`, the CPU time of the simulators and the script together.

## Results

The figures below come from the model bench through `signoff sim signoff/slarix.toml model --corner C`, on schematic block netlists. The block figures are simulations. The lock time, crossover and phase margin come from the model on those schematic block fits, run with a `slarix-model` built from the model's own source outside this tree. Each run then failed at the noise step, because `benches/slarix_noise.py` is not in this tree, so signoff recorded no value for the model rows and no jitter was computed. The parameter files are the ones that `make model-params` wrote into `tests/cases/logic/`, and the runs gave the same files.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band picked for 800 MHz from the table, at vmid | 28, 791.3 MHz | 30, 790.0 MHz | 20, 809.5 MHz |
| Kvco of that band from vmid to vmid plus 0.1 V | 332 MHz/V | 226 MHz/V | 282 MHz/V |
| Band 0 and band 31 at vmid | 292.3 and 940.5 MHz | 238.9 and 843.8 MHz | 453.2 and 1300.5 MHz |
| Converter pole | 81.3 MHz | 58.6 MHz | 114.8 MHz |
| Pump up and down current at vmid | 99.6 and 99.6 uA | 104.9 and 104.9 uA | 99.9 and 99.9 uA |
| PFD reset pulse | 0.737 ns | 1.019 ns | 0.557 ns |
| Lock window edge, lagging and leading | 0.695 and 0.705 ns | 0.894 and 0.906 ns | 0.595 and 0.505 ns |
| Divider delay to the detector input, first count | 413 ps, 18 | 541 ps, 18 | 326 ps, 18 |
| Filter R, C1, C2 (AC at 1 MHz) | 12.00 kOhm, 20.02 pF, 1.32 pF | 14.32 kOhm, 22.36 pF, 1.48 pF | 10.06 kOhm, 17.78 pF, 1.17 pF |
| bias_en to bias currents within 1 % | 105 ns | 121 ns | 92 ns |
| osc_en to tail current within 1 % | 78 ns | 90 ns | 67 ns |
| Lock from reset, worst of N = 10 to 16 (model, at most 16 us) | 10.27 us | 10.35 us | 10.67 us |
| Crossover at N = 16 (model) | 3.57 MHz | 3.00 MHz | 2.63 MHz |
| Phase margin at N = 16, sampling delay included (model) | 45.7 degrees | 46.3 degrees | 50.2 degrees |
| Kvco at the model's lock point | 332 MHz/V | 226 MHz/V | 270 MHz/V |
| Jitter | not run | not run | not run |
| CPU of the block measurements | 179 s | 120 s | 305 s |

Band 28 at tt reads 791.3 MHz at vmid here and 791.8 MHz in the loop bench's fit on the whole top netlist. A trial run at tt with a lower first guess of each band's frequency, which changes the time spent on each band, moved the table by up to 0.7 % (Kvco from 332 to 330 MHz/V), so read the ring table to about half a percent.

The ring table took 114, 69 and 222 s of that CPU. At ff_cold every step of the ring's runs is capped at 15 ps below 0 C, so the block measurements there exceed their share of about 4 of the bench's 8 minutes. A run of the same bench by `make model-params` took 267 s at ff_cold, which shows how far CPU time moves with the machine's load.

The crossover and margin miss the loop's design targets of 1.8 to 3.3 MHz and 50 degrees at tt and ss_hot, because Icp, R and C1 have not been re-sized for the measured Kvco. Note that band 20 at ff_cold runs at vmid within 0.4 % of the 812.5 MHz at which N = 16 counts fast, and the model's own search, which counts edges with their phase, leaves band 19 there.
