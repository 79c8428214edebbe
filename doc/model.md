# Loop model

The loop model is an event-driven C++ simulator of Slarix built around the control logic of `rtl/`, which CMake Verilates (top `slarix_ctrl`) with the `verilator` found on PATH. The reference edges, the divided edges, the detector's transitions and the logic's output changes are events. Between events the pump current is constant, the filter is solved in closed form, and the converter pole and the ring phase are integrated with fourth-order Runge-Kutta steps of at most 100 ps and at most a fifth of the converter pole's, the filter's and the start-ups' time constants. The model takes its block figures from a parameter file that the model bench writes at each corner from transistor block simulations, and its noise sources from a noise file that the same bench writes. The tool `slarix-model` runs lock from reset, the linear loop, a phase step and the jitter estimate. The code is in `model/loop/` and its tests are in `model/tests/` (files `test_model_*.cpp`).

## Equations

### Reference and detector

Reference edges come every 1 / `ref_hz` (with an optional fractional offset), the first one half a period after time 0. A phase step moves every edge at or after its time earlier by the step, and a stop removes the edges until the restart, after which they continue from the restart time.

The detector is tri-state. The first of the two edges turns on its output (up for the reference, dn for the divided clock). The second turns on its own output too, and both stay on for `pfd_reset_s`, after which both fall. Edges that arrive during that reset are lost, as in the flip-flops. While `div_en` is low the detector is held in reset, so the loop always closes from a clean state.

The lock window is sampled as in the transistor detector. `pfd_window_s` after every reference edge and after every divided edge the model notes whether up or dn is still on, and `inwin` is high when neither of the two latest samples saw a pulse. A divided edge that is late by more than the window minus the reset pulse is therefore caught at the reference sample, and an early one at the divided sample.

### Pump and filter

The pump current is

  I = b(t) (up Iup(vctrl) - dn Idn(vctrl))

while `pump_en` is asserted and hold is not, where Iup and Idn come from `pump_up_a` and `pump_dn_a` and b(t) is the bias start-up below. The current is taken at the vctrl of the start of each step. It is set to zero when it would drive vctrl past 0 V or `vdd_v`.

The filter has R in series with C1 from vctrl to ground and C2 from vctrl to ground. With vctrl = v and the node between R and C1 at v1, the total charge Q = C1 v1 + C2 v ramps as I t, and the voltage across R, u = v - v1, relaxes as

  u(t) = u_inf + (u(0) - u_inf) exp(-t / tau),  tau = R C1 C2 / (C1 + C2),  u_inf = I R C1 / (C1 + C2)

so that v = (Q + C1 u) / (C1 + C2) and v1 = (Q - C2 u) / (C1 + C2), exactly for any step length. While hold is asserted, vctrl is tied to `vmid_v` and R is shorted, so both nodes sit at vmid.

### Converter, ring and start-up

The converter output fc follows the ring table through one pole,

  dfc/dt = 2 pi `ring_pole_hz` (F(band, vctrl) - fc)

and the ring phase in cycles is

  dtheta/dt = b(t) s(t) fc

where F is the table value of the band in use, s(t) = 1 - exp(-(t - t_osc) / tau_tail) from the rise of `osc_en`, and b(t) = 1 - exp(-(t - t_bias) / tau_bias) from the rise of `bias_en`. Each time constant is the stated start-up time over ln 100, because `tail_start_s` and `bias_start_s` are times to within 1 %. The ring starts at phase 0 with fc at F when `osc_en` rises, and stops when it falls. vctrl inside a step comes from the filter's closed form, and a divider or prescaler count that falls inside a step is placed by cubic Hermite interpolation of the phase and the step is taken again to end on it.

### Divider and prescaler

While `div_en` is low the divider is held and no divided edge is given. When it rises, the first divided edge comes after `divider_first_count` - 16 + N ring edges, and then one every N ring edges, each `divider_delay_s` after the ring edge that ends its count. N = 10 + sel is read at each terminal count, so a ratio change takes effect at the divider's own count. The monitor prescaler gives an edge every 8 ring edges from the ring's start, with the same delay. `cntclk` is the divided clock, or the prescaler output while `cnt_sel` is set.

### Logic

The Verilated `slarix_ctrl` is clocked on every reference edge and its edge counter on every `cntclk` edge. Its inputs are `inwin` from the detector and the register port driven by the host. Its outputs reach the blocks 100 ps after the reference edge, as the cosimulation decks set it, so the detector sees the reference edge on which `div_en` rises as a held detector. The model resets the logic through a falling `rst_n` at time 0, because Verilator starts every flop at 0, and holds `rst_n` low until the host releases it.

### Faults

Faults change the analog side only and leave the logic as it is.

| Fault | Field of `Faults` | Effect |
|---|---|---|
| Kvco scaled, 0 for a stuck converter | `kvco_scale` | F(band, v) becomes F(band, vmid) + k (F(band, v) - F(band, vmid)) |
| C1 scaled, 0.1 for C1 cut tenfold | `c1_scale` | C1 times the factor |
| Ring fast by a fraction | `ring_fast` | F times (1 + fraction) |
| Divider at N - 1 | `divider_short` | every divided period is N - 1 ring edges |
| Divider dropping one edge in eight | `divider_drop` | every eighth divided period is N + 1 ring edges, so the ring locks 1 / (8 N) fast |
| Divider ratio off by a fraction | `divider_error` | a ring edge is added to a period whenever the accumulated error N e passes a whole edge, so the ring locks a fraction e off (negative e takes edges away) |
| Divider ratio off by a fraction in every period | `ratio_offset` | every divided period is N (1 + e) ring periods, as from an ideal fractional divider, so the ring locks a fraction e off with no phase kicks |
| First divided edge ahead of the reference at closing | `first_edge_early` | the first divided edge after `div_en` rises comes this many seconds early (counted at the ring frequency of the moment), and the edges after it keep their own count |
| Reference off frequency | `ref_offset` | reference frequency times (1 + offset) |

