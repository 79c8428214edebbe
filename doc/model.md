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
