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

## Noise sources

The noise bench `benches/slarix_noise.py` writes the noise file at one corner. Its function `measure_noise(site, extra, folder)` takes the corner as `corner()` of the loop bench returns it and the kit cells that `kit_cells()` writes, and returns the file's path. You can also run it by hand on the header and netlist that signoff gives a command bench at that corner:

```
python3 benches/slarix_noise.py --corner-files HEADER NETLIST --corner tt --vdd 1.8 --temp 27 --out FOLDER
```

It needs `make build` first, because the ring's impulse sensitivity is read by `build/model/slarix-isf`. It prints each source's density at 100 kHz and 1 MHz as it goes, and fails on any failed simulation, missing figure or density that is not a positive number. Every figure is an estimate from device noise and simulated sensitivities on the schematic, because ngspice has no periodic noise analysis and its devices are silent in transient.

### Operating point

The sources are taken at 800 MHz (N = 16). The band is the one that the band search would leave, the highest band that does not count fast at vmid (a count of floor(64 f / 800 MHz) above 64). One transient of the bias, converter and ring with its bank, loaded by the eight phase buffers and their spines, runs the band above at vmid, then the band at vmid, 0.1 V below and 0.15 V above. The bench starts from the preset band of the loop bench and moves by one band until the rule holds. vctrl for 800 MHz is interpolated between the two levels that bracket it, and `tail_gain_hz_per_a` is the change of frequency over the change of the ring's supply current (the sum of its four tail currents) between them.

### Sources

| Source | Kind | How it is taken |
|---|---|---|
| `ring` | `output_phase` | Impulse sensitivity from 20 kicks of 4 fC into node p0 in one ring transient (below), and the current noise into p0 from `.noise` of cell 0 frozen at 16 bias points of the cycle, its outputs held and its tail's own contribution taken out |
| `tail` | `tail_current` | `.noise` of the summed tail currents of the four cells, with the bias, the converter at the operating vctrl and the ring's tail master, the ring nodes held at their mean voltage |
| `tail` in `noise_unfiltered_gate.txt` | `tail_current` | The same with the converter's gate filter shorted by its own hold switch, whose on-resistance stays in place with the gate capacitance. The bench writes it into a second noise file, equal to the first in every other line, so that you can run the model on both and see what the filter gives |
| `pump` | `pump_current` | `.noise` of the pump's output current into vctrl held at the operating level, with both switches on, weighted by the detector's reset pulse over the reference period, plus both switches off for the rest |
| `resistor` | `filter_voltage` | `.noise` of the filter's zero resistor as the block instantiates it (4kTR at the corner) |
| `buffer` | `output_time` | `.noise` of phase buffer 0 at its switching bias on node c, over the slew of c in the kick run, plus the spine driver's two inverters at their trip point over their slew into the spine |
| `edges` | `input_time` | `.noise` at the trip point, over the output slew, of the divider's clock buffer (its TSPC clock gates stood in by fifteen inverters of equal gate area), the divider's output inverters, and both detector input buffers |

Edge noise is turned into time by dividing the noise voltage at the switching bias by the slew of a real edge. Noise above half the edge rate (the carrier for the buffer, the reference for the rest) folds into the band below it, so its integral is spread evenly over that band. Because a chain at its trip point has a higher small-signal gain than an edge sees, these figures are upper bounds. At tt the chains' small-signal gains at dc were 137 to 329 while their output slews were only 0.5 to 2.7 times the 18 V/ns of their input edge. Referred to the input through the small-signal gain and divided by the input slew instead, the same noise is 1e-5 to 3e-4 times lower in power, which bounds the edge sources from below (about 0.03 ps of jitter at tt for the edges, weighting each chain by its share, against 4.5 ps from the upper bound).

The estimate leaves out the TSPC stage that clocks the divided edge and the detector's flip-flops from clock to output (neither has a dc operating point to take `.noise` at), the thermal noise of the bank switches on the ring nodes, and the reference, which is taken as noiseless.

### Impulse sensitivity

The kicks are current pulses of 2 ps rise, 4 ps top and 2 ps fall, one every 6.08 ring periods, so that their phases cover the cycle 1.6 times. A short run up to the first kick, with the same step, measures the period, and the kicks are placed from it, because a period 0.5 % off the target would walk the kicks by 0.6 of a period over the run and bunch them at a few phases. The transient runs with a step of at most a 100th of a period. `slarix-isf` finds the rising crossings of p0 - p4 and fits their times with one offset for every stretch between kicks and a ninth-order polynomial for the slow drift of the ring's period, leaving out the edges within 3.5 periods after each kick while the common mode settles. Each kick's edge shift is the step in the offsets across it. The phase of a kick is taken from the rising crossing before it, and its sensitivity is

Gamma(theta) = -2 pi (shift / T) (qmax / q)

with qmax the node capacitance (the kick charge over the voltage step it leaves, the median of the kicks) times the node's peak-to-peak swing. The tool refuses fewer than 20 kicks, a gap of more than an eighth of the cycle between kick phases, and a fit residual above a quarter of the rms shift.

The ring's phase noise is taken in the form of Hajimiri and Lee with cyclostationary noise. With g(theta) = Gamma(theta) / qmax and S(theta, f) the current noise into p0 at the bias point at theta, one node gives