The reference phase step and the reference stop and restart are calls on the running model, listed with the API below.

## Parameter file

A parameter file holds one `key = value` line a figure. Values are in SI units and the key names the unit. Lines starting with `#` are comments. A list is written as numbers separated by spaces. The model refuses a file with an unknown key, a missing key, a key given twice, a value it can't read or a list of the wrong length.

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
| `divider_first_count` | ring edges from div_en rising to the first divided edge, at N = 16 (the model uses this count - 16 + N at other ratios) |
| `filter_r_ohm`, `filter_c1_f`, `filter_c2_f` | loop filter |
| `bias_start_s` | bias_en rising to the bias currents within 1 % of their final value |
| `tail_start_s` | osc_en rising to the ring tail current within 1 % of its final value |

The reader also refuses a value that no Slarix block can give, so that two figures of one unit written in each other's place, or a figure off by a factor of 1000, fail at the file and not as a plausible lock time. Each range is about a factor of 3 around the design point, wide enough for every corner and crossing.

| Key | Accepted | Reason |
|---|---|---|
| `vdd_v` | 1.71 to 1.89 V | 1.8 V within 5 % |
| `ref_hz` | 45 to 55 MHz | the logic's counts and windows are set for 50 MHz |
| `vmid_v` | 0.40 to 0.55 of `vdd_v`, and inside the control window | the bias holds vctrl at 0.47 vdd for the search |
| `ring_band_B_hz` | 100 MHz to 3 GHz, rising with vctrl from the first voltage to the last, and above every lower band at every voltage | the ring covers about 200 MHz to 1.7 GHz, and a set band bit removes its bank units |
| `ring_pole_hz` | 10 MHz to 1 GHz | the converter pole (33 to 58 MHz) must sit well above the 2 to 3 MHz crossover |
| `pump_up_a`, `pump_dn_a` near vmid | 15 to 135 uA, and down within 0.8 to 1.25 of up | 45 uA by design, matched by the replica amplifier |
| `pfd_reset_s` | 0.3 to 2.4 ns | 0.5 to 1.2 ns over the corners |
| `pfd_window_s` | 0.5 to 5 ns, and longer than `pfd_reset_s` | the window is the reset pulse plus the phase error that inwin still accepts |
| `divider_delay_s` | 0.1 to 1.5 ns | the divider and the detector's buffer take 0.3 to 0.6 ns |
| `divider_first_count` | 17 or 18 | the TSPC divider's first edge comes N + 1 or N + 2 ring edges after its enable |
| `filter_r_ohm` | 4 to 36 kOhm | 12 kOhm by design |
| `filter_c1_f` | 10 to 90 pF, and 10 to 1000 times `filter_c2_f` | 30 pF by design. Below 10 times C2 the filter's zero and pole leave less than 50 degrees of margin |
| `filter_c2_f` | 0.27 to 2.4 pF | 0.8 pF by design |
| `bias_start_s`, `tail_start_s` | at most 64 reference periods | the sequencer's precharge and the search's first count window |

Bands that are not listed are interpolated with the ring period linear in the band word at each control voltage, because each bank unit adds the same capacitance to every node. A band outside the listed ones is extrapolated from the two nearest listed bands in the same way. A file with one band, as the loop bench writes from its fit, serves that band alone, and a run that needs another band fails. Between voltages the model interpolates linearly, and outside the table it holds the end values. The pump table is read the same way.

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
| `node_current` | A²/Hz | device current noise on the ring nodes, summed over the nodes, turned into phase by `ring_isf_rms` and `ring_qmax_c`, high-passed by the loop |
| `pump_current` | A²/Hz | pump output into the filter |
| `filter_voltage` | V²/Hz | in series with the filter resistor |
| `input_time` | s²/Hz | edge time at the PFD input, as on the reference |
| `output_time` | s²/Hz | edge time at the phase-buffer output, not shaped by the loop |

SOURCE is the name printed in the jitter breakdown (`jitter_SOURCE_ps`), and two lines may not share it. Densities are interpolated log-log between offsets, or linearly where one of the two is zero. The offsets must span 10 kHz to 25 MHz, and `carrier_hz` must lie within 1 % of the output frequency of the ratio asked for.

## Linear analysis

The linear loop is taken at the lock point of a ratio N. The band is the one that the search leaves, the highest band whose frequency at vmid does not exceed N `ref_hz`. vctrl is where that band's table gives exactly N `ref_hz`, and it must lie in the control window. Kvco is the table's slope there (the mean of the two segments at a table voltage), and Icp is the mean of the up and down currents at that vctrl. A lock point at band 31 or an unreachable frequency is an error, because the search would set `cal_fail`.

The open-loop gain is

  L(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / (1 + s / (2 pi fp)) (1 / N) exp(-s T / 2)

with Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))), fp = `ring_pole_hz` and T = 1 / `ref_hz`. The factor exp(-s T / 2) stands for the sampling of the detector (the zero-order hold). The crossover is where |L| = 1, and the phase margin is 180 degrees plus the unwrapped phase of L there.

Each source reaches the output phase through its own transfer, with H = 1 / (1 + L) and G(s) = (2 pi Kvco / s) / (1 + s / (2 pi fp)):

