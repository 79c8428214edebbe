# Control logic

The control logic runs the start-up sequence, the band search, lock detection, the frequency monitor and the register port of the PLL. It is synthesisable SystemVerilog, one module a file, with `slarix_ctrl` at the top. Everything runs on the reference clock except the edge counter, which runs on `cntclk`.

| Module | Contents |
|---|---|
| `slarix_ctrl` | Registers, reset and `inwin` synchronisers, and the blocks below |
| `slarix_sequencer` | Start-up sequence, band search, loop closure and the lock timeout |
| `slarix_edge_counter` | `cntclk` edge counter with its window and result handshake |
| `slarix_lock_detect` | Lock and loss of lock from `inwin` |
| `slarix_monitor` | Output frequency check over 4096 reference cycles |
| `slarix_sync` | Two-flop synchroniser |
| `slarix_regs` | Package of the register addresses |

## Ports

The reference clock input is named `ref_clk`, because `ref` is a keyword in SystemVerilog.

| Port | Direction | Function |
|---|---|---|
| `ref_clk` | in | 50 MHz reference, clock of the logic |
| `rst_n` | in | Reset, asserted asynchronously and released on `ref_clk` after two edges |
| `cntclk` | in | Counter clock from the divider (divclk, or the output divided by 8 while `cnt_sel` is high) |
| `inwin` | in | PFD in-window flag, sampled through two flops |
| `addr[3:0]`, `wdata[7:0]`, `we` | in | Register write port, sampled on the rising edge of `ref_clk` |
| `rdata[7:0]` | out | Register read data, valid one cycle after `addr` |
| `band[4:0]` | out | Ring band word |
| `sel[2:0]` | out | Divider ratio N - 10 |
| `cnt_sel` | out | Counter clock select, high while the monitor runs |
| `hold` | out | Filter hold to vmid |
| `pump_en`, `bias_en`, `osc_en`, `div_en` | out | Block enables |
| `lock`, `lol`, `cal_fail` | out | Status |

Every output comes straight from a flop. A write is lost while the reset synchroniser is still releasing, so the first write must come at least three reference cycles after `rst_n` rises.

## Sequence

Hold is asserted from reset, so the filter sits at vmid while the bias starts. The table gives each state with its outputs and its length in reference cycles.

| State | bias_en | osc_en | div_en | hold | pump_en | Length |
|---|---|---|---|---|---|---|
| Idle | 0 | 0 | 0 | 1 | 0 | 1 after reset, or while `enable` is low |
| Precharge | 1 | 0 | 0 | 1 | 0 | 64 |
| Settle | 1 | 1 | 1 | 1 | 0 | 4 after each band change |
| Count | 1 | 1 | 1 | 1 | 0 | 64 |
| Drain | 1 | 1 | 1 | 1 | 0 | until the count returns, 5 to 7 typically, 32 at most |
| Close | 1 | 1 | 0 | 1 | 0 | 1 |
| Arm | 1 | 1 | 1 | 1 | 0 | 1 |
| Track | 1 | 1 | 1 | 0 | 1 | until restart or lock timeout |
| Fail | 1 | 1 | 1 | 1 | 0 | until restart |

A count above 64 is fast and a count of 64 or less is slow. The first window counts band 16, and the word then moves by 8, 4, 2 and 1, down when fast and up when slow. The fifth decision keeps the word, or lowers it by one when fast. If that leaves word 0, a sixth window counts band 0. The search ends in Fail (with `cal_fail` set) at band 31 counting slow or at band 0 counting fast. A count that has not returned after 32 cycles, for example because `cntclk` is dead, is taken as slow.

The counter window is opened and closed in the reference domain and resampled on `cntclk`. The start and the stop pass through the same synchroniser, so the count is off by one edge at most. The result is held in the `cntclk` domain and a toggle carries its arrival back through two flops. Each decision takes about 74 cycles, so a five-decision search takes about 370 cycles (7.4 us) and a six-decision search about 445 cycles.

The divider is held for one cycle in Close and released on a reference edge in Arm. The pump stays off for that one cycle, so that the up state which the PFD holds from the reference edge inside Close does not reach the filter. The transistor divider gives its first rising edge N + 1 input cycles after div_en rises plus its clock-to-output delay (about 1.6 ns past N cycles at 800 MHz), so it lands just after the next reference edge and clears the up state that the PFD holds from the Close edge. The pairing stays right while the ring's drift over one reference period is smaller than that delay, which a band at vmid within one count of the target gives (0.3 ns at most against about 1.6 ns). A first edge that came ahead of the reference edge would leave the PFD one cycle behind, with an up pulse of nearly a full reference period.

Lock is declared after `inwin` has been high for 64 consecutive cycles, and is lost when `inwin` is low in 4 of the last 16 cycles. `lock` falls one cycle after a restart. If lock has not been declared 512 cycles after the loop closes, the sequence runs once more from Precharge. A second miss ends in Fail.

A restart returns to Precharge with band 16 and clears `cal_done` and `cal_fail`. It follows a loss of lock while `auto_recal` is set, a write of a legal value to RATIO, or a write of the start bit. With override set in BAND, Precharge is followed by Settle at the written band and then Close, and no window is counted.

## Monitor

The monitor runs only in lock. A write of `monitor_start` sets `cnt_sel`, waits 8 cycles for the clock select to settle, counts `cntclk` over 4096 cycles and subtracts 512 N. An error of 2N counts or more sets `monitor_error`. The run also ends with `monitor_error` set when lock is lost during it, and at once when it is started outside lock. A count that does not return reads as -32768.

