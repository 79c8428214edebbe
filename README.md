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

Every block is a hand-written SPICE subcircuit in `blocks/` on the PDK's nfet_01v8 and pfet_01v8,
their lvt kinds, res_high_po and cap_mim_m3_1 and its standard cells, and `blocks/slarix.spice`
wires them. The logic is in `rtl/`. No block is drawn yet, so every figure comes from schematic
netlists or from the loop model fitted to them.

Each block, bench and model has its user guide, listed below, and each design failure met so far
has a short note with its cause and fix in `doc/failures/`.

| Guide | File |
|---|---|
| Ring oscillator and V-to-I converter | `doc/ring.md` |
| Phase buffer | `doc/phasebuf.md` |
| Phase-frequency detector | `doc/pfd.md` |
| Charge pump | `doc/pump.md` |
| Divider | `doc/divider.md` |
| Control logic | `rtl/README.md` |
| Loop bench | `doc/loop.md` |
| Loop model | `doc/model.md` |
| Logic testbench around the loop model | `doc/logic_bench.md` |
| Loop with transistor blocks | `doc/loop_swaps.md` |
| Crossings | `doc/crossings.md` |

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block, and the top netlist `slarix.spice` |
| `benches/` | the ngspice decks and bench scripts that sign-off and the make targets run, the plot scripts and the results page generator |
| `benches/studies/` | decks and scripts that made figures in the guides and that nothing runs by itself, with an index |
| `rtl/` | the control logic in SystemVerilog, with its register addresses in the package `slarix_regs` |
| `tb/` | the SystemVerilog testbenches of the logic and the cosimulation wrapper |
| `model/` | the C++ loop model around the Verilated logic (`loop/`), the logic testbench around it (`logic/`), the measurements (`measure/`) and their tests |
| `sizing/` | the gm/ID and delay table generator and its tables |
| `signoff/` | the sign-off configuration and the open items |
| `doc/` | the user guides, the design review, the results page, design failure notes and plots |
| `tests/` | test cases and fault patches |

## Set-up

You need these tools on PATH. `.ci/run` installs the system packages (make, CMake, g++, Python 3)
and stops with a message when one of the others is missing.

| Tool | Used for |
|---|---|
| signoff | sign-off of every specification row |
| ngspice 45 | every circuit simulation, with d_cosim for the logic |
| Verilator | lint, the cosimulation model of the logic, and the logic inside the loop model |
| Icarus Verilog | the reset test and the Icarus testbench of the logic (`tb/ctrl_tb.sv`) |
| g++ and CMake | the measurements, the loop model and their tests |
| Python 3 | the bench scripts and the results page, and matplotlib for the plots |

On a fresh machine two commands do all the set-up, and each builds what it needs first:
`make loop` runs the main job (the loop bench's split run at tt) and `make test` runs the tests and
the whole sign-off. `make build` alone builds the measurements, the loop model, the logic testbench
and the cosimulation library, and lints the logic. `JOBS=N` sets the number of compile jobs.

## Use

| Command | What it does |
|---|---|
| `make unit` | Runs the unit tests: the C++ tests through ctest, the Icarus testbench and reset test of the logic, and the tests of the bench scripts and of the results page |
| `make test` | Builds everything from source, runs the unit tests, runs `signoff run signoff/slarix.toml` whole and prints `signoff/pending`. `.ci/run` installs the system packages and then calls it |
| `make results` | Writes `doc/results.md` from the last `signoff run` in `build/signoff/slarix/` and the CI run's times in `build/ci_times.txt`, which `.ci/run` writes and prints. `.ci/run` runs it after the sign-off |
| `make loop` | Runs the loop bench's split run at tt through `signoff sim` (about 13 to 17 minutes of CPU), prints each stage as it runs, and plots the settling run's lock transient to `doc/plots/settling_run_tt.png` and the phase-step responses of the transistors and the model to `doc/plots/step_agreement_tt.png` |
| `make whole-loop` | Runs the whole transistor deck at tt (about 60 minutes of CPU) and plots it to `doc/plots/transistor_lock_tt.png` |
| `make behav` | Runs the behavioural loop from reset around the logic and plots `doc/plots/behavioural_lock.png` |
| `make model-params` | Regenerates the logic testbench's corner parameter sets in `tests/cases/logic/` from the model bench |
| `make crossings` | Runs the short benches at the four crossing corners (`doc/crossings.md`) |
| `make tables` | Regenerates the gm/ID and delay tables in `sizing/tables/` |

`CORNER=ss_hot` or `CORNER=ff_cold` picks another corner for either loop target. To run one bench,
use `signoff sim signoff/slarix.toml BENCH --corner CORNER`. For example,
`signoff sim signoff/slarix.toml logic` runs the logic testbench closed around the loop model at
the three corner parameter sets, as its user guide, Logic testbench around the loop model,
describes.

`signoff` is a tool that the project needs: it is installed on the machine, and the project never
edits or wraps it. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failure stands in `signoff/pending` with its reason, so the design is not signed
off.

## Results

The clean-clone CI run of `make test` on 2026-12-22 at commit 3c0307e, on schematic netlists,
ended `SIGNOFF OPEN`. Every row met before is still met at tt, ss_hot and ff_cold, and the eight
ring rows at the ring's own extremes (ss_hot moved to -40 C and ff_cold moved to 125 C) are now met
too, on the ring re-biased from a replica of its load (see the ring guide). phase_spacing (one
sample of 16 at each corner above 6 ps) and the three rows of the logic's flow stand in
`signoff/pending`, which also holds the project's own open items and which CI prints at the end of
every run. That run took 60.1 CPU-minutes and 16.2 minutes on 8 cores, and the run at commit
5b84284, from a fresh clone with only documents changed, 69.5 CPU-minutes and 16.2 minutes with
the same figures, both within the 150 CPU-minutes that CI must keep to. The loop bench alone is over
its own target of 10 minutes a corner, at ff_cold (761 and 733 s). A last run at commit 82c1c47,
after the buffers' nodesets moved into one helper, gave the same figures in 98.1 CPU-minutes and
29.9 minutes on a machine that other work shared, with the loop bench at 664, 588 and 937 s. `make results` wrote
`doc/results.md` from the run at commit 5b84284, with every
row at each corner, its limit, status and source, the ring's figures at its five points (supply
pushing and temperature reach among them), the open items and each bench's CPU time, so the
figures are not copied here. `make crossings` met every row at the four crossings on the same
blocks (see the guide Crossings). The whole transistor deck last ran at tt on the ring before its
re-bias (see the Loop bench guide).