| KIND | Transfer to output phase |
|---|---|
| `output_phase` | H |
| `tail_current` | H `tail_gain_hz_per_a` / (j f) |
| `node_current` | H `ring_isf_rms` / (`ring_qmax_c` 2 pi f) |
| `pump_current` | H Z G |
| `filter_voltage` | H G C1 / (s R C1 C2 + C1 + C2) |
| `input_time` | 2 pi N `ref_hz` L H |
| `output_time` | 2 pi N `ref_hz` |

The jitter of a source is the square root of its output phase density integrated from 10 kHz to 25 MHz (trapezoids on a grid of 2000 points a decade), divided by 2 pi times the output frequency. The total adds the sources in quadrature. The reference is taken as noiseless. The result is an estimate from device noise and simulated sensitivities, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Command-line tool

`make build` places the tool at `build/model/slarix-model`, and you give it one of the commands below. It prints its figures on stdout as `name = value` lines and its progress on stderr. A bad option exits with status 2 and the usage text. A file that can't be read or checked, a loop that doesn't lock, sets `cal_fail` or does not settle, and a lock point outside the control window exit with status 1 and a message, and print no figures.

| Command | What it does |
|---|---|
| `slarix-model lock --params FILE [--ratio N \| --all-ratios] [--band B] [--limit-us T]` | Runs from reset to the lock flag at one ratio (16 by default) or at each of 10 to 16, and fails when lock does not come within T us (40 by default) of the reset release or `cal_fail` rises |
| `slarix-model loop --params FILE [--ratio N] [--band B --vctrl V]` | Prints the lock point (or the band and vctrl given) and the crossover and margin of the linear loop there |
| `slarix-model step --params FILE [--ratio N] [--band B] [--limit-us T] --step-ps S [--cycles K] [--out FILE]` | Runs to lock (within T us, 40 by default), lets the offset settle, moves the reference edges S ps early, and prints the offsets of the next K reference edges (10 by default). With `--out` it also writes them as `cycle offset_ps` rows |
| `slarix-model jitter --params FILE --noise FILE [--ratio N] [--band B --vctrl V]` | Prints the loop figures and the jitter of each source and in total |

A run from reset follows the logic testbench. `rst_n` is low across the first four reference edges and is released at the falling reference edge after them. At a ratio other than 16 the host writes RATIO three cycles later, and with `--band B` it then writes BAND with override (0x80 + B), as the loop bench does for its preset band. Lock time is counted from the reset release.

Before the step, the tool writes CTRL = 0x01, so that auto-recalibration is off and the misses of the step cannot restart the sequence. The offset counts as settled when the mean offsets of two successive 10-cycle windows have stayed within 1 ps of each other for 100 reference cycles. The step is applied half a reference period after a reference edge.

| Figure | Command | Meaning |
|---|---|---|
| `lock_time_us` | lock, step | reset release to the lock flag, the worst ratio with `--all-ratios` |
| `lock_time_us_nN`, `band_nN`, `closed_us_nN`, `lock_vctrl_v_nN` | lock with `--all-ratios` | each ratio's lock time, band, loop closure and vctrl at lock |
| `band`, `closed_us`, `lock_vctrl_v` | lock | band left by the search, reset release to `pump_en`, vctrl at lock |
| `ratio`, `band`, `vctrl_v`, `output_mhz` | loop, jitter | the operating point and the table's frequency there |
| `kvco_mhz_per_v`, `icp_up_ua`, `icp_dn_ua`, `icp_ua` | loop, jitter | the gains used |
| `crossover_mhz`, `phase_margin_deg` | loop, jitter | linear loop, sampling delay included |
| `settled_offset_ps`, `step_ps`, `step_at_us` | step | offset before the step, the step, and its time |
| `step_offset_ps_K` | step | offset of the K-th reference edge after the step |
| `jitter_SOURCE_ps`, `jitter_ps` | jitter | rms jitter from 10 kHz to 25 MHz by source and in total |

An edge offset is the divided edge less the reference edge at the PFD inputs, positive when the divided clock is late, as `slarix-measure` gives it. A reference step 2000 ps early therefore starts near +2000 ps. Each reference edge is paired with the nearest divided edge since the divider last started.

## C++ API

The model is the library `slarix_loop`, with `loop/loop.hpp` for the simulator, `loop/runs.hpp` for the scripted runs above and `loop/linear.hpp` for the linear analysis. Errors are thrown as `slarix::loop::ModelError`.

| Call | Use |
|---|---|
| `read_parameters(path)`, `read_noise(path)` | Read and check a file |
| `Loop(params, faults)` | Build the loop at time 0 with `rst_n` low |
| `release_reset(t)`, `assert_reset(t)` | Drive `rst_n` at a time |
| `write_register(t, address, value)` | Write on the first reference edge at or after t, one bus action an edge |
| `select_register(t, address)` | Present an address from that edge on, so that `outputs().rdata` holds the register after it |
| `set_faults(faults)` | Change the faults from the present time on (the reference offset must stay as built) |
| `step_reference(t, advance)` | Move every reference edge at or after t earlier by `advance` seconds |
| `stop_reference(t, restart)` | Give no reference edge from t until `restart` |
| `run_until(t)` | Run to a time |
| `run_until_change(limit, mask)` | Run until an output in the mask (`out_lock`, `out_band` and so on) changes on a reference edge, and return true, or to the limit and return false |
| `outputs()` | Logic outputs after the latest reference edge |
| `time()`, `vctrl()`, `c1_voltage()`, `ring_hz()`, `ring_cycles()`, `inwin()` | State of the blocks |
| `reference_edges()`, `divided_edges()`, `edge_offsets()` | Edge times at the PFD inputs, and the offsets since the divider last started |
| `read_register(loop, address)` | Present an address, run two reference cycles and return `rdata` |
| `start_from_reset`, `run_to_lock`, `run_step` | The runs of the tool |
| `find_lock_point`, `operating_point`, `linear_loop`, `integrate_jitter` | The linear analysis, at the lock point or at a band and vctrl that you choose |

