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
