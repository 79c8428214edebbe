# Slarix

Slarix is an eight-phase clock-multiplier PLL for SKY130. One loop multiplies a 50 MHz reference by
N = 10 to 16 and delivers eight phases, 45 degrees apart, at 500 to 800 MHz to the four receive lanes
of a serial bridge chip. It runs from 1.8 V within 5 % either way, over -40 to 125 C. A 5-bit band
search sets the ring's capacitor bank before the analog loop closes, and the control logic carries
the search, a start-up sequencer, lock detection, a frequency monitor and a small register block.

```
ref_in -> refbuf -> pfd -> pump -> filter --vctrl--> v2i -> ring (4 differential cells, 5-bit bank) -> 8 phase buffers -> ph[7:0]
                     ^ inwin          ^ hold                 ^ band[4:0]                              | tap of buffer 0
                     |     bias ------+----------------------+                                        v
                     +------------- divclk <-- divider (TSPC, 10..16, divide-by-8 monitor prescaler, counter clock select)
   control logic (SystemVerilog): sequencer, band search, lock and loss of lock, monitor, registers
```

Every block is a hand-written SPICE subcircuit in `blocks/` on the PDK's nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1 and its standard cells, and `blocks/slarix.spice` wires them. The logic
is in `rtl/`. No block is drawn yet, so every figure below comes from schematic netlists.

## Results

Every figure below comes from schematic netlists, because no block is drawn yet. The rows of the
specification come from the clean-clone CI run of `make test` (`signoff run`) on 2026-12-21 at
commit d832943, the first with the phase buffers' nfets at L 0.18 um. Each row names its bench,
and the bench says whether the figure is a transistor simulation (schematic) or the loop model
fitted to transistor block simulations at that corner (model). The verdict was SIGNOFF OPEN: 29 of
33 rows were met, and phase_spacing and the three flow rows stand in `signoff/pending`.

| Row (limit) | tt | ss_hot | ff_cold | Bench, source |
|---|---|---|---|---|
| range_low, lowest output inside the control window (at most 500 MHz) | 251.6 MHz | 222.2 MHz | 416.1 MHz | ring, schematic |
| range_high, highest output (at least 800 MHz) | 1241.7 MHz | 1122.0 MHz | 1631.2 MHz | ring, schematic |
| range_gaps (0 MHz) | 0 | 0 | 0 | ring, schematic |
| band_tuning, least tuning in band steps (at least 2.5) | 5.26 | 4.18 | 4.81 | ring, schematic |
| ring_band0_vmid, project row (at most 492 MHz) | 284.6 MHz | 242.6 MHz | 457.1 MHz | ring, schematic |
| ring_band31_vmid, project row (at least 812.5 MHz) | 1032.2 MHz | 955.2 MHz | 1358.6 MHz | ring, schematic |
| phase_spacing, worst of 16 samples (at most 6 ps) | 9.44 ps, open | 8.78 ps, open | 12.12 ps, open | phases, schematic |
| lock_time, worst of N = 10 to 16 from reset (at most 16 us) | 10.41 us | 10.63 us | 10.55 us | model |
| jitter, 10 kHz to 25 MHz at 800 MHz (at most 12 ps) | 6.54 ps | 7.97 ps | 5.76 ps | model, an estimate from device noise and simulated sensitivities with the reference noiseless |
| lock_tt and lock, largest edge offset over the last 20 cycles (at most 250 ps) | 4.51 ps | 7.67 ps | 2.74 ps | loop, settling run (fitted ring and divider, other blocks on transistors) |
| static_phase_error (at most 120 ps) | 4.44 ps | 5.77 ps | 2.65 ps | loop, settling run |
| spur (at most -30 dBc) | -62.6 dBc | -64.0 dBc | -69.4 dBc | loop, settling run |
| power at tt (at most 24 mW) | 17.42 mW | 15.67 mW | 20.14 mW | loop, transistor segment (every block on transistors) |
| model_agreement, largest gap on a 2 ns step in lock (at most 20 %) | 5.3 % | 6.4 % | 5.2 % | loop, transistor segment against the model |
| logic_bench, failed checks (0) | 0 | | | logic, model |
| logic_cases (at least 12) | 108 | | | logic, model |
| calibration_failure, cases flagged (at least 1) | 21 | | | logic, model |
| monitor_misses, monitor_false_flags (0) | 0, 0 | | | logic, model |
| reset_unknowns (0), reset_coverage | 0 of 5859 bits | | | reset, Icarus |
| pfd_reset_pulse (0.5 to 1.2 ns) | 0.744 ns | 1.037 ns | 0.557 ns | pfd, schematic |
| pfd_window rows (lead and lag of 5 ns out, aligned in) | met | met | met | pfd, schematic |
| closure_first_pulse, project row (at most 100 ps) | 4.1 ps | 0.1 ps | 12.1 ps | closure, schematic |
| closure_no_long_up, project row (at most 1.2 ns) | 0.723 ns | 1.051 ns | 0.579 ns | closure, schematic |
| precharge_error, project row (at most 10 mV) | 0.135 mV | 0.740 mV | 0.007 mV | bias_hold, schematic |
| tail_start_error, project row (at most 0.5 %) | 0.020 % | 0.079 % | 0.032 % | tail_startup, schematic |
| flow_setup, flow_hold, flow_violations | open: the OpenROAD flow script is not written | | | |

