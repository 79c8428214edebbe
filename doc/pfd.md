# Phase-frequency detector

The detector is the usual tri-state circuit built from kit cells. Two sky130_fd_sc_hd__dfrtp_1 flip-flops with D tied high are clocked by ref and div. An a21boi_1 on their outputs requests the reset, and a delay of one clkdlybuf4s50_1 and one clkdlybuf4s15_1 carries it to both RESET_B pins. The delay widens the reset pulse, so at zero phase error up and dn are both high for 0.56 to 1.04 ns over the three corners and the pump switches open fully on every cycle. This keeps the transfer free of a dead zone.

The same gate also requests the reset while en is low. In the top netlist en is div_en_d, so the detector is held clear for as long as the logic holds the divider.

Each flip-flop output drives its complementary pair through kit inverters. The inverted output (upb, dnb) comes from one inv_2 and the true output (up, dn) from an inv_1 followed by an inv_2.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref | input | Reference clock from its refbuf, rising edge active |
| div | input | Divided clock from its refbuf, rising edge active |
| en | input | Low holds both flip-flops in reset, wired to div_en_d |
| up, upb | output | Pump up command and its complement, full swing |
| dn, dnb | output | Pump down command and its complement, full swing |
| inwin | output | High while the last reference and divided-clock edges lay within the lock window |

## Lock window

The signal up or dn (a nand2_1 of upb and dnb) is sampled by two dfxtp_1 flip-flops. One is clocked by ref delayed through five clkdlybuf4s50_1 cells, the other by div delayed through an identical chain. A nor2_1 of the two samples gives inwin, so inwin is high only when both samples are low.

The reference sample catches a divided clock that lags. Up then stays high from the reference edge until the late divided-clock edge and the reset pulse have passed. A divided clock that leads is invisible to that sample, because dn rises at the divided-clock edge and the reference edge resets both flip-flops before the delayed reference arrives. The divided-clock sample catches that case, since it falls while dn is still high. The window edge on either side therefore lies near the sample delay less the reset pulse and the flip-flop delays. Because the delay chains and the reset path are built from the same kinds of cells, the window tracks the reset pulse over corners.

Note that the divided-clock sample changes state a little over 2 ns after the divided-clock edge. Away from lock that edge can fall anywhere in the reference cycle, so the control logic must pass inwin through a synchroniser before it uses it.

## Hold at loop closure

The logic drops div_en for one reference cycle when it closes the loop, and raises it again on the next reference edge. The detector is cleared when div_en_d falls and released after that reference edge, because div_en_d follows the edge by the logic's clock-to-output delay. The first divided edge after the restart then pairs with the next reference edge, whether it comes before or after it, so the first pulse has the sign and width of the real phase error. Without the hold, the reference edges of the closing cycle set up while the divider is stopped, and a first divided edge that leads the reference leaves the detector a cycle behind (see the failure note "Detector a cycle behind at loop closure").

While en is low up and dn stay low, so the reference sample of the lock window reads 0 and inwin can read high. The logic counts inwin only while it tracks, so this does no harm.

## Results

The figures below come from the schematic (no layout exists) in the testbench `benches/pfd.sp` at commit aacbfe0, run through `signoff sim signoff/slarix.toml pfd` at each corner. A positive error means that div lags ref. Both clocks pass through 100 ohm and a clkbuf_2, en comes from a buf_2, and each pump output is loaded by two inv_2 inputs as a stand-in for the pump switches. The window edges come from four bisection steps between 0.3 and 1 ns, the bracket that the transfer runs give, so each is known to within 22 ps.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Reset pulse at zero error (ns) | 0.744 | 1.038 | 0.555 |
| Window, div leading (ns) | 0.67 | 0.80 | 0.50 |
| Window, div lagging (ns) | 0.72 | 0.85 | 0.50 |
| Gain of up minus dn against error | 1.001 | 1.001 | 1.001 |
| Largest departure from a straight line, -5 to +5 ns (ps) | 3.9 | 3.8 | 4.0 |
| Skew of up against upb and dn against dnb (ps) | 67 | 80 | 62 |
| Supply power at zero error (uW) | 62.0 | 56.4 | 68.5 |
| Net up duty, div at 45 MHz | 0.389 | 0.389 | 0.389 |
| Net up duty, div at 55 MHz | -0.405 | -0.404 | -0.405 |
| CPU time of the bench (s) | 28.9 | 26.5 | 29.1 |