The register addresses `reg_ctrl` to `reg_monitor_high` come from the logic's package `slarix_regs`, which CMake reads into a generated header at configure time. A logic testbench of your own can, for example, check the monitor in lock like this:

```
slarix::loop::Loop model(params, faults);
const double release = slarix::loop::start_from_reset(model, {16, std::nullopt});
slarix::loop::run_to_lock(model, release, 40e-6);
model.write_register(model.time(), slarix::loop::reg_ctrl, 0x0d);
model.run_until(model.time() + 4200 * model.reference_period());
const int status = slarix::loop::read_register(model, slarix::loop::reg_status);
```

## Tests

You run the model's tests with `make unit`, which runs them through ctest beside the measurement tests. Each prints one line a check as it runs.

| Test | What it checks |
|---|---|
| `model_filter` | A 10 fC packet against Q / C2 and the exponential sharing through R, a constant current against its ramp and I R C1 / (C1 + C2), and split steps against one step |
| `model_ring` | Period-linear band interpolation, a free-running ring's phase against f t over 1 us, the first divided edge and the divided period, the tail start-up against its closed form, the early first edge, ring-fast, N - 1, dropped-edge and ratio-offset faults, and a fault changed in a run |
| `model_step` | A 1 ns step of a loop with fn = 100 kHz and zeta = 0.7 (C2, the converter pole and the sampling delay made small) against the second-order error response, within 1 % of the step over 400 cycles, and the mirrored step |
| `model_linear` | Crossover and margin against the closed form without and with the sampling delay, the margin against arg L with C2 and the pole, and the lock point of the synthetic set |
| `model_params` | The synthetic files, and broken files that must fail: a garbled line, a missing key, a wrong list length, an unknown key, a key given twice and others, then values of the design swapped or mis-scaled (reset pulse and window swapped, C1 and C2 swapped, C1 a thousand times too large and too small, R in kOhm, the pump in mA, two bands swapped and others) |
| `model_lock` | Lock from reset on the synthetic set at N = 10 and 16, the band against the search rule, cal_fail with a stuck converter and with a ring 20 % slow, and a reference that stops and comes back |
| `model_monitor` | The monitor at N = 16 with divider errors of 0, +-0.3 % and +-0.5 % and with one edge dropped in eight periods, flagged only at 0.5 % and above, with the count error within 1.5 counts of 512 N e |
| `model_jitter` | A flat output edge density against its closed form, quadrature sums, the shaping of input and ring noise, the pump's low-offset gain (2 pi N / Icp)², and offsets or a carrier that must fail |
| `model_cli` | Every command on the synthetic set, and wrong use and broken files that must fail with status 1 or 2 |

The synthetic set is `tests/cases/model/synthetic.params` and `synthetic.noise`, written by `tests/cases/model/make_synthetic.py`. Its figures are made up for the tests and come from no simulation.

## Model bench

The model bench (`benches/model_bench.py`, bench `model` of the sign-off configuration) writes the parameter file at each corner from transistor simulations of the blocks, then runs `slarix-model`. Every block comes from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the file holds the corner's schematic figures. You can stop the bench after the file with `-D model_stage=params`, which is what `make model-params` does.

| Figure | Deck | How it is measured |
|---|---|---|
| `ring_band_B_hz` | ring | bias, converter, ring with its bank and the eight phase buffers into their spine loads, hold asserted so that the converter's gate filter is shorted, every control input from a source through 100 ohm. One transient steps the band word down through its bands, at one control voltage. Each band is read over two periods of the rising crossings of p0 and p4, after one settling period past the step, and the first band only after six crossings from the start. The control section pauses the transient until the last of those crossings has passed and then steps the band word, so that each band holds for its own periods whatever its speed. Every transient starts on band 31, because the phase buffers' self-bias keeps the ring drifting by a few tenths of a percent over the first 10 ns |
| `ring_vctrl_v` | ring | 0.40 V, vmid less 0.1 V, vmid, vmid plus 0.1 V and 1.30 V |
| bands at vmid | ring | bands 31, 16 and 0 first, which give every band by the rule of the parameter file. Then every band that this estimate lets the search leave for N = 10 to 16, and the band above each, in one more transient after band 31, repeated (at most three times) until every band that the measured figures let the search leave rests on measured bands with the band above it. Band 16 of the first transient serves as an estimate alone, because its first period after the step from band 31 reads about 1 % fast |
| table bands | ring | every band that the search can leave for N = 10 to 16, bands 0 and 31, and the band above a pick wherever the interpolation between the others would move the pick. A band whose vmid figure lies between N times 50 MHz and one count above it (65/64 of that) counts 64 or 65 edges by the phase of its window, so the search can leave it or the band below it, and both are listed |
| other voltages | ring | bands 0 and 31 and the bands of N = 16 are measured at the four other voltages, in one transient each that steps from band 31 through the band above those of N = 16, whose figure is dropped, because the ring takes two or three periods to settle after a step of many bands. Every other band takes its vmid figure times the ratio of that voltage to vmid on the measured bands, interpolated linearly in the band word. On the logic testbench's corner parameter sets, where every band was measured at every voltage, this moved no figure by more than 0.5 % and no lock time by more than 0.02 us, except band 19 at ff_cold (1.35 %), whose own measured Kvco reads 10 % below both neighbours'. A comment line of the file names the bands measured at every voltage |
| `ring_pole_hz` | converter | AC from vctrl to the gate of the ring's tail master, with the converter driving the ring held at its operating point, -3 dB point |
| `pump_up_a`, `pump_dn_a` | static | DC sweep of vctrl from 0.40 to 1.30 V in 100 mV steps through the pump's own bias block, with up or dn held on through the detector's output inverters |
| `filter_*` | static | AC at 1 MHz of the filter netlist with hold released. R, C1 and C2 follow from the admittance at vctrl and the ratio of the zero node to vctrl, so they include the switches' junctions |
| `pfd_reset_s` | detector | both outputs high with no phase error, with both clocks through the two matched reference buffers and two inv_2 inputs on every output |
| `pfd_window_s` | detector | the phase error changes on every 4.5 ns cycle, from 0.35 to 1.05 ns in 0.1 ns steps, lagging and then leading. inwin is read just before the next reference edge. The window is the narrower side's edge plus the reset pulse |
| `divider_delay_s`, `divider_first_count` | divider | N = 16 at 800 MHz from a clock through two kit inverters, with divclk into the detector's buffer and the two cells behind its divided-clock input. The divider is enabled in the low half of the clock, which gives its later first edge (N + 2 clock edges) |
| `bias_start_s`, `tail_start_s` | startup | bias, filter, pump and converter into the ring's tail master, hold asserted, bias_en at 10 ns and osc_en 64 reference cycles later, Gear integration. Each time runs from the enable to the last time that the current is more than 1 % from its mean over the last 200 ns before the next enable or the end |