The model bench also prints the loop's figures at N = 16 and 800 MHz, from the gains that it
measures through the real bias. The design targets are a crossover of 1.8 to 3.3 MHz and at least
50 degrees of phase margin, sampling delay included.

| Model bench figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Kvco at the 800 MHz band, vmid to vmid plus 0.1 V | 368 MHz/V | 260 MHz/V | 253 MHz/V |
| Icp at vmid | 74.7 uA | 78.7 uA | 74.9 uA |
| Converter pole | 44.5 MHz | 33.3 MHz | 57.9 MHz |
| Crossover | 3.16 MHz | 2.95 MHz | 1.93 MHz |
| Phase margin | 55.9 degrees | 54.5 degrees | 59.2 degrees |
| Jitter by source: tail (v2i, bias and ring tails), edges (divider and PFD path, an upper bound), ring, pump, resistor, buffers | 4.50, 4.20, 1.34, 1.50, 0.84, 0.49 ps | 3.05, 6.89, 1.37, 1.76, 0.82, 1.01 ps | 3.93, 1.98, 3.53, 0.96, 0.58, 0.24 ps |

| Bench CPU time (budget) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring (480 s a corner) | 545 s | 521 s | 1280 s |
| phases (90 s a sample) | 30 to 49 s | 22 to 62 s | 30 to 59 s |
| model (480 s a corner) | 505 s | 504 s | 690 s |
| loop split run (900 s a corner) | 1306 s | 1092 s | 1811 s |
| pfd (120 s a corner) | 92 s | 106 s | 118 s |
| closure (120 s a corner) | 102 s | 60 s | 55 s |
| bias_hold, tail_startup (120 s a corner) | under 2 s | under 2 s | under 2 s |
| logic (180 s, once) | 24.1 s | | |

These CPU times come from the same CI run. The ring's is ngspice's own figure. The ring bench at
every corner, the model bench at every corner and the loop bench at every corner are over their
budgets, and they stand in `signoff/pending`. The CPU time of a bench depends on what else the
machine runs: through `signoff sim` with fewer runs beside it, the ring bench at ff_cold took 735 s,
the model bench at ff_cold 454 s and the loop bench at ff_cold 1362 s on the same day. Below 0 C
every deck that runs the ring on transistors caps its step at 20 ps, because longer steps across
the phase buffers' edges still fail Newton now and then (see the note on Newton failures at
ff_cold). The whole `make test` took 40.2 minutes on 8 cores (2158 s for the rows, 197 s for the
faults), and 35.8 minutes in the run before it on the same decks but for the noise bench's windows,
against the 30 minutes that CI aims at. Both runs shared the machine with the drawing of the ring on
two cores. A third run of the same decks at commit 27b5c19, with nothing else on the machine, took
35.6 minutes (1907 s for the rows, 177 s for the faults), and its ff_cold transistor segment alone
took 11.5 minutes. The loop bench at ff_cold is the longest run. In the faster run `signoff` started it 6.1
minutes into the rows, once every run of the ring and phases benches had started, and it took 25.1
minutes, of which the transistor segment alone took 11.8.

