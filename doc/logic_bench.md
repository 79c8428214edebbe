# Logic testbench around the loop model

The control logic of `rtl/` is checked in closed loop by `model/logic/logic_bench.cpp`, which `make build` compiles to `build/model/slarix-logic-bench`. The testbench drives the Verilated `slarix_ctrl` inside the event-driven loop model (see the loop model's user guide), so every search window, loop closing, lock decision and monitor count comes from the real logic acting on a ring, pump, filter and divider fitted at a corner. The three corner parameter sets are the testbench's cases: each of them runs the same list of cases, and the logic itself has no process corner.

## Running it

You run it from the project's root:

```
make build
build/model/slarix-logic-bench [--params-dir DIR]
```

It reads `params_tt.txt`, `params_ss_hot.txt` and `params_ff_cold.txt` from `tests/cases/logic/` (or from DIR), which `make model-params` writes from the schematic block benches of the model bench. A file that is missing or broken, or whose `corner` key does not match its name, stops the testbench with status 1 before any case runs, and no figure is printed. Progress goes to stderr, one line a case and one line a check (`pass` or `FAIL`), followed by the listed misses. The figures go to stdout as `name = value` lines. A case that fails stays in the list, and a model error inside a case counts as a failed check of that case. The exit status is 0 whenever the figures were printed.

`make unit` runs the test `logic_bench_files`, which gives the testbench a missing set, a set under the wrong name, a garbled value and an unknown option, and expects status 1 (2 for the option) with no figures.

Sign-off runs it as the bench `logic` of `signoff/slarix.toml`, once and with no corner, and you run that bench alone with

```
signoff sim signoff/slarix.toml logic
```

| Figure | Meaning | Row (limit) |
|---|---|---|
| `cases` | cases run, over the three corner sets | `logic_cases` (at least 12) |
| `failures` | failed checks | `logic_bench` (0) |
| `cal_fail_flagged` | cases where calibration can't succeed that ended with `cal_fail` and no lock claimed | `calibration_failure` (at least 1) |
| `monitor_missed` | monitor cases with an output error of 0.5 % or more that were not flagged | `monitor_misses` (0) |
| `monitor_false` | monitor cases with an output error of 0.3 % or less that were flagged | `monitor_false_flags` (0) |
| `cpu_s` | CPU seconds of the whole run, against a budget of 180 | none |

## Host sequences

The host follows the Icarus testbench `tb/ctrl_tb.sv`. `rst_n` is released at the falling reference edge after four rising ones, RATIO (N - 10) is written three cycles later, and a manual band is written to BAND as 0x80 + B. The start bit is written as CTRL = 0x07, and the monitor is started with CTRL = 0x0d, which keeps enable and auto_recal set. STATUS is then read every 16 reference cycles until monitor_done, and the signed count error is read from MONITOR (addresses 4 and 5). A register is read by presenting its address and waiting two reference cycles. The addresses come from the logic's package `slarix_regs` through the loop model, so the testbench and the logic cannot disagree on them.

## Checks

A case that must lock passes these checks:

| Check | Rule |
|---|---|
| Lock claimed | `lock` rises within 40 us of the reset release or of the restart, with no `cal_fail` |
| Band | F(B, vmid) is at most f x 65 / 64, and F(B + 1, vmid) is at least f (B = 31 excepted), where F is the model's ring table with the case's faults and f the ring frequency that the divider asks for. This is the search rule with one count of error in each window |
| Settled | the mean edge offsets of two successive 10-cycle windows agree within 10 ps, within 400 cycles of lock |
| Held | no fall of `lock` over the next 200 cycles |
| lol | clear, or still set when the case lost lock on purpose |
| Frequency | the ring within 0.1 % of f |

A case where calibration can't succeed passes when `cal_fail` rises within 80 us, `lock` is never claimed up to 1000 cycles after it, and the loop is left open (hold asserted, pump off). Each such case that passes adds one to `cal_fail_flagged`.

A monitor case passes when the run ends with monitor_done, the flag is set exactly when the output error is 0.5 % or more, the count error lies within 1.5 counts of 512 N e, and lock is held through the run with the counter back on divclk. A fault of 0.5 % or more that keeps the loop from locking is still a flagged error, because a monitor started outside lock reports monitor_error at once, so the testbench then starts the monitor anyway and checks the flag alone.

## Cases

Every case below runs at each of the three corner sets.

| Case | What is done | Passes when |
|---|---|---|
| N 10 to 16 from reset (7 cases) | Reset, RATIO, search and lock | the checks of a locked loop |
| Target above the ring's range | Reference moved so that 16 times it is 10 % above band 31 at the top of the table | cal_fail at band 31 |
| Target below the ring's range | Reference moved so that 10 times it is 10 % below band 0 at the bottom of the table | cal_fail at band 0 |
| Band 0 1 % below target | Ring table scaled (`ring_fast`) to put band 0 at 0.99 x 500 MHz at vmid, N = 10 | lock, band 0 or the band that the rule allows |
| Band 0 20 % above target | Band 0 at 1.2 x 500 MHz, N = 10 | cal_fail at band 0 |
| Band 31 20 % below target | Band 31 at 0.8 x 800 MHz, N = 16 | cal_fail at band 31 |
| Kvco 0 | `kvco_scale` = 0, N = 16 | cal_fail after exactly two closings |
| C1 cut tenfold | `c1_scale` = 0.1, N = 16 | a claimed lock holds 2000 cycles with no lol and settles, or no lock is claimed and cal_fail follows two closings |
| Ring 2 % fast at the low rail | In lock, the table is scaled until the ring at 0 V is 2 % above the target | lol within 16 cycles, a new search, and lock again |
| Ring 2 % slow at the high rail | The same to 2 % below the target at vdd | lol within 16 cycles, a new search, then lock, or cal_fail where the scaled ring no longer brackets the target at vmid |
| Ring 2 % fast with the converter stuck | In lock, `kvco_scale` = 0 and the ring 2 % fast, so vctrl runs to the rail to no effect | lol within 16 cycles, the sequence restarts, and cal_fail after two closings |
| First divided edge 2 ns ahead at closing | `first_edge_early` set so that the first divided edge after `div_en` leads its reference edge by 2 ns | lock, and no cycle slip: divided and reference edges paired by count from the closing end less than half a period apart |
| RATIO written in lock | N = 16 to N = 10 while locked | restart within 3 cycles, lock at N = 10, RATIO reads 0, lol clear |
| Reset during the search | `rst_n` pulled low 200 cycles after the release, in the search, and released 4 cycles later with N = 13 | blocks off with hold asserted, band 16, N = 16 and STATUS clear in reset, then lock at N = 13 |
| Start bit while tracking | CTRL = 0x07 in lock at N = 14 | restart, CTRL reads 0x05, lock again, lol clear |
| BAND override | The searched band of N = 16 written with override after the release | closing within 80 cycles of the release with no search, lock, BAND reads 0x80 + B |
| BAND override out of reach | A band whose tuning range misses the target by more than 2 % | cal_fail after two closings |
| Reference stops for 2 us | No reference edges for 2 us in lock | loss of lock when the reference returns, lock again with lol set |
| Monitor, N = 16 and N = 10, output +-0.5 % and +-0.3 % (8 cases) | `ratio_offset` = e, so the loop locks with the output off by e | flagged at 0.5 %, not at 0.3 % |
| Monitor in clean lock, auto_recal on | No fault | no flag, count error within 1.5 counts of 0, no restart |
| Monitor, divider at N - 1 | `divider_short`, N = 16 (output 6.25 % low) | flagged |
| Monitor, divider dropping one edge in eight | `divider_drop`, N = 16 (output 0.78 % high) | flagged |
| Monitor with loss of lock mid-run | 1000 cycles into the window the ring is made 2 % fast at the low rail | lol, monitor_done with monitor_error, counter back on divclk, lock again, and a second run clean |

The output errors of the monitor cases use `ratio_offset`, which lengthens every divided period by the same fraction. The model's `divider_error` adds whole ring edges instead, and each added edge moves the divided clock by one ring period (2 ns at N = 10). In a trial run on the synthetic set such a loop did not claim lock at N = 10, so the monitor could not be judged at 0.3 % that way.

## Results

The corner sets were regenerated by `make model-params` on 2026-12-21 after the ring's re-bias for its extremes and the pump's re-size to 45 uA. A run of `signoff sim signoff/slarix.toml logic` on those sets printed `cases` = 108, `failures` = 0, `cal_fail_flagged` = 22, `monitor_missed` = 0, `monitor_false` = 0 and `cpu_s` = 17 (model). Before that they were regenerated after the phase buffers' nfets went to L 0.18 um, and after the ring's re-size and the loop's re-size to 75 uA, 30 pF and 0.8 pF. A run of `signoff sim signoff/slarix.toml logic` on the latest sets printed `cases` = 108, `failures` = 0, `cal_fail_flagged` = 21, `monitor_missed` = 0, `monitor_false` = 0 and `cpu_s` = 24 (model). After the register addresses moved into the package `slarix_regs`, the same run at commit f84280c printed the same figures with `cpu_s` = 25.2 (model). A run of `build/model/slarix-logic-bench` on the sets of the re-size printed `cases` = 108, `failures` = 0, `cal_fail_flagged` = 21, `monitor_missed` = 0, `monitor_false` = 0 and `cpu_s` = 23.1 (model). The per-case table below was not made again from that run. It comes from the earlier sets, which the fit of the first ring, the 100 uA pump and the 20 pF filter gave.

These earlier results come from the model, not from a schematic or a layout run of the loop, in a run of `signoff sim signoff/slarix.toml logic` on the corner sets in `tests/cases/logic/` of that time, which `make model-params` wrote from the schematic block benches of the model bench. The run printed `cases` = 108, `failures` = 0, `cal_fail_flagged` = 23, `monitor_missed` = 0, `monitor_false` = 0 and `cpu_s` = 26.6, and every one of the five rows was met. Lock times are counted from the reset release, and the band is the one that the search left.

| Case | tt | ss_hot | ff_cold |
|---|---|---|---|
| N 10 from reset | pass, 10.27 us, band 17 | pass, 10.35 us, band 21 | pass, 10.17 us, band 4 |
| N 11 from reset | pass, 10.19 us, band 20 | pass, 10.33 us, band 23 | pass, 10.35 us, band 8 |
| N 12 from reset | pass, 10.21 us, band 22 | pass, 10.25 us, band 25 | pass, 10.39 us, band 11 |
| N 13 from reset | pass, 10.17 us, band 24 | pass, 10.35 us, band 27 | pass, 10.67 us, band 14 |
| N 14 from reset | pass, 10.27 us, band 25 | pass, 10.25 us, band 28 | pass, 10.39 us, band 16 |
| N 15 from reset | pass, 10.23 us, band 27 | pass, 10.25 us, band 29 | pass, 10.27 us, band 17 |
| N 16 from reset | pass, 10.19 us, band 28 | pass, 10.27 us, band 30 | pass, 10.23 us, band 19 |
| target above the ring's range | pass, cal_fail | pass, cal_fail | pass, cal_fail |
| target below the ring's range | pass, cal_fail | pass, cal_fail | pass, cal_fail |
| band 0 1 % below target | pass, band 1 | pass, band 0 | pass, band 0 |
| band 0 20 % above target | pass, cal_fail | pass, cal_fail | pass, cal_fail |
| band 31 20 % below target | pass, cal_fail | pass, cal_fail | pass, cal_fail |
| Kvco 0 | pass, cal_fail at 38.05 us | pass, cal_fail at 38.17 us | pass, cal_fail at 37.93 us |
| C1 cut tenfold | pass, lock at 10.51 us | pass, lock at 10.53 us | pass, lock at 10.59 us |
| ring 2 % fast at the low rail | pass, lol after 7, band 26 | pass, lol after 8, band 28 | pass, lol after 7, band 17 |
| ring 2 % slow at the high rail | pass, lol after 8, out of reach after the change, cal_fail | pass, lol after 8, out of reach after the change, cal_fail | pass, lol after 8, band 24 |
| ring 2 % fast with the converter stuck | pass, lol after 9, cal_fail | pass, lol after 10, cal_fail | pass, lol after 9, cal_fail |
| first divided edge 2 ns ahead at closing | pass, band 28, last offset -0.0 ps | pass, band 30, last offset -0.0 ps | pass, band 19, last offset -0.0 ps |
| RATIO written in lock | pass, band 17 | pass, band 21 | pass, band 4 |
| reset during the search | pass, band 24 | pass, band 27 | pass, band 14 |
| start bit while tracking | pass, band 25 | pass, band 28 | pass, band 16 |
| BAND override | pass, band 28 | pass, band 30 | pass, band 19 |
| BAND override out of reach | pass, cal_fail | pass, cal_fail | pass, cal_fail |
| reference stops for 2 us | pass, band 28 | pass, band 30 | pass, band 19 |
| monitor N 16, output +0.5 % | pass, 41 counts, flag 1 | pass, 41 counts, flag 1 | pass, 41 counts, flag 1 |
| monitor N 16, output -0.5 % | pass, -41 counts, flag 1 | pass, -41 counts, flag 1 | pass, -41 counts, flag 1 |
| monitor N 16, output +0.3 % | pass, 25 counts, flag 0 | pass, 24 counts, flag 0 | pass, 24 counts, flag 0 |
| monitor N 16, output -0.3 % | pass, -25 counts, flag 0 | pass, -24 counts, flag 0 | pass, -24 counts, flag 0 |
| monitor N 10, output +0.5 % | pass, 26 counts, flag 1 | pass, 25 counts, flag 1 | pass, 25 counts, flag 1 |
| monitor N 10, output -0.5 % | pass, -26 counts, flag 1 | pass, -26 counts, flag 1 | pass, -26 counts, flag 1 |
| monitor N 10, output +0.3 % | pass, 15 counts, flag 0 | pass, 15 counts, flag 0 | pass, 15 counts, flag 0 |
| monitor N 10, output -0.3 % | pass, -16 counts, flag 0 | pass, -15 counts, flag 0 | pass, -15 counts, flag 0 |
| monitor in clean lock, auto_recal on | pass, 0 counts, flag 0 | pass, 0 counts, flag 0 | pass, 0 counts, flag 0 |
| monitor, divider at N - 1 | pass, -512 counts, flag 1 | pass, -512 counts, flag 1 | pass, -512 counts, flag 1 |
| monitor, divider dropping one edge in eight | pass, no lock, 0 counts, flag 1 | pass, 64 counts, flag 1 | pass, no lock, 0 counts, flag 1 |
| monitor with loss of lock mid-run | pass, band 26 | pass, band 28 | pass, band 17 |

The rail cases scale the whole ring table, by +13.2, +9.7 and +9.9 % for the fast case and by -15.8, -11.6 and -14.3 % for the slow case at tt, ss_hot and ff_cold. In the slow case at tt and ss_hot band 31 then no longer reaches the target at vmid, so that case ends in `cal_fail`, which the check expects. At ff_cold it locks again at band 24. The case of a divider that drops one edge in eight never claims lock at tt and ff_cold, because each dropped edge moves the divided clock by a ring period, so the flag there comes from the monitor refusing to run outside lock and not from its count. With C1 cut tenfold the model's loop still locks and holds at all three corners, so that case checks the held lock rather than `cal_fail`.

## Listed misses

This run has no listed miss. A case that fails is printed as `miss CASE: [check] ...` at the end of the progress output and stays in the list.

## Sensitivity

A scratch copy of the logic with the monitor threshold at N counts (0.2 %) in place of 2N, built outside the project, was run on three copies of the model tests' synthetic set, each with its `corner` key set to one of the three names. It gave `monitor_false` = 12 (the four 0.3 % cases at each corner set) and `failures` = 12, with every other figure unchanged. A second scratch copy with the sequencer's retry removed, run on the corner sets, gave `failures` = 9: the Kvco 0 case, the stuck converter case and the out-of-reach override ended in `cal_fail` after one closing at each corner set. Neither copy is kept, and the logic in `rtl/` is unchanged.