The bench writes each deck's waveforms with wrdata or reads the numbers that ngspice prints, and the arithmetic on them (the ring's band segments, the pole, the filter values, the window edges, the divider timing, the start-up times and the ring's slope at vmid) runs in `slarix-fit`, built with the measurement tools in `model/measure`. Its tests are `measure_fit` and `measure_fit_cli` in `make unit`.

After the file the bench runs `slarix-model lock --all-ratios`, then `slarix-model loop` at the band and vctrl where the model locks at N = 16, calls `measure_noise` of `benches/noise_bench.py` at that band for the noise file, and runs `slarix-model jitter` at the same point. It passes the noise bench the lock vctrl, with Kvco and the tail gain there. Both come from parabolas through the three table voltages around the lock vctrl, one of the band's frequency and one of the ring's supply current, which the ring decks read over the same periods as the frequency. The slope of each parabola at the lock vctrl is taken, which for a parabola equals the chord 0.06 V either side that the noise bench's own operating point used to measure. It prints the block figures, `lock_time_us` with the band of each ratio, `crossover_mhz`, `phase_margin_deg`, `jitter_ps` with its sources, the CPU time of each block deck and of each part of the noise estimate (`noise_op_cpu_s` is about 0, because no operating point runs), and `model_cpu_s`, the CPU time of the simulators and the script together.

The bench fails rather than go on from a band that it has not measured. It fails when every band counts fast at vmid for a ratio (the search would set `cal_fail`), when the ring table lacks a band that its own figures let the search leave, when the table's picks differ from those that chose its bands, when the model's search leaves a band outside them, and when the noise script is missing. `make bench-test` checks the band rules on a made-up ring whose period is linear in the band word: a ring that counts fast in every band, a table without the band that it picks, and picks that differ from those that chose the table must each fail, and rows scaled from a ring whose tuning is the same in every band must come back exact. The mean ring current over the kept periods of a made-up two-band staircase must come back within 0.07 %, and a segment without enough edges for its current must fail.

## Model bench results

The figures below come from the model bench run through `signoff sim signoff/slarix.toml model --corner CORNER --samples 0`, one corner a run, on 2026-12-21 at commit 078e4b5, on schematic block netlists with the phase buffers' nfets at L 0.18 um, the re-sized ring, the pump at 75 uA and the filter at 12 kOhm, 30 pF and 0.8 pF. The figures in parentheses come from the bench as it stood at commit 830c3e5, run the same way on the same day. The block figures are simulations. The lock time, crossover and margin come from the model on those block fits, and the jitter is an estimate from device noise and simulated sensitivities with the reference taken as noiseless.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Bands that the search can leave at N = 10 to 16 | 16/17, 18/19, 20/21, 22, 23/24, 25, 26 (the same) | 19, 21, 22/23, 24, 25, 26, 27/28 (19, 21, 22, 24, 25, 26, 27/28) | 3, 6/7, 9, 11/12, 14, 15/16, 17 (the same) |
| Kvco at the 800 MHz band, vmid to vmid plus 0.1 V | 375 (360) MHz/V | 270 (275) MHz/V | 254 (256) MHz/V |
| Band where the model locks at N = 16 | 26 (26) | 27 (27) | 17 (17) |
| Pump up current at vmid | 74.7 (74.7) uA | 78.7 (78.7) uA | 74.9 (74.9) uA |
| Converter pole | 44.5 (44.5) MHz | 33.3 (33.3) MHz | 57.9 (57.9) MHz |
| Lock from reset, worst of N = 10 to 16 (at most 16 us) | 10.51 (10.53) us | 10.69 (10.69) us | 10.51 (10.53) us |
| Crossover at N = 16 | 3.22 (3.10) MHz | 2.97 (2.99) MHz | 1.93 (1.94) MHz |
| Phase margin at N = 16, sampling delay included | 55.5 (56.2) degrees | 54.4 (54.2) degrees | 59.2 (59.2) degrees |
| Tail gain at the lock point | 91.1 (90.4) GHz/A | 75.6 (74.7) GHz/A | 45.3 (45.4) GHz/A |
| ISF rms and dc of the ring | 0.367 and 0.007 (0.361 and 0.008) | 0.341 and 0.011 (0.337 and 0.045) | 0.561 and -0.087 (0.569 and -0.106) |
| Jitter (at most 12 ps) | 6.61 (6.64) ps | 7.95 (7.92) ps | 5.73 (5.93) ps |

