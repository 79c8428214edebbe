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

Each figure names the run that made it. Runs marked signoff come from `signoff sim signoff/slarix.toml BENCH`
or `signoff run`. The others were run with plain ngspice on the same decks and corner models.

| Quantity | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| PFD reset pulse (0.5 to 1.2 ns) | 0.744 ns | 1.037 ns | 0.557 ns | `benches/pfd.sp` through signoff, schematic |
| PFD lock window, either side | 0.70 ns | 0.80 ns | 0.54 ns | `benches/pfd.sp` through signoff, schematic |
| First net dn time after the divider restarts, less the lead of the first divided edge (at most 100 ps) | 4.1 ps | 0.1 ps | 12.1 ps | `benches/closure.sp` through signoff, schematic |
| vctrl from vmid when the first count starts (at most 10 mV) | 0.0099 mV | 0.1145 mV | 0.0002 mV | `benches/bias_hold.sp` through signoff, schematic |
| Tail current over the first count window, from its settled value (at most 0.5 %) | 0.052 % | 0.066 % | 0.035 % | `benches/tail_startup.sp` through signoff, schematic |
| Pump up and down current at vmid | 98.4 uA | 98.7 uA | 98.3 uA | `benches/pump.sp`, schematic |
| Pump up/down mismatch, 0.40 to 1.30 V, 16 seeds | 1.09 % | 1.02 % | 1.02 % | `benches/pump.sp` DC part, schematic |
| Band 0 and band 31 at vmid | 278 and 1039 MHz | 239 and 963 MHz | 447 and 1377 MHz | ring bench through `signoff sim`, schematic with floorplan wire loads |
| Least band tuning (at least 2.5 steps) | 5.16 steps | 4.15 steps | 4.44 steps | ring bench through `signoff sim`, schematic with floorplan wire loads |
| Kvco at 800 MHz at the preset band (26, 27, 17) | 374 MHz/V | 264 MHz/V | 253 MHz/V | two ring transients 0.05 V either side of the lock point, plain ngspice, schematic (`doc/ring.md`) |
| Worst adjacent phase-spacing error, mismatch off | 0.59 ps | 0.90 ps | 0.36 ps | `benches/phases.sp` through signoff, schematic, ring before its re-size |
| Worst adjacent phase-spacing error over 16 fixed-seed samples (at most 6 ps) | 9.15 ps | 8.63 ps | 9.72 ps | `benches/phases.sp` through signoff, schematic, ring before its re-size (ss_hot and ff_cold from the bench's previous version, as the phase buffer guide says) |
| Phase buffers' current with en low, ring stopped (eight buffers) | 0.045 uA | 0.74 uA | 0.011 uA | `benches/phases.sp` through signoff, schematic, ring before its re-size |
| Divider ratios 10 to 16 at 800 MHz | all right | all right | all right | `benches/divider.sp`, schematic |
| Behavioural loop from reset: lock flag | 10.06 us | | | `benches/behav_loop.sp` (behavioural blocks, real logic) |
| Loop from reset with filter, bias, pump, refbufs and PFD as transistors: lock flag | 10.22 us (band 29) | | | `benches/swaps/cumulative_pfd.sp`, schematic with behavioural oscillator and divider, see `doc/loop_swaps.md` |

The loop rows come from the split run of the loop bench (`doc/loop.md`), because the whole
transistor deck needs about 30 minutes of CPU a corner against the bench's 15. The bench fits the
ring and divider on the whole transistor netlist, runs the loop from reset with that fit in place of
the ring, buffers and divider and every other block on transistors, and then runs ten reference
cycles of a 2 ns phase step on transistors alone, started in lock. The settling run gives the lock,
static phase error and spur rows, and the transistor segment gives the power row and the check of
the count and of the correction's sign.

Every figure in this table comes from the loop bench in a clean-clone run of `make test`
(`signoff run`), on schematic netlists.

| Loop figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Largest edge offset over the last 20 cycles (lock, at most 250 ps) | 2.1 ps | 2.4 ps | 1.4 ps | settling run |
| Mean edge offset (static phase error, at most 120 ps) | 1.6 ps | -0.5 ps | 1.2 ps | settling run |
| Reference spur on tap 0 (at most -30 dBc) | -54.5 dBc | -70.6 dBc | -75.9 dBc | settling run, fitted oscillator |
| Lock flag from reset | 2.943 us | 2.943 us | 2.983 us | settling run |
| Analog power in lock (at most 24 mW at tt) | 12.11 mW | 11.17 mW | 14.40 mW | transistor segment |
| Step on transistors: first and last offset, C1 change | 1952 / -361 ps, +10.3 mV | 1941 / -491 ps, +16.7 mV | 1979 / -455 ps, +16.4 mV | transistor segment |
| CPU time of the split run (budget 15 min) | 11.8 min | 9.9 min | 22.3 min | loop bench |

The whole transistor deck (`make whole-loop`, every analog block on transistors and the logic in
cosimulation, schematic) runs 100 reference cycles after closure in about 32 minutes of CPU at tt.
Through `signoff sim` at tt it gave a lock error of 28.7 ps, a mean offset of -1.2 ps, a spur of
-55.2 dBc on phase 0 at the spine load and 12.14 mW, with the lock flag at 2.943 us, but its last two
10-cycle windows differed by 14.4 ps, so the bench refused it as not settled. The deck runs at a
truncation tolerance of 20, and its edge offsets wander by about 20 ps from cycle to cycle. A run of
the same path by the bench script outside sign-off settled (0.1 ps) and is the one that
`doc/plots/transistor_lock_tt.png` shows.
A whole `make test` on a clean clone took about 35 minutes on 8 cores, of which the loop bench at
ff_cold is the longest run.

The open rows of the specification and the project's own open items are in `signoff/pending`, which
CI prints.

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
