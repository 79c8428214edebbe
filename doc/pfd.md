# Phase-frequency detector

The detector is the usual tri-state circuit built from kit cells. Two sky130_fd_sc_hd__dfrtp_1 flip-flops with D tied high are clocked by ref and div. A nand2_1 on their outputs requests the reset, and a delay of one clkdlybuf4s50_1 and one clkdlybuf4s15_1 carries it to both RESET_B pins. The delay widens the reset pulse, so at zero phase error up and dn are both high for 0.54 to 1.01 ns over the three corners and the pump switches open fully on every cycle. This keeps the transfer free of a dead zone.

Each flip-flop output drives its complementary pair through kit inverters. The inverted output (upb, dnb) comes from one inv_2 and the true output (up, dn) from an inv_1 followed by an inv_2.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref | input | Reference clock from its refbuf, rising edge active |
| div | input | Divided clock from its refbuf, rising edge active |
| up, upb | output | Pump up command and its complement, full swing |
| dn, dnb | output | Pump down command and its complement, full swing |
| inwin | output | High while the last reference and divided-clock edges lay within the lock window |

## Lock window

The signal up or dn (a nand2_1 of upb and dnb) is sampled by two dfxtp_1 flip-flops. One is clocked by ref delayed through five clkdlybuf4s50_1 cells, the other by div delayed through an identical chain. A nor2_1 of the two samples gives inwin, so inwin is high only when both samples are low.

The reference sample catches a divided clock that lags. Up then stays high from the reference edge until the late divided-clock edge and the reset pulse have passed. A divided clock that leads is invisible to that sample, because dn rises at the divided-clock edge and the reference edge resets both flip-flops before the delayed reference arrives. The divided-clock sample catches that case, since it falls while dn is still high. The window edge on either side therefore lies near the sample delay less the reset pulse and the flip-flop delays. Because the delay chains and the reset path are built from the same kinds of cells, the window tracks the reset pulse over corners.

Note that the divided-clock sample changes state a little over 2 ns after the divided-clock edge. Away from lock that edge can fall anywhere in the reference cycle, so the control logic must pass inwin through a synchroniser before it uses it.

## Results

The figures below come from the schematic (no layout exists) in the testbench `benches/pfd.sp`, with the phase error stepped in separate runs. A positive error means that div lags ref. Both clocks pass through 100 ohm and a clkbuf_2, and each pump output is loaded by two inv_2 inputs as a stand-in for the pump switches. The window edges come from five bisection runs a side between 0.3 and 2 ns, so each is known to within 27 ps.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Reset pulse at zero error (ns) | 0.725 | 1.012 | 0.544 |
| Window, div leading (ns) | 0.70 | 0.86 | 0.54 |
| Window, div lagging (ns) | 0.70 | 0.86 | 0.54 |
| Gain of up minus dn against error | 1.001 | 1.001 | 1.001 |
| Largest departure from a straight line, -5 to +5 ns (ps) | 3.4 | 4.0 | 3.2 |
| Skew of up against upb and dn against dnb (ps) | 66 | 79 | 62 |
| Supply power at zero error (uW) | 61.8 | 56.2 | 68.2 |
| Net up duty, div at 45 MHz | 0.389 | 0.389 | 0.389 |
| Net up duty, div at 55 MHz | -0.405 | -0.404 | -0.406 |

inwin read just before the next reference edge was as follows at every corner run.

| Phase error (ns) | -5 | -2 | -1 | -0.3 | 0 | +0.3 | +1 | +2 | +5 |
|---|---|---|---|---|---|---|---|---|---|
| inwin | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 0 | 0 |

The up and dn widths grow with the error from the reset pulse upward, also at 0.3 ns, so the transfer has no dead zone. The power budget of the architecture is 0.2 mW at tt. The reset pulse must lie between 0.5 and 1.2 ns at every corner, and ff_cold leaves only 44 ps above the lower bound.

## Testbench

`benches/pfd.sp` is a plain ngspice deck. It expects the corner's models, the kit standard cells and `blocks/pfd.spice` to be supplied with it, and it holds no paths of its own. It prints these figures as `name = number` lines.

| Figure | Meaning |
|---|---|
| up_ns_TAG, dn_ns_TAG, net_ns_TAG | up and dn pulse widths and their difference at each error |
| inwin_TAG | inwin as 0 or 1 at each error |
| reset_pulse_ns | time that up and dn are both high at zero error |
| drive_skew_ps | largest mid-swing offset between a pump output and its complement |
| pulse_swing_pct | lower peak of the up and dn pulses at zero error, in percent of vdd |
| power_uw | supply power of the detector at zero error |
| linearity_error_ps, gain | departure from a straight line of unit slope, and the slope from -2 to +2 ns |
| window_lead_ns, window_lag_ns | lock window edges from the bisection |
| net_duty_slow_div, net_duty_fast_div | mean of up minus dn over vdd with div at 45 and 55 MHz |
| measure_failures | count of measurements that failed, which must be 0 |

TAG is lead5, lead2, lead1, lead0p3, zero, lag0p3, lag1, lag2 or lag5, where lead means that div comes early. A failed measurement leaves its figures unprinted, raises measure_failures and makes ngspice exit with status 1.

The patch `tests/faults/pfd_window_one_sample.patch` is a deliberate test bug that drops the divided-clock sample from the window. One run of the bench at tt with the patch applied and div leading by 5 ns read inwin at 1.8 V, so inwin_lead5 turns to 1 where the design reads 0. The other corners were not run with the patch.