S_phi(f) = [ <g sqrt(S(f))>^2 + <g^2 S(f0)> - <g sqrt(S(f0))>^2 ] / (2 pi f)^2

where <> is the mean over the cycle and f0 the carrier. The first term carries flicker through the effective dc of the sensitivity, the others the white noise near the harmonics. The eight nodes are taken as equal and independent. The noise that reaches p0 from the pair device on p4 through the shared tail node is counted at p0, and the correlation that it brings between p0 and p4 is ignored. The cell tails' own noise is left to the `tail` source, so it is counted once.

### Figures at tt

Run on the schematic at tt (1.8 V, 27 C) by `benches/slarix_noise.py` through the corner files of a scratch command bench: band 28, vctrl 0.8610 V, carrier 800.9 MHz, 142 s of CPU on one core. The ISF has an rms of 0.408 and a dc of -0.001, with qmax 126.2 fC (113.4 fF, swing 1.113 V) and a fit residual of 22 fs. The tail gain is 123.6 GHz/A and Kvco 334 MHz/V at the operating point.

| Source | Kind | At 100 kHz | At 1 MHz |
|---|---|---|---|
| ring | rad²/Hz | 5.18e-8 | 1.38e-10 |
| tail | A²/Hz | 2.18e-18 | 1.03e-19 |
| tail, gate filter shorted | A²/Hz | 4.20e-18 | 1.32e-18 |
| pump | A²/Hz | 8.81e-24 | 4.80e-24 |
| resistor | V²/Hz | 1.99e-16 | 1.99e-16 |
| buffer | s²/Hz | 2.14e-31 | 3.73e-32 |
| edges | s²/Hz | 1.65e-29 | 2.76e-30 |

The device contributions of the same tail `.noise` show that, with the gate filter in place, the bias core's diode (about half at 100 kHz) and the ring's tail master (three quarters at 1 MHz) give most of the tail noise. The master is mirrored into the four tails with a total gain of 16.

The jitter below comes from `slarix-model jitter` (N = 16, band 28, vctrl 0.8610 V) on that noise file, with a parameter file made by hand for this run rather than by the model bench. Its ring table (bands 28 and 29 at 0.746, 0.846 and 0.996 V) and its pump currents (99.6 uA up and down at 0.86 V) come from scratch runs on the schematic at tt. Its filter is the design's 12 kOhm, 20 pF and 1.3 pF, and its other figures are those of the model's synthetic test file. The model gives a crossover of 3.60 MHz and a phase margin of 46.9 degrees there. Note that this margin includes the sampling delay.

| Source | Jitter, gate filter in place | Jitter, gate filter shorted |
|---|---|---|
| ring | 1.72 ps | 1.72 ps |
| tail | 4.59 ps | 14.65 ps |
| pump | 1.44 ps | 1.44 ps |
| resistor | 0.71 ps | 0.71 ps |
| buffer | 0.64 ps | 0.64 ps |
| edges | 4.50 ps | 4.50 ps |
| total | 6.88 ps | 15.52 ps |

The total is within the specification's 12 ps at tt, but two sources are over their shares in the noise and jitter budget of the Slarix architecture: the tail at 4.6 ps against 3 ps, and the edges at 4.5 ps against 1 ps. The edge figure is an upper bound, because it takes each chain's small-signal gain at its trip point, and its lower bound is far smaller. The reference is taken as noiseless.

### Other corners

The same bench was run at ss_hot (1.71 V, 125 C, band 30, vctrl 0.8207 V, 133 s of CPU) and at ff_cold (1.89 V, -40 C, band 20, vctrl 0.8275 V, 159 s of CPU), and the model on each with a parameter file made by hand in the same way (ring bands 29 and 30 at ss_hot, 20 and 21 at ff_cold, the pump, the detector's reset pulse and the filter resistor from scratch runs at the corner, the filter capacitors at their design values). At ff_cold band 20 runs at 811.6 MHz at vmid, 0.1 % under the fast count, so the band that the bench takes there rests on the step of its run.

| Corner | ISF rms | ISF dc | Tail gain | Ring | Tail | Pump | Resistor | Buffer | Edges | Total | Total, gate filter shorted |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.408 | -0.001 | 123.6 GHz/A | 1.72 ps | 4.59 ps | 1.44 ps | 0.71 ps | 0.64 ps | 4.50 ps | 6.88 ps | 15.52 ps |
| ss_hot | 0.388 | 0.017 | 126.3 GHz/A | 1.81 ps | 3.45 ps | 1.55 ps | 0.62 ps | 1.15 ps | 7.10 ps | 8.35 ps | 14.02 ps |
| ff_cold | 0.709 | -0.125 | 53.3 GHz/A | 4.58 ps | 4.42 ps | 0.85 ps | 0.43 ps | 0.32 ps | 2.01 ps | 6.76 ps | 15.58 ps |

The model's crossover and phase margin were 3.60 MHz and 46.9 degrees at tt, 3.01 MHz and 49.3 degrees at ss_hot, and 1.92 MHz and 51.5 degrees at ff_cold. At ff_cold the ring's sensitivity has a dc of -0.125, so its flicker is carried up to the carrier and the ring reaches 4.6 ps against its 4 ps share.
