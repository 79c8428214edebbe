# Detector benches over their CPU time

The CI run of the third landing took 92, 106 and 118 s of CPU for `benches/pfd.sp` and 102, 60 and 55 s for `benches/closure.sp` at tt, ss_hot and ff_cold, against 90 s a corner in the architecture's table (section "Corners and CI"). Both faults on the detector rerun these benches at every corner, so each second counts up to three times.

## Cause

The detector bench ran its nine phase errors as nine 20 ns reference cycles of one transient with the step capped at 20 ps throughout, although the detector is quiet for most of each cycle. Each of the five bisection steps ran two more cycles (48 ns), and each of the seven later transients began with `alterparam` and `reset`, which reload the circuit for about 1.5 s of CPU each. A copy of the deck at tt, timed step by step, spent about 30 s on the transfer (9693 time points), 32 s on the bisection and 15 s on the two frequency runs.

The closure bench spends about 18 s of its CPU before the transient starts, while ngspice reads the circuit. Without the divider netlist the same deck takes 5 s to get there, so 13 s of it comes from `blocks/divider.spice`. The rest is the transient, where the corners of the 800 MHz clock hold the step near 35 ps. In the new deck Newton needs 7.1 iterations a time point at ff_cold against 4.8 at tt, which makes that corner the slowest.

## Fix

The detector bench now runs each phase error and each window probe as a short transient of its own from a detector held clear by en, with the earlier edge at 2 ns and the end 4.7 ns after the later edge. The clock edges move with `alter` on the pulse sources, so no run reloads the circuit. The zero-error run has a second aligned cycle, measured after the first, because the window flip-flops otherwise start from whatever state the operating point found, and a toggle of one of them inside the power window added 3 uW at ff_cold in a trial without it. The frequency runs start at 2 ns and average at a 300 ps cap. Both benches solve with KLU and device bypass, and the closure bench ends its second window 2 ns after the reference edge rather than 5 ns.

## Runs

Each pair below ran through `signoff sim` at the same time, the previous deck in a worktree at commit a6fbb13 and the new one at adcd4ca (the closure deck is the same at 8e472b3 and adcd4ca), on a machine that other work loaded with about 7 runs on its 8 cores. All figures are from the schematic.

| Detector bench | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| CPU (s) | 111.2 | 50.8 | 104.4 | 45.2 | 114.1 | 51.3 |
| reset_pulse_ns (row 0.5 to 1.2) | 0.74419 | 0.74419 | 1.03701 | 1.03692 | 0.55672 | 0.55669 |
| inwin_lead5, inwin_lag5, inwin_zero | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 |
| window_lead_ns, window_lag_ns | 0.698 | 0.698 | 0.805 | 0.805 | 0.539 | 0.539 |
| linearity_error_ps | 2.62 | 2.38 | 3.72 | 3.38 | 3.81 | 3.70 |
| gain | 1.00083 | 1.00067 | 1.00108 | 1.00090 | 1.00081 | 1.00068 |
| drive_skew_ps | 67.41 | 67.41 | 79.85 | 79.83 | 61.75 | 61.76 |
| power_uw | 62.10 | 62.11 | 56.51 | 56.51 | 68.42 | 68.43 |
| net_duty_slow_div | 0.38919 | 0.38890 | 0.38908 | 0.38914 | 0.38905 | 0.38896 |
| net_duty_fast_div | -0.40536 | -0.40504 | -0.40409 | -0.40380 | -0.40581 | -0.40569 |

| Closure bench | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| CPU (s) | 65.2 | 30.9 | 70.9 | 32.9 | 120.6 | 51.5 |
| lead_ns | 3.6174 | 3.6174 | 3.4743 | 3.4800 | 3.7279 | 3.7279 |
| first_net_error_ps (row at most 100) | 4.06 | 4.13 | 0.12 | 2.68 | 12.12 | 12.20 |
| longest_up_ns (row at most 1.2) | 0.7226 | 0.7228 | 1.0513 | 1.0529 | 0.5787 | 0.5788 |
| second_up_ns | 0.7142 | 0.7143 | 1.0513 | 1.0529 | 0.5707 | 0.5707 |
| divider_start_cycles | 17.159 | 17.159 | 17.126 | 17.126 | 17.143 | 17.143 |

The rows keep their figures to within 0.1 ps for the reset pulse and 2.6 ps for the closure rows. The linearity figure fell by 0.1 to 0.35 ps and the net duties moved by up to 0.0003, because every run now has its own time grid and the frequency runs take longer steps. At ss_hot the closure's lead moved by 6 ps and its net dn error from 0.1 to 2.7 ps. A copy of the closure deck at ff_cold with a 10 ps cap gave a net dn error of 0.1 ps and 0.534 ns for both up pulses, so these figures carry the 100 ps cap's error in their integrals, before and after the change alike, far inside the limits.