inwin read 4.5 ns after the later edge was as follows at every corner.

| Phase error (ns) | -5 | -2 | -1 | -0.3 | 0 | +0.3 | +1 | +2 | +5 |
|---|---|---|---|---|---|---|---|---|---|
| inwin | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 0 | 0 |

The up and dn widths grow with the error from the reset pulse upward, also at 0.3 ns, so the transfer has no dead zone. The power budget of the architecture is 0.2 mW at tt. The reset pulse must lie between 0.5 and 1.2 ns at every corner, and ff_cold leaves 55 ps above the lower bound. The a21boi_1 reset gate made the pulse 15 to 25 ps longer than the nand2_1 that it replaced, and the window at ss_hot moved down by one bisection step from 0.86 ns.

The CPU times are the bench's own figure (pfd_cpu_s). Each run went through `signoff sim` right after a run of the previous deck (commit 494a391) at the same corner, on a machine that other work loaded, and the previous deck took 48.5, 46.1 and 35.2 s in those runs. The load changed from minute to minute, so the CPU of one run can differ by half from the next. By Newton iterations, which the load does not move, the new deck does 75, 74 and 78 % of the previous deck's work at tt, ss_hot and ff_cold, and its two frequency runs hold about half of that. The failure note "Detector benches over their CPU time" gives both sets of runs, the Newton iterations of each deck and the figures that moved.

## Closure

`benches/closure.sp` runs the detector with the reference buffer, the divided-clock buffer, their clock loads and the TSPC divider at N = 16, wired as in the top netlist. The divider is clocked at 800 MHz from a pulse source with 60 ps edges through 100 ohm and two kit inverters, and the reference at 50 MHz through 100 ohm. A kit dfrtp_1 on the logic's clock buffer stands for the logic's div_en flip-flop and releases the divider through the buf_2 driver on reference edge 1. The 800 MHz clock starts 6 ns before reference edge 1. The reference edges from edge 2 on come 5.5 ns late, which puts the first divided edge ahead of the reference as a ring that drifted fast over the closing cycle would. The bench integrates up and dn from the release to 5 ns after the first reference edge, and from there to 2 ns after the next reference edge. Each figure below is from `signoff sim signoff/slarix.toml closure` on the schematic, run beside a run of the previous deck as for the detector bench (which took 65, 71 and 121 s).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Lead of the first divided edge (ns) | 3.617 | 3.480 | 3.728 |
| First pulses: dn, up (ns) | 4.336, 0.723 | 4.529, 1.052 | 4.319, 0.579 |
| Net dn time less the lead (ps, row at most 100) | 4.1 | 2.7 | 12.2 |
| Longest up time in a reference cycle (ns, row at most 1.2) | 0.723 | 1.053 | 0.579 |
| Input cycles from div_en_d to the first divided edge | 17.2 | 17.1 | 17.1 |
| CPU time of the bench (s) | 31 | 33 | 52 |

So the first pulse after the release is a dn pulse of the lead plus the reset pulse, and up never stays on for longer than the reset pulse. The step cap of 100 ps limits how well the integrals read these pulses. A copy of the deck at ff_cold with a 10 ps cap gave a net dn time 0.1 ps from the lead and 0.534 ns for both up pulses, so most of the 12 ps at ff_cold is the step's error and not the detector's.

With the hold removed by `tests/faults/pfd_closure_live.patch`, the same bench gave 27.2, 27.4 and 27.0 ns of up in the first window at tt, ss_hot and ff_cold, and 14.1, 14.5 and 13.8 ns in the second, so both closure rows fail at every corner.

## Testbench