## Registers

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | 3 monitor_start, 2 auto_recal, 1 start, 0 enable | 0x05 | Bits 3 and 1 act on write and read as 0 |
| 1 | RATIO | 2:0 N - 10 | 6 (N = 16, 800 MHz) | A value above 6 is ignored. A legal write restarts the sequence |
| 2 | BAND | 7 override, 4:0 band | 0x10 written | Reads override and the band word in use |
| 3 | STATUS | 5 monitor_error, 4 monitor_done, 3 cal_fail, 2 cal_done, 1 lol, 0 lock | 0 | lol is sticky and clears on a write with bit 1 set |
| 4 | MONITOR_LOW | 7:0 of the signed error | 0 | Read only |
| 5 | MONITOR_HIGH | 15:8 of the signed error | 0 | Read only |

The addresses are the parameters `ADDR_CTRL` to `ADDR_MONITOR_HIGH` of the package `slarix_regs`, which `slarix_ctrl` and `tb/ctrl_tb.sv` import. The loop model takes them from the same file: CMake reads the package into a generated C++ header and stops when a line of it does not read as an address. Verilator could export the parameters itself with a public marker, but the Verilated model then hangs in its destructor. Keep the package first in a file list, because Icarus needs a package ahead of its imports.

`cal_done` is set when the loop closes. The reset value of RATIO gives the top of the range, so that a host that writes nothing gets 800 MHz.

## Testbenches and targets

The targets are in `tb/logic.mk` (`make -f tb/logic.mk TARGET`, with `BUILD` pointing to a build folder outside the repository if you like).

| Target | What it runs |
|---|---|
| `logic-lint` | Verilator `--lint-only -Wall` on the RTL and on the cosimulation wrapper |
| `ctrl-test` | `tb/ctrl_tb.sv` in Icarus, ending with `N passed, N failed`. The target fails unless every case passes |
| `reset-test` | `tb/reset_test.sv` in Icarus, printing `unknown_bits` and `checked_bits` and exiting non-zero on an unknown output bit |
| `cosim` | `ctrl_cosim.so` for ngspice's d_cosim, built by `tb/build_cosim.sh` |
| `cosim-example` | `benches/ctrl_cosim_example.sp` |
| `behav` | `benches/behav_loop.sp` and its plot |

`tb/ctrl_tb.sv` closes the loop around a behavioural ring, divider and prescaler. Its bands step 1.64 % and its Kvco is 0.25 of the frequency per volt. The loop model moves vctrl a tenth of the way to its target each cycle and gives `inwin` once it is within 2 mV. Its cases cover searches to known bands, a tie, the band 0 and band 31 ends, the override, ratio, start and enable controls, loss of lock with and without `auto_recal`, the monitor at 0, +-0.3 % and +-0.5 % (and with a divider at N - 1 or dropping one edge in eight), loss of lock during a monitor run, a tuning stuck at Kvco = 0, and a ringing loop whose `inwin` drops 8 cycles in every 48. Before its last line it prints `cases`, `cal_fail_flagged`, `monitor_missed`, `monitor_false` and `failures` as `name = number`.

A search to a known band places that band 0.04 % below the target, so the band above counts fast whatever the phase of the window. A band between the target and 1/64 above it can count either way. The ratio-change case, where the bands are not placed, accepts either result. The case with band 0 1 % below the target demands band 0, although band 1 then lies 0.62 % above the target. It holds for the bench's fixed window phase, where band 1 counts 65, and a change of the sequence timing can move it.

## Cosimulation

`tb/ctrl_cosim.sv` wraps `slarix_ctrl` with one input and one output vector, because vlnggen reorders separate ports. Bit order in the d_cosim instance is most significant first.

| Vector | Bits, first to last |
|---|---|
| input, 17 bits | `ref_clk cntclk inwin rst_n we addr[3:0] wdata[7:0]` |
| output, 17 bits | `band[4:0] sel[2:0] cnt_sel hold pump_en bias_en osc_en div_en lock lol cal_fail` |

Verilator starts every flop at 0, so hold is low until the first reference edge with `rst_n` low. Hold `rst_n` low across at least one reference edge at the start of a deck. d_cosim passes the library name to `dlopen`, so give `simulation="ctrl_cosim.so"` and put the build folder on `LD_LIBRARY_PATH`. XSPICE bridges and d_cosim default to 1 ns delays. The example deck sets 1 ps on the adc_bridge, 100 ps on the logic and 100 ps edges on the dac_bridge. It writes RATIO and then BAND with override from PWL sources, each write holding `we` high across exactly one rising reference edge. The wrapper prints the band and count of every search decision to the simulator's log as `decision_K_band` and `decision_K_count`. Register reads are not brought out.

## Behavioural loop

`benches/behav_loop.sp` closes the loop from reset around the compiled RTL with behavioural blocks: an oscillator whose bands step 1.64 % from 492 MHz with Kvco at 0.25 of the frequency per volt, a divide-by-16 preset to its terminal count while `div_en` is low, a free-running divide-by-8, a tri-state PFD with a 0.8 ns reset pulse and `inwin` sampled 2 ns after the reference edge, a 100 uA pump and the filter with its hold switches. `make behav` runs it and draws `doc/plots/behavioural_lock.png` (vctrl, band word and the divided-to-reference edge offset against time). The figures below come from that run, N = 16, with no process corner because no block is a transistor.

| Decision | Band | Count |
|---|---|---|
| 1 | 16 | 52 |
| 2 | 24 | 58 |
| 3 | 28 | 62 |
| 4 | 30 | 64 |
| 5 | 31 | 65 |

| Figure | Value |
|---|---|
| Final band | 30 |
| Loop closed after reset release | 8.78 us |
| Lock flag after reset release (`lock_time_us`) | 10.06 us |