The band picks are unchanged at tt and ff_cold. At ss_hot the search can now also leave band 23 at N = 12, because band 23 at vmid read 609.0 MHz against 609.8 MHz before, a move of 0.13 % across one count above 600 MHz (609.4 MHz), and the model still locks on band 22 there. Within the pairs that the search can leave, the model locked at N = 10 and 12 at tt on bands 17 and 20 instead of 16 and 21, which the table lets it do. Because each band is now read over exactly two periods, the ring figures moved by up to 0.3 % at tt and ff_cold, and band 26's Kvco at tt by 4 % (784.0 and 821.4 MHz at vmid and 0.1 V above, against 784.7 and 820.8 MHz). Band 15 at ff_cold moved by 0.9 % at vmid (726.1 against 732.8 MHz). It follows band 16 in its staircase, a step of all five bits, and has not settled within the periods read in either version, where its period interpolated between bands 14 and 16 gives 727.9 MHz. Kvco is read to about 5 %, since each ring figure is read to about 0.15 % (the period-to-period spread of the ring deck's time steps) and 0.1 V moves the frequency by only 3 %, so the crossover at tt rose within that accuracy. The tail gain from the ring table agrees with the noise bench's own chord to within 1.3 %. The jitter at ff_cold fell by 0.21 ps through the ring term (3.31 against 3.67 ps), because the kick run now runs at the loop model's lock vctrl, 4 mV below the noise bench's own operating point, and the ISF of 20 kicks moves by a few percent in rms and by up to 0.05 in dc with the phases at which the kicks land (see the note on the ring's jitter term and the phases of the kicks). The lock time moved by 0.02 us at most.

| CPU of the bench, in seconds (target 300 s) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Block decks (`blocks_cpu_s`) | 129 (164) | 108 (124) | 158 (270) |
| of which the ring table (`ring_cpu_s`) | 74 (101) | 59 (72) | 103 (219) |
| Noise estimate (`noise_cpu_s`) | 80 (129) | 69 (115) | 131 (147) |
| of which the kick run (`noise_isf_cpu_s`) | 70 (89) | 55 (71) | 113 (93) |
| Whole bench (`model_cpu_s`) | 210 (293) | 178 (239) | 289 (417) |
| `signoff sim`, user and system time | 212 (296) | 180 (241) | 291 (419) |

At commit 078e4b5 the ff_cold and ss_hot runs had their two cores to themselves, and the tt run shared them for its first minute with another run of this bench. At commit 830c3e5 the tt and ff_cold runs ran side by side. Other work kept the machine at a load of 5 to 7 on 8 cores throughout. The CPU time of one deck moved by up to 50 % with that load: the kick run at ff_cold, unchanged between the two commits but for its vctrl, took 93 s in the run at commit 830c3e5, 113 s in this one, and 141 s when run again by hand beside another deck. A second ff_cold run at commit 831eed3, which changes comments and documents alone, gave every figure again and took 275 s. The ff_cold bench therefore meets 300 s by 3 to 8 % on its two cores, and a busier machine can take it over.

Four cuts made the difference. The ring decks drive their controls from sources through 100 ohm instead of kit buffers, which set the same levels and cost about a seventh of each deck, and the pump, start-up and divider decks drive their static controls the same way. Each band holds for its own periods: the control section pauses the transient, finds the last measured edge from the band's first period and then steps the band word, so that no band waits for a guess. About two pauses a band are made, because each pause costs as much as several time steps. The noise estimate runs no operating point, because the ring decks also read the ring's supply current and the model bench passes the noise bench Kvco and the tail gain at the lock point. The detector's cycle went from 6 to 4.5 ns, which left its figures the same to 0.1 ps, and the edge-noise decks find their trip points on grids of 10, 1 and 0.1 mV and time their edges over 1.4 ns instead of 3 ns. The set-up and operating point of a deck of the whole ring and buffers took about 2 s at ff_cold, so merging decks would save little here.

An earlier run of the same bench on the first ring, with the pump at 100 uA and the filter at 20 pF and 1.3 pF, gave crossovers of 3.57, 3.00 and 2.63 MHz and margins of 45.7, 46.3 and 50.2 degrees at tt, ss_hot and ff_cold, which led to the loop's re-size (`doc/failures/model-loop-bandwidth.md`).

A trial at tt with a lower first guess of each band's frequency, which changes the time spent on each band, moved the ring table by up to 0.7 % (Kvco from 332 to 330 MHz/V on the first ring), so read the ring table to about half a percent.

## Results on the synthetic set

These figures come from the model, from `slarix-model` runs on the synthetic parameter set, not from a schematic or a layout.

| Figure | Value |
|---|---|
| Lock time at N = 16, band 30 | 10.13 us (loop closed at 8.77 us) |
| Lock time at N = 10, band 1 | 10.19 us |
| Worst lock time over N = 10 to 16 | 10.21 us (N = 14) |
| Crossover and margin at N = 16 | 2.55 MHz and 59.5 degrees (Kvco 318.6 MHz/V, Icp 69.5 uA) |
| Step of 2000 ps at N = 16, first and tenth offset | 1976 ps and -244 ps (settled offset -11.5 ps) |

## What the model leaves out