`benches/pfd.sp` is a plain ngspice deck. It expects the corner's models, the kit standard cells and `blocks/pfd.spice` to be supplied with it, and it holds no paths of its own, so you run it through `signoff sim signoff/slarix.toml pfd --corner CORNER`, which supplies them. Each phase error and each window probe is a short transient of its own, and en holds the detector clear until 0.1 ns so that every run starts from a clear state. The earlier clock edge comes at 2 ns, when the flip-flops have left reset (at 1.2 ns at ss_hot), and the run ends once inwin has been read 4.5 ns after the later edge. inwin settled within 2.4 ns of the later edge at ss_hot, and the bench counts a failed measurement if it reads differently 1 ns before the read. The zero-error run has two aligned cycles and is measured in the second, so that the window flip-flops start it in window, as they do in lock, and its supply charge is integrated over a whole reference cycle from 5 ns before the edges. The two frequency runs keep eight reference cycles.

The step is held near 20 ps wherever an edge time or a window probe is read, and capped at 1 ns in the frequency runs, which only average. A cap cannot change within a run, so the short runs set a cap of 500 ps and pace the step instead. Two sine waves of 60 ps period, each on 1 fF and tied to nothing else, are switched on by the source vpace from just before each clock edge, for 1 ns after the earlier edge and 3 ns after the later one (3 ns after all four edges in the zero-error run, and from the earlier edge to 3 ns after the later one in the window runs). Their truncation error holds the step at 19 ps on average, and the rest of each run takes long steps. The power is the supply charge over the cycle divided by the period, because `meas avg` of the supply current departed from its integral under the uneven steps (see the failure note "Detector power misread with uneven steps"). The bench moves the clock edges between runs with `alter` on the two pulse sources, because `alterparam` needs a `reset`, which reloads the circuit for about 1.5 s of CPU each time. It solves with KLU and device bypass, which together moved no width of the previous deck at tt by more than 0.1 ps.

It prints these figures as `name = number` lines.

| Figure | Meaning |
|---|---|
| up_ns_TAG, dn_ns_TAG, net_ns_TAG | up and dn pulse widths and their difference at each error |
| inwin_TAG | inwin as 0 or 1 at each error |
| reset_pulse_ns | time that up and dn are both high at zero error |
| drive_skew_ps | largest mid-swing offset between a pump output and its complement |
| pulse_swing_pct | lower peak of the up and dn pulses at zero error, in percent of vdd |
| power_uw | supply power of the detector over the zero-error cycle |
| linearity_error_ps, gain | departure from a straight line of unit slope, and the slope from -2 to +2 ns |
| window_lead_ns, window_lag_ns | lock window edges from the bisection |
| net_duty_slow_div, net_duty_fast_div | mean of up minus dn over vdd with div at 45 and 55 MHz |
| pfd_cpu_s | CPU time of the run |
| measure_failures | count of measurements that failed, which must be 0 |

TAG is lead5, lead2, lead1, lead0p3, zero, lag0p3, lag1, lag2 or lag5, where lead means that div comes early. A failed measurement leaves its figures unprinted, raises measure_failures and makes ngspice exit with status 1.

`benches/closure.sp` prints lead_ns, first_dn_ns, first_up_ns, first_net_ns, first_pulse_dn (1 when the first net pulse is dn), first_net_error_ps, second_dn_ns, second_up_ns, longest_up_ns, divider_start_cycles and closure_cpu_s. It fails when the first divided edge does not lead by at least 0.5 ns, because the case is then not set up.

The patch `tests/faults/pfd_window_one_sample.patch` is a deliberate test bug that drops the divided-clock sample from the window. Runs of the bench at commit aacbfe0 through `signoff sim` with the patch applied gave inwin_lead5 = 1 at tt, ss_hot and ff_cold, where the design reads 0, so the row pfd_window_div_leading fails at every corner. The patch `tests/faults/pfd_closure_live.patch` ties the reset gate's en input high, and the closure rows fail with it at every corner as shown above. CI applies both patches to a copy of the project at every corner, and you never apply them to the project itself.