The CI run of the third landing put the previous decks at 92 to 118 s and 55 to 102 s. The pairs above ran slower than that for the previous decks, so the new decks can be expected at roughly half the CI figures, though no CI run has measured them yet.

## Tried and not used

- A step set by the truncation error (chgtol 1e-16 to 1e-15 with a cap of 100 to 200 ps) in the old transfer run took 38 to 61 % fewer time points, but moved single widths by up to 11 ps against a run capped at 5 ps, and the linearity figure read 3.4 to 8.8 ps against 3.0 ps. The 5 ps run also showed that the 20 ps cap reads every width about 4 ps long, the same at every error.
- A 50 ps cap in the window probes left the edges at tt and ss_hot where they were, but moved them at ff_cold from 0.539 to 0.433 ns (lead) and 0.486 ns (lag).
- In the closure bench, a smooth clock without breakpoints (a tanh of a sine) took 44 % fewer time points, but moved the lead from 3.617 to 2.898 ns and the up pulses by 25 to 63 ps at tt. Starting the clock 3 ns rather than 6 ns before reference edge 1 changed the divider's start by 0.41 input cycle at ff_cold (lead 3.727 to 3.238 ns), and trtol at 20 left the iterations at ff_cold where they were and moved the lead by 21 ps.
- Bypass alone and KLU alone each took about a sixth off the closure run at tt. Together they took a third, and moved no figure of the previous deck at tt by more than 0.3 ps.

## Second cut

The clean-clone CI run that followed took 50, 53 and 61 s of CPU for the detector bench and 45, 45 and 72 s for the closure bench at tt, ss_hot and ff_cold, with all 8 cores busy. That meets the 90 s a run of the architecture's table (section "Corners and CI"), but the whole run was over its 150 CPU-minute budget, and with both faults these two decks run twelve times in every CI run.

### Cause

A copy of the detector deck at ff_cold, timed run by run, spent 21 s on the nine transfer runs, 14 s on the ten window probes and 14 s on the two frequency runs. In the capped runs almost every step sat at the 20 ps cap (19.3 ps on average across the edges and 19.9 ps between them), so the cap and not the truncation error set the number of points, and the quiet stretches cost as much as the edges. The frequency runs take about 9 Newton iterations a point wherever the truncation error sets the step, and hold about half of the bench's iterations.

### Fix

The short runs now set a 500 ps cap and pace the step near the edges with two sine waves of 60 ps period on 1 fF, switched on by a PWL source that each run sets with `alter`. They hold the step at 19 ps on average where the detector switches, and the rest of the run takes long steps. The window bisection starts from the bracket that the transfer runs give (in window at 0.3 ns, out at 1 ns) and takes four steps instead of five, which leaves a 44 ps bracket instead of 53 ps. The frequency runs are capped at 1 ns. The zero-error power is now integrated (see the failure note "Detector power misread with uneven steps").

### Runs

Each pair ran through `signoff sim` one after the other, the previous deck at commit 494a391 and the new one at aacbfe0, on a machine that other work loaded. The same two decks also ran back to back in ngspice with each corner's header as `signoff sim` writes it and `rusage` added, which gives the Newton iterations. The tt header for those runs was written by hand (tt models, 1.8 V, 27 C, typical resistors and capacitors) and gave the same reset pulse as `signoff sim` to 0.01 ps. All figures are from the schematic.

| Detector bench | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| CPU through `signoff sim` (s) | 48.5 | 28.9 | 46.1 | 26.5 | 35.2 | 29.1 |
| CPU in the ngspice pairs (s) | 46.4 | 35.9 | 46.1 | 32.8 | 58.9 | 26.8 |
| Newton iterations | 52782 | 39653 | 50006 | 37226 | 60347 | 47001 |
| Time points, rejected ones included | 12409 | 8403 | 12083 | 8072 | 12705 | 8478 |
| reset_pulse_ns (row 0.5 to 1.2) | 0.74419 | 0.74426 | 1.03692 | 1.03784 | 0.55669 | 0.55526 |
| inwin_lead5, inwin_lag5, inwin_zero | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 |
| window_lead_ns | 0.698 | 0.672 | 0.805 | 0.803 | 0.539 | 0.497 |
| window_lag_ns | 0.698 | 0.716 | 0.805 | 0.847 | 0.539 | 0.497 |
| Largest move of an up, dn or net width (ps) | | 1.6 | | 1.2 | | 3.6 |
| linearity_error_ps | 2.38 | 3.91 | 3.38 | 3.78 | 3.70 | 3.96 |
| gain | 1.00067 | 1.00092 | 1.00090 | 1.00111 | 1.00068 | 1.00107 |
| drive_skew_ps | 67.41 | 67.09 | 79.83 | 80.09 | 61.76 | 61.87 |
| power_uw | 62.11 | 61.99 | 56.51 | 56.44 | 68.43 | 68.54 |
| net_duty_slow_div | 0.38890 | 0.38905 | 0.38914 | 0.38897 | 0.38896 | 0.38880 |
| net_duty_fast_div | -0.40504 | -0.40499 | -0.40380 | -0.40376 | -0.40569 | -0.40543 |