The model holds no device noise in time, so its edge offsets are noiseless, and its jitter is the linear estimate above. The detector has no dead zone, no delay mismatch between its inputs and no charge injection or clock feedthrough, and the pump switches instantly, so the static phase error comes from the up and down currents through the reset pulse alone. The pump current is taken at the vctrl of the start of each step. The hold switches are ideal. Supply and substrate coupling, reference spurs from anything but the pulses, the ring's phase spacing and duty cycle, and the change of the ring's frequency with temperature after calibration are not modelled. The divider's own start-up depends on the phase of `div_en` against the ring (N + 1 or N + 2 edges in the transistor divider), and the model uses the one count of the parameter file. The prescaler's start phase and delay are taken from the divider, because the parameter file has no figures of its own for them.

## Noise sources

The noise bench `benches/noise_bench.py` writes the noise file at one corner. Its function `measure_noise(site, extra, folder)` takes the corner as `corner()` of the loop bench returns it and the kit cells that `kit_cells()` writes, and returns the file's path. You can also run it by hand on the header and netlist that signoff gives a command bench at that corner:

```
python3 benches/noise_bench.py --corner-files HEADER NETLIST --corner tt --vdd 1.8 --temp 27 --out FOLDER
```

It needs `make build` first, because the ring's impulse sensitivity is read by `build/model/slarix-isf`. It prints each source's density at 100 kHz and 1 MHz as it goes, and fails on any failed simulation, missing figure or density that is not a positive number. Every figure is an estimate from device noise and simulated sensitivities on the schematic, because ngspice has no periodic noise analysis and its devices are silent in transient.

### Operating point

The sources are taken at 800 MHz (N = 16), at the band and vctrl where the loop model locks at N = 16, which the model bench passes in with Kvco and `tail_gain_hz_per_a` there from its ring table (see the model bench below). At that vctrl the kick run's ring ran within 0.5 % of 800 MHz (803.2 MHz at tt, 803.2 MHz at ss_hot and 799.9 MHz at ff_cold), inside the bench's limit of 1 %, so the bench runs no operating point of its own.

Run by hand, the bench has no band given. One transient of the bias, converter and ring with its bank, loaded by the eight phase buffers and their spines, runs the band at vmid, 0.1 V below and 0.15 V above, each over five periods in a window of 10 ns that opens 7 ns after the change before it. vctrl for 800 MHz is interpolated between the two levels that bracket it, and `tail_gain_hz_per_a` is the change of frequency over the change of the ring's supply current (the sum of its four tail currents) between them. The bench runs the band above at vmid first, starts from the preset band of the loop bench and moves by one band until the band is the highest that does not count fast at vmid (a count of floor(64 f / 800 MHz) above 64). The step is 25 ps, and 20 ps below 0 C as in the loop bench's transistor decks.

### Sources