The open rows of the specification and the project's own open items are in `signoff/pending`, which
CI prints. `doc/crossings.md` gives the crossings, two of which break the design.

The whole transistor deck (`make whole-loop`, every analog block on transistors and the logic in
cosimulation) was last run on the first ring, before the re-size of the ring and the loop. It ran
100 reference cycles after closure in about 32 minutes of CPU at tt, and through `signoff sim` gave
a lock error of 28.7 ps with 12.14 mW but drifted 14.4 ps between its last two 10-cycle windows, so
the bench refused it as not settled. `doc/plots/transistor_lock_tt.png` shows a run of the same path
by the bench script that settled. `doc/loop.md` gives the details.

## Set-up

You need the tools listed under Tools. On a fresh machine two commands do all the set-up.

| Command | What it does |
|---|---|
| `make loop` | Builds the measurements, the model and the logic, runs the loop bench's split run at tt through `signoff sim` (about 20 minutes of CPU), and plots the settling run's lock transient to `doc/plots/settling_run_tt.png` and the phase-step responses of the transistors and the model to `doc/plots/step_agreement_tt.png` |
| `make test` | Builds everything from source, runs the unit tests, runs `signoff run signoff/slarix.toml` whole and prints `signoff/pending` |

`.ci/run` installs the system packages and then calls `make test`. `make whole-loop` runs the whole
transistor deck at tt (about 35 minutes) and plots it to `doc/plots/transistor_lock_tt.png`, and
`CORNER=ss_hot` or `CORNER=ff_cold` picks another corner for either loop target. `make behav` runs the behavioural
loop from reset around the logic and plots `doc/plots/behavioural_lock.png`, and `make tables`
regenerates the gm/ID and delay tables in `sizing/tables/`. `make model-params` regenerates the logic testbench's corner parameter sets in `tests/cases/logic/` from the model bench, and `make crossings` runs the short benches at the four crossing corners (`doc/crossings.md`).
`signoff sim signoff/slarix.toml logic` runs the logic testbench closed around the loop model at the
three corner parameter sets, as its user guide, Logic testbench around the loop model, describes.

## Sign-off

`signoff` is a tool that the project needs: it is installed on the machine, and the project never
edits or wraps it. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failure stands in `signoff/pending` with its reason, so the design is not signed off.

## Tools

| Tool | Used for |
|---|---|
| signoff | sign-off of every specification row |
| ngspice 45 | every circuit simulation, with d_cosim for the logic |
| Verilator | lint, the cosimulation model of the logic, and the logic inside the loop model |
| Icarus Verilog | the reset test and the Icarus testbench of the logic (`tb/ctrl_tb.sv`) |
| g++ and CMake | the measurements and their tests |
| Python 3 | the bench scripts, and matplotlib for the plots |

## Repository

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block, and the top netlist `slarix.spice` |
| `benches/` | ngspice testbenches, the loop bench script and the plot script |
| `rtl/` | the control logic in SystemVerilog |
| `tb/` | the logic testbenches, among them the one closed around the loop model, and the cosimulation wrapper |
| `model/` | the C++ loop model around the Verilated logic, the measurements, and their tests |
| `sizing/` | the gm/ID and delay table generator and its tables |
| `signoff/` | the sign-off configuration and the open items |
| `doc/` | block guides, the design review, design failure notes and plots |
| `tests/` | test cases and fault patches |