Every inwin figure of the transfer reads as before at every corner. The widths moved by at most 3.6 ps, inside the 4 ps by which the 20 ps cap itself reads every width long, and the linearity figure, which that error dominates, by up to 1.5 ps. The window edges moved by up to 42 ps, and each new bracket overlaps the old one. At ff_cold the previous deck read in window at 0.5125 ns and out at 0.5656 ns, and the new one in at 0.475 ns and out at 0.519 ns, so the edge lies between 0.5125 and 0.519 ns and each midpoint is within its own half bracket (27 and 22 ps) of it.

With the patch `tests/faults/pfd_window_one_sample.patch` applied, the new deck gave inwin_lead5 = 1 at tt, ss_hot and ff_cold (27.7, 30.5 and 31.5 s), so pfd_window_div_leading still fails at every corner.

The CPU of one run changed by up to a half from the next with the load, so the iteration counts are the better measure. By them the new deck does 75, 74 and 78 % of the previous deck's work at tt, ss_hot and ff_cold, not the half that was aimed at. The frequency runs hold about half of what is left, and nothing tried on them (below) cut their iterations by more than 6 % without moving the net duty by more than the bench resolves.

### Closure bench, not cut

The closure deck is unchanged. Its cost is the divider counting at 800 MHz from the release (25.6 ns) to the end of the second window (72.7 ns), about 38 input cycles at about 40 points each. At ff_cold Newton takes about 8 iterations a point, about 16700 in all. Every figure it prints needs that span, because the second pairing comes 16 input cycles after the first. Reading the circuit now takes about 3 s before the transient, not the 18 s noted above, and the operating point, which ngspice finds by gmin stepping, about 2.7 s more. The present deck took 28.8, 28.9 and 37.4 s at tt, ss_hot and ff_cold in runs through `signoff sim` at commit 494a391 (the first run at ff_cold, on a busier machine, took 65.9 s). With the patch `tests/faults/pfd_closure_live.patch` the same deck gave 27.2, 27.4 and 27.0 ns of up in the first window, so closure_first_pulse still fails at every corner. These attempts, all on the schematic, were measured and dropped:

| Attempt | Corner | Result |
|---|---|---|
| Clock as a tanh of a sine with the pulse's mid-swing times, 100 ps cap | ff_cold | 1258 points against 2091, but 15837 iterations against 16716 and 343 steps rejected, lead 24 ps shorter |
| The same clock (48 ps from 10 to 90 %) with a 30 ps cap | ff_cold | 12755 iterations, up pulses 30 ps shorter (towards 0.534 ns from a 10 ps cap) |
| The same deck through `signoff sim` | all three | 35.5, 32.8 and 47.0 s against 28.8, 28.9 and 37.4 s for the present deck minutes later, so no gain at tt and ss_hot |
| Paced step from the clock start, 500 ps cap | ff_cold | 12927 iterations and 500 steps rejected |
| Clock started three cycles later, same phase at the release, on the 30 ps deck | ff_cold | 2 % fewer iterations than that deck |
| method=gear, abstol 1e-10, vntol 1e-4 and 1e-3, gshunt 1e-12 and 1e-10, itl4 30, bypass off | ff_cold, to 40 ns | iterations within 6 % of the present deck, bypass off doubled the CPU |
| reltol 3e-3 | ff_cold, to 40 ns | 10 % fewer iterations, figures not checked |

### Tried and not used on the detector bench

- Pacing with 160 ps sine waves on 100 fF, where the step follows the period rather than chgtol, gave 37763 iterations and 1665 rejected steps at ss_hot against 36093 and 1173.
- In the frequency runs, pacing at 180 and 360 ps periods raised the iterations by 36 and 19 %. reltol 2e-3 cut them by 6 % and moved the net duty by 0.003. trtol 1 and 20, method=gear, xmu 0.4, cshunt 1e-16, 2 fF on every load output, and clock pulses 1 ns high changed them by -6 to +60 %.
- Leaving the falling edges of the zero-error run unpaced saved about 300 points, but read the power 1.8 uW low at tt.