| Source | Kind | How it is taken |
|---|---|---|
| `ring` | `output_phase` | Impulse sensitivity from 20 kicks of 4 fC into node p0 in one ring transient (below), and the current noise into p0 from `.noise` of cell 0 frozen at 16 bias points of the cycle, its outputs held and its tail's own contribution taken out |
| `tail` | `tail_current` | `.noise` of the summed tail currents of the four cells, with the bias, the converter at the operating vctrl and the ring's tail master, the ring nodes held at their mean voltage |
| `tail` in `noise_unfiltered_gate.txt` | `tail_current` | The same with the converter's gate filter shorted by its own hold switch, whose on-resistance stays in place with the gate capacitance. The bench writes it into a second noise file, equal to the first in every other line, so that you can run the model on both and see what the filter gives |
| `pump` | `pump_current` | `.noise` of the pump's output current into vctrl held at the operating level, with both switches on, weighted by the detector's pulse width over the reference period (the longer of up and dn in the model bench's detector run, or a run of its own when the bench is run by hand), plus both switches off for the rest |
| `resistor` | `filter_voltage` | `.noise` of the filter's zero resistor as the block instantiates it (4kTR at the corner) |
| `buffer` | `output_time` | `.noise` of phase buffer 0 at its switching bias on node c, over the slew of c in the kick run, plus the spine driver's two inverters at their trip point over their slew into the spine. Node c is driven from both sides of the buffer, so a noiseless current into gate ga, found by two DC sweeps, first puts c at half the supply |
| `edges` | `input_time` | `.noise` at the trip point, over the output slew, of the divider's clock buffer (its TSPC clock gates stood in by fifteen inverters of equal gate area), the divider's output inverters, and both detector input buffers |

Edge noise is turned into time by dividing the noise voltage at the switching bias by the slew of a real edge. Noise above half the edge rate (the carrier for the buffer, the reference for the rest) folds into the band below it, so its integral is spread evenly over that band. Because a chain at its trip point has a higher small-signal gain than an edge sees, these figures are upper bounds. At tt the chains' small-signal gains at dc were 137 to 329 while their output slews were only 0.5 to 2.7 times the 18 V/ns of their input edge. Referred to the input through the small-signal gain and divided by the input slew instead, the same noise is 1e-5 to 3e-4 times lower in power, which bounds the edge sources from below (about 0.03 ps of jitter at tt for the edges, weighting each chain by its share, against 4.6 ps from the upper bound).

The estimate leaves out the TSPC stage that clocks the divided edge and the detector's flip-flops from clock to output (neither has a dc operating point to take `.noise` at), the thermal noise of the bank switches on the ring nodes, and the reference, which is taken as noiseless.

### Impulse sensitivity

The kicks are current pulses of 2 ps rise, 4 ps top and 2 ps fall, one every 4.08 ring periods, so that their phases cover the cycle 1.6 times. They are placed at the target's period, because the vctrl passed in, or that of the operating-point run at the kick run's step, gives 800 MHz there. A period 0.5 % off the target would walk the kicks by 0.4 of a period over the run and bunch them at a few phases, so the bench fails when the kick run's carrier is more than 1 % off and `slarix-isf` fails on a gap of more than an eighth of the cycle. `slarix-isf` finds the rising crossings of p0 - p4 and fits their times with one offset for every stretch between kicks and a ninth-order polynomial for the slow drift of the ring's period, leaving out the edges within 2 periods after each kick while the common mode settles. Each kick's edge shift is the step in the offsets across it. The phase of a kick is taken from the rising crossing before it, and its sensitivity is

Gamma(theta) = -2 pi (shift / T) (qmax / q)

with qmax the node capacitance (the kick charge over the voltage step it leaves, the median of the kicks) times the node's peak-to-peak swing. The tool refuses fewer than 20 kicks, a gap of more than an eighth of the cycle between kick phases, and a fit residual above a quarter of the rms shift.

The ring's phase noise is taken in the form of Hajimiri and Lee with cyclostationary noise. With g(theta) = Gamma(theta) / qmax and S(theta, f) the current noise into p0 at the bias point at theta, one node gives

S_phi(f) = [ <g sqrt(S(f))>^2 + <g^2 S(f0)> - <g sqrt(S(f0))>^2 ] / (2 pi f)^2

where <> is the mean over the cycle and f0 the carrier. The first term carries flicker through the effective dc of the sensitivity, the others the white noise near the harmonics. The eight nodes are taken as equal and independent. The noise that reaches p0 from the pair device on p4 through the shared tail node is counted at p0, and the correlation that it brings between p0 and p4 is ignored. The cell tails' own noise is left to the `tail` source, so it is counted once.

### Figures at tt

Run on the schematic at tt (1.8 V, 27 C) by `benches/noise_bench.py` through the corner files of a scratch command bench, with the ring of the tail master at W = 31 um and L = 1 um, and with the kick run of that time (one kick every 6.08 periods, 3.5 periods of settling, a step of a hundredth of a period): band 26, vctrl 0.8811 V, carrier 801.9 MHz, 137 s of CPU on one core. The ISF has an rms of 0.348 and a dc of -0.001, with qmax 170.3 fC (159.4 fF, swing 1.069 V) and a fit residual of 10 fs. The tail gain is 89.0 GHz/A and Kvco 359 MHz/V at the operating point.

| Source | Kind | At 100 kHz | At 1 MHz |
|---|---|---|---|
| ring | rad²/Hz | 2.95e-8 | 8.28e-11 |
| tail | A²/Hz | 5.40e-18 | 1.36e-19 |
| tail, gate filter shorted | A²/Hz | 1.18e-17 | 3.90e-18 |
| pump | A²/Hz | 8.82e-24 | 4.80e-24 |
| resistor | V²/Hz | 1.99e-16 | 1.99e-16 |
| buffer | s²/Hz | 2.14e-31 | 3.74e-32 |
| edges | s²/Hz | 1.65e-29 | 2.76e-30 |

The device contributions of the same tail `.noise` show that, with the gate filter in place, the bias core's diode gives 70 % of the tail noise at 100 kHz, and the ring's tail master half of it at 1 MHz, where the loop passes the ring's noise. The master is mirrored into the four tails with a total gain of 16.

The jitter below comes from `slarix-model jitter` (N = 16) on the noise files, with parameter files made by hand for these runs rather than by the model bench. Their ring tables (the chosen band and the one above, at vmid, 0.1 V below and 0.15 V above), pump currents, reset pulse and filter resistor come from scratch runs on the schematic at the corner, the filter capacitors are the design's 20 pF and 1.3 pF, and their other figures are those of the model's synthetic test file.

| Corner | Band | ISF rms | ISF dc | Tail gain | Crossover | Margin | Ring | Tail | Pump | Resistor | Buffer | Edges | Total | Total, gate filter shorted |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 26 | 0.348 | -0.001 | 89.0 GHz/A | 3.84 MHz | 45.5° | 1.33 ps | 3.94 ps | 1.51 ps | 0.74 ps | 0.64 ps | 4.60 ps | 6.45 ps | 17.86 ps |
| ss_hot | 27 | 0.340 | 0.027 | 80.1 GHz/A | 3.09 MHz | 48.8° | 1.44 ps | 2.84 ps | 1.58 ps | 0.64 ps | 1.14 ps | 7.16 ps | 8.10 ps | 15.03 ps |
| ff_cold | 17 | 0.582 | -0.097 | 42.2 GHz/A | 2.33 MHz | 51.8° | 3.49 ps | 3.25 ps | 0.94 ps | 0.49 ps | 0.32 ps | 2.09 ps | 5.32 ps | 15.15 ps |

The ss_hot and ff_cold runs took 136 s and 148 s of CPU, and their carriers were 804.5 MHz and 801.6 MHz. The phase margins include the sampling delay. Every total is within the specification's 12 ps, and every total with the gate filter shorted is above it. The tail is over its 3 ps share of the noise and jitter budget of the Slarix architecture at tt and ff_cold, and the edges are over their 1 ps share at every corner. The edge figures are upper bounds, because they take each chain's small-signal gain at its trip point, and the lower bound is far smaller. At ff_cold the ring's sensitivity has a dc of -0.097, so its flicker is carried up to the carrier. The reference is taken as noiseless.

The same bench on the ring before its tail master went to L = 1 um (W = 8 um, L = 0.5 um) gave 6.88 ps at tt with the tail at 4.59 ps, 8.35 ps at ss_hot and 6.76 ps at ff_cold.
