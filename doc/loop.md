# Loop bench

The loop bench closes the loop at N = 16 (800 MHz) from the band that the search would leave, with
the reference stepped 2 ns early on the edge where the pump comes on. It is the bench `loop` of the
sign-off configuration and runs `benches/loop_bench.py` at each corner, with every block taken
through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The whole transistor deck costs far more than the
bench's CPU budget of 10 minutes a corner, so the bench runs the split run of the specification. The
whole deck stays a make target (`make whole-loop`).

## Split run

The split run is a fit, a settling run and a transistor segment in one folder, one after the other.
The fit is three ngspice runs side by side, one at each control level. Each figure below names the
run that made it.

| Run | Netlist | What it gives |
|---|---|---|
| fit | the whole top netlist on transistors, pump off, vctrl driven from the operating point at vmid, 0.2 V above or 0.2 V below, one run each; the runs away from vmid leave out the reference and divided-clock buffers, the detector, the pump and the filter, which stay idle there | the ring frequency at the three voltages (10 periods of tap 0 each, from 10 ns), and at vmid the divider's ratio, its delay from the tap 0 edge to divclk, and the number of tap edges from the divider's enable at 10 ns to its first edge |
| settling run | the top netlist with the converter, ring, phase buffers and divider replaced by the fitted oscillator and divider, and without the band, select and count-select drivers that fed only those blocks, every other block on transistors and the logic in cosimulation | the loop from reset to 110 reference cycles after the pump comes on, judged settled, with the lock error and the static phase error over its last 20 cycles, the fitted oscillator's spur, the lock flag and the settled vctrl |
| transistor segment | the whole top netlist on transistors and one supply, started in lock from the settled state | two reference cycles in lock (the spur of phase 0 at the spine load and the power), then seven edges 2 ns early (the count, the sign of the correction and the step response) |

Each fit run starts its converter and bias from the operating point at its own control level, so no
window waits for the converter's tuned mirror to follow a step of vctrl. A window that opened 12 ns
after a step read the -0.15 V point 0.28 % high at tt, because the converter had not yet followed
the 0.3 V step down. The runs away from vmid stop at 26 ns and the vmid run, which also waits for
two divided edges, at 58 ns. Two copies of the tt fit run at vmid + 0.15 V, run side by side outside
sign-off, read 839.842 MHz over 10 periods from 10 ns (95 s of CPU to 26 ns) and 839.920 MHz over 16
periods from 12 ns (119 s to 38 ns). About 40 s of every run therefore goes to its set-up and
operating point, which is why the fit no longer runs a fourth level, 0.35 V above vmid. The idle blocks
held about half of the transistors of the runs away from vmid. A copy of the tt run at vmid + 0.2 V
from commit 830c3e5 without them took 44 s of CPU against 88 s and read 857.63 against 857.48 MHz,
and a copy of the ff_cold run there read 836.873 MHz both ways in 49 s against 96 s. Through `signoff sim`
at commit 4a69bdc the tt run at vmid - 0.2 V read 722.03 MHz against 719.91 MHz with the whole top,
0.3 %, the size of the error that the step control itself leaves (a trtol of 10 read the tt run at
vmid + 0.2 V 0.45 % higher than 20), and the fit's gain fell from 343.9 to 339.0 MHz/V.

The fitted oscillator is an XSPICE d_osc driven by the parabola through the three fit points, and the
fitted divider is a d_state machine that gives its first edge as many ring edges after its enable as
the transistor divider did, then one every 16. Its output delay is the measured divider delay.

The vmid fit run writes tap 0, divclk, divclk_b and div_en_d with wrdata, and `slarix-fit fit-divider` reads the divider's delays, first count and ratio from their edges and refuses a ratio more than 0.05 from 16 or a delay outside one ring period. The delay to divclk times the fitted divider, and the delay to divclk_b, at the detector input, is the loop model's divider delay (`detector_input_delay_ps`). The parabola through the three points, the ring frequency at the settled vctrl that times the segment, and the reference buffer's delay also come from `slarix-fit` (`parabola` and `buffer-delay`), whose tests run in `make unit`.

## Transistor segment

The transistor segment runs without the logic, because every logic output is static in lock. The
control lines are held at the levels that the logic holds there (hold low, the pump and divider
enabled, the band and ratio registers). vctrl and the C1 node start at the settled run's last
values, and an initial condition on two ring nodes starts the ring. The divider is enabled at
10 ns, as in the fit. The run pauses two ring periods after the first divided edge and reads the
ring period from 16 tap 0 periods before it. It then places the reference edges on the divided
edges that follow, with the settled offset, the reference buffer's delay and the difference between
the divider's first and steady delays, and enables the pump 3 ns after the first reference edge.

| Reference edge | Use |
|---|---|
| 0 | clears the detector, which the divided edges before it have left set |
| 1 to 3 | in lock: the spur over the two cycles between edges 1 and 3, and the power over the same cycles |
| 4 to 10 | 2 ns early: the count, the correction and the response that the model is compared with |

`slarix-measure` requires 16 edges of phase 0 at the spine load in every divided period, one
divided edge for every reference edge, a rise of the C1 voltage (the divided clock is late, so the
ring must speed up) and a last offset smaller than the first. The C1 node is used because it holds
the net charge, while vctrl also carries each pump pulse.

### One supply

Every block group of the segment, the control drivers included, is fed from one source at the
corner's vdd, and each group's current is read by its own 0 V source on the shared on-chip node. The
control levels, the divider and pump enables and the reference's driver swing to the on-chip supply,
as the logic and a driver on the same supply would.

| Element | Value | Reason |
|---|---|---|
| supply source | corner vdd | the supply at the package pins |
| package resistance | none (ideal source) | through 0.02 ohm, the chip's analog supply on ten vdd and ten ground bond wires of about 0.1 ohm each, the segment's operating point at ss_hot did not converge in 30 minutes (see the note on the segment's supply) |
| package inductance, on-chip decoupling | left out | 500 pF of decoupling on the supply node doubled the segment's time points |
| sense sources | 0 V, one a group | each group's current (`vsense_GROUP#branch`) |

The segment ran through 0.02 ohm in the clean-clone CI run of 2026-12-21 at commit c544459. There
its tt and ff_cold runs gave spurs of -52.3 and -53.8 dBc with 0.206 and 0.165 mV of supply ripple
in lock, but the ss_hot run had taken more than 50 minutes of CPU in its operating point. With an
ideal source the spur holds no ripple from a source impedance, and near 50 MHz a package's
inductance against on-chip decoupling would give a few tenths of an ohm, so the segment's spur is no
bound on the supply's share. That stands open in `signoff/pending` (`segment_source_impedance`).
The bench prints the on-chip supply's lowest level and its peak-to-peak ripple over the cycles in
lock. The control drivers draw only leakage, so they are left out of `power_mw` (see the note on the
static supply).

### Spur

`spur_dbc` is the reference spur of phase 0 at the spine load (`xspine0.s4`), read from its rising
edges over the two cycles in lock. A straight line through the mean edge time of each reference
cycle gives the drift of a loop that has not quite settled, because a pattern that repeats every
cycle moves every cycle's mean alike. The phase left is taken at the reference frequency, and the
sideband is 20 log10(beta / 2). Over two or three cycles a line fitted through the edges themselves
read the spur up to 3.4 dB low (see the note on the spur from a few cycles). A third cycle in lock
cost about 7 % of the segment's CPU. On the ff_cold segment through `signoff sim` at commit
494a391 the spur read -47.43 dBc over two cycles against -47.79 dBc over three, with the
power the same to 0.001 mW. At ss_hot, through `signoff sim` at commit 5791ed7 and a copy with three cycles
in lock, the spur read -55.09 and -54.89 dBc, and model_error_pct 7.74 and 7.10 %, because the step
now comes one cycle earlier after the segment's start. The segment's spur follows its start: the CI
run at commit 955bcef read -45.56 dBc at ss_hot over three cycles from a settled state whose
mean offset differed by 0.3 ps, and at tt, through `signoff sim` at commit 4a69bdc, the spur read
-47.45 dBc over two cycles against -56.27 dBc over three in the CI run at commit 955bcef, with the
fit's gain 1.4 % lower and the settled vctrl 0.5 mV higher. The transistor ring runs 0.2 to 0.6 %
off the fit's frequency at the settled vctrl (801.57 against 800.00 MHz at tt, 795.48 against
800.00 MHz at ff_cold), so the loop is still pulling over the cycles in lock and the bend of that
pull reaches the spur's bin. This stands in the open items. The settling run's spur
is printed as `settle_spur_dbc`. It is read from the fitted oscillator's event node over 20 cycles
and holds only the phase modulation that the ripple on vctrl causes.

## Figures

| Figure | Run |
|---|---|
| `lock_error_ps`, `static_phase_error_ps`, `mean_offset_ps`, `settle_drift_ps`, `settle_spur_dbc` | settling run, last 20 cycles |
| `lock_flag_us`, `settled_vctrl_v`, `reference_delay_ps` | settling run |
| `spur_dbc`, `spur_beta_rad`, `spur_cycles`, `power_mw` and each `power_GROUP_mw` | transistor segment, two cycles in lock on one supply |
| `segment_supply_min_v`, `segment_supply_ripple_mv` | transistor segment, on-chip supply over the same cycles |
| `segment_*` | transistor segment, seven stepped cycles |
| `model_error_pct`, `model_error_cycle` | transistor segment against the loop model |
| `fit*`, `divider_*` | fit |
| `fit_cpu_s`, `settle_and_model_step_cpu_s`, `segment_cpu_s`, `loop_cpu_s` | user and system time of the simulators |

## Progress

`make loop` follows the bench's log while `signoff sim` runs, so it prints each stage as it starts
and ends. ngspice writes nothing to its own log until it finishes, so every minute the bench also
prints the CPU time of each deck that is still running.

## Model agreement

Beside the settling run, in its own thread, the bench writes a parameter file for the loop model (see its user guide, Loop model), because the model needs only the fit and the block runs. The ring comes from the fit's three points at the preset band, the divider from the fit's vmid run, and the pump, filter, converter pole, detector and start-up from the model bench's block measurements at the corner, which run two at a time beside the settling run. `slarix-model step` then runs the model from reset with the preset band written with override, lets its offset settle in lock, and moves the reference edges 2 ns early, as the segment does. `slarix-measure` takes the segment's seven stepped offsets, writes them to `segment_response.txt` beside the model's `model_response.txt`, and prints `model_error_pct`, the largest gap between the two responses as a share of the step, for the row model_agreement.

The model holds its ring table's end values, so the bench fails when the segment's vctrl leaves the fitted span after the step, and prints that span as `segment_vctrl_min_v` and `segment_vctrl_max_v`. The fit's points lie 0.2 V either side of vmid, because vctrl rises about 0.13 V above its settled level after the step, which took it 0.17 V above vmid at ff_cold in the CI run at commit d832943 (see the note on the model gap at ss_hot). A cubic through that run's four tt points (vmid, 0.15 V either side and 0.35 V above) departs from the chord between vmid and 0.2 V above by about 0.2 MHz, so the three-point table costs the model little.

With the segment through 0.02 ohm the gap was 4.3 % of the step at tt and 5.3 % at ff_cold, and at tt the first offsets were 1930 ps on transistors and 1993 ps in the model (schematic segment and model, runs C and D of Results).

## Step control

The fit and the transistor segment use `trtol=20`, as the whole deck does, and below 0 C all three cap
the step at 20 ps, because longer steps across the phase buffers' inverter edges still fail Newton now
and then at -40 C (see the note on Newton failures at ff_cold). The settling run holds XSPICE
devices, for which ngspice sets trtol to 1, and it keeps that value once the ring starts. With `xtrtol=20` in the settling
run the edge offsets wandered by about 50 ps from cycle to cycle at tt and never met the settling rule,
with `xtrtol=7` by about 30 ps, and with the default of 1 they settled to within 2 ps. At `xtrtol=4`
after the precharge the mean offset read 12.0 ps against 2.2 ps. The settling run precharges at
`xtrtol=20`, with the loop open and the ring off, and drops to 1 at a stop a cycle before the ring
starts, which took a sixth of its Newton iterations off and moved no offset of the last 20 cycles. The
rest of its time is the detector, pump and buffers at that tolerance (see the note on the settling
run's speed).

## Results

On the re-biased ring, with the 45 uA pump and the buffers that drive their output node from both sides, `signoff sim signoff/slarix.toml loop --corner CORNER` at commit 22bd240 (schematic, 2026-12-22, one corner a run with other runs on the machine) gave:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| preset band, fit at vmid | 23, 774.4 MHz | 27, 787.6 MHz | 18, 802.4 MHz |
| lock error, static phase error | 12.18, 10.35 ps | 8.57, 3.47 ps | 17.26, 16.95 ps |
| spur (segment, two cycles in lock) | -49.40 dBc | -46.91 dBc | -68.20 dBc |
| power | 17.71 mW | 15.10 mW | 20.09 mW |
| model agreement | 5.57 % | 5.89 % | 6.07 % |
| CPU: fit, settling run with the model step, segment, split run | 54.9, 195.8, 150.7, 401.4 s | 44.8, 179.9, 122.1, 346.7 s | 87.3, 223.9, 229.2, 540.4 s |

Every deck of the bench now sets `rshunt = 1e10` (failure note "Loop decks' operating point fails at ss_hot and ff_cold"), and every split run kept to its 600 s target in these runs. The figures below come from the ring before its re-bias.

All figures are from schematic netlists, run on 2026-12-21 on a machine whose eight cores carried
other work as well, so CPU times of the same deck varied by about a fifth between runs. The CPU time
is the user and system time of the simulators and measurement tools. The runs are:

| Run | What | Commit |
|---|---|---|
| A | `make loop CORNER=tt` (`signoff sim`), segment through 0.1 ohm | 47e9912 |
| B | `make loop CORNER=ff_cold` (`signoff sim`), segment through 0.1 ohm stopped at 1783 s of CPU, short of its end | b218547 |
| C | the bench's segment through 0.02 ohm outside sign-off, from the fit and settling run of A | eabe28c |
| D | the bench's segment through 0.02 ohm outside sign-off, from the fit and settling run of B | eabe28c |
| E | `make loop CORNER=ss_hot` (`signoff sim`), segment through 0.02 ohm stopped at 987 s of CPU, short of its end | 1018bc1 |

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fit: preset band, ring at vmid | 26, 784.5 MHz (A) | 28, 808.5 MHz (E) | 17, 787.8 MHz (B) |
| fit: ring at vmid -0.2 and +0.2 V | 719.9, 857.5 MHz (A) | 764.7, 862.3 MHz (E) | 734.1, 836.9 MHz (B) |
| fit: gain at vmid, divider delay, first count | 343.9 MHz/V, 347.7 ps, 18 (A) | 244.0 MHz/V, 490.1 ps, 18 (E) | 257.0 MHz/V, 275.3 ps, 18 (B) |
| settling run: lock error (at most 250 ps) | 4.95 ps (A) | 17.38 ps (E) | 5.23 ps (B) |
| settling run: mean offset (static phase error at most 120 ps) | 4.12 ps (A) | -8.84 ps (E) | 5.22 ps (B) |
| settling run: drift between the last two 10-cycle windows | -0.86 ps (A) | 5.77 ps (E) | -0.01 ps (B) |
| settling run: lock flag from reset, settled vctrl | 2.983 us, 0.890 V (A) | 2.943 us, 0.769 V (E) | 3.063 us, 0.937 V (B) |
| settling run: fitted oscillator's spur (`settle_spur_dbc`) | -62.2 dBc (A) | -60.9 dBc (E) | -69.5 dBc (B) |
| segment: spur of phase 0 at the spine load over three cycles in lock (at most -30 dBc) | -47.9 dBc (A), -59.5 dBc (C) | not finished (E) | -53.9 dBc (D) |
| segment: power in lock (at most 24 mW at tt) | 17.41 mW (A), 17.42 mW (C) | not finished (E) | 20.11 mW (D) |
| segment: on-chip supply, lowest and ripple in lock | 1.7986 V, 0.86 mV (A), 1.7997 V, 0.22 mV (C) | not finished (E) | 1.8897 V, 0.17 mV (D) |
| segment: ring before the reference, and from the fit | 800.44 and 800.01 MHz (A), 801.06 and 800.01 MHz (C) | not finished (E) | 797.67 and 800.00 MHz (D) |
| segment: first and last offset of the step | 1953 and -242 ps (A), 1930 and -250 ps (C) | not finished (E) | 1985 and 222 ps (D) |
| segment: vctrl after the step | 0.881 to 1.002 V (A), 0.879 to 0.999 V (C) | not finished (E) | 0.933 to 1.061 V (D) |
| segment: C1 change over the step, edges of phase 0 a divided period | +10.1 mV, 16 (A), +9.6 mV, 16 (C) | not finished (E) | +17.1 mV, 16 (D) |
| model agreement (at most 20 %) | 5.2 % (A), 4.3 % (C) | not finished (E) | 5.3 % (D) |
| CPU: fit, settling run with the model step beside it, segment | 250, 507, 462 s (A), segment 447 s (C) | 147, 502 s, segment stopped (E) | 368, 686 s (B), segment 677 s (D) |

At ss_hot the segment (run E) had taken 987 s of CPU, against 320 s on ideal supplies in the CI run, when it was stopped short of its 288 ns to meet the day's time, so ss_hot has no spur, power or model figure from these changes, and the cause of the slower segment there was not traced. In the CI run at commit d832943, before them, the split
run took 1306, 1092 and 1811 s of CPU at tt, ss_hot and ff_cold (fit 331, 255 and 550 s, settling
run with the model step 543, 517 and 565 s, segment 432, 320 and 696 s), with the fit's fourth
point, a 130-cycle settling run and a 337 ns segment on ideal supplies.

Through 0.02 ohm the spur on transistors is 2.7 dB above the fitted oscillator's at tt and 15.6 dB
above it at ff_cold. At tt it rose by 11.6 dB when the package resistance went from 0.02 to 0.1 ohm,
as the supply's ripple rose from 0.22 to 0.86 mV, so with a realistic package most of the spur comes
from supply ripple at the reference rate reaching the ring, which the fitted oscillator cannot show.
The segment's power at tt splits into 8.19 mW
for the ring and converter, 7.97 mW for the phase buffers, 0.52 mW for the divider, 0.51 mW for
the pump, 0.16 mW for the bias and 0.07 mW for the detector and reference buffers (C).

The split run still takes two to three times its budget of 10 minutes of CPU a corner (1204 s at tt with C, 1731 s at ff_cold with D). Each fit run spends
about 40 s before its window, the settling run's time goes to the detector, pump and buffers at a
trtol of 1 over 110 cycles, and the segment is capped at 20 ps below 0 C.
`doc/plots/settling_run_tt.png` and `doc/plots/step_agreement_tt.png` are from run A.

## Whole transistor deck

You run the whole deck with `make whole-loop` at one corner (`CORNER=tt` by default). It starts
from reset, with the logic in cosimulation, runs to 100 reference cycles after the pump comes on,
and is judged by the same settling rule. You run the split run at one corner with `make loop`, which
also plots its settling run. The figures
below are from schematic netlists. The first two columns were run by the bench script's whole-deck
path outside sign-off, on the netlists that sign-off expands, and the third through
`signoff sim signoff/slarix.toml loop -D whole_deck=tt`.

| Figure | tt, bench script | ss_hot, bench script | tt, signoff sim |
|---|---|---|---|
| lock error | 27.2 ps | 43.0 ps | 28.7 ps |
| mean offset | -3.5 ps | -19.4 ps | -1.2 ps |
| spur on phase 0 at the spine load | -69.8 dBc | -54.8 dBc | -55.2 dBc |
| power | 12.07 mW | 11.05 mW | 12.14 mW |
| lock flag from reset | 2.943 us | 2.963 us | 2.943 us |
| drift between the last two 10-cycle windows | -0.1 ps | 11.8 ps | 14.4 ps |
| settled by the rule | yes | no | no, the bench failed |
| CPU | 32 minutes | 30 minutes | 32 minutes |

The present design ran once through `make whole-loop` at tt on 2026-12-21, at commit c526818 (the
blocks of CI run d832943, with the phase buffers' nfets at L 0.18 um), on schematic netlists with the
seven supply groups each on its own ideal source. It settled: the lock flag rose at 2.983 us from
reset, the last two 10-cycle windows moved by 1.09 ps, and over the last 20 cycles the lock error was
17.2 ps, the mean offset 1.8 ps and the spur on phase 0 at the spine load -60.8 dBc. The supplies gave
17.43 mW (ring 8.20, phase buffers 7.97, divider 0.52, pump 0.51, bias 0.16, detector 0.07 mW). The
run took 3548 s of ngspice CPU (63.6 minutes for the whole target, with a build) and had 33.3 time
steps an output cycle in its last 20 cycles. `doc/plots/transistor_lock_tt.png` shows it. The table
above holds the earlier runs, on the first ring.

The whole deck runs at trtol 20 with `xtrtol=20`, and its edge offsets wander by about 20 ps from
cycle to cycle. That sets its lock error and decides whether it meets the settling rule, so two runs
of the same deck at tt came out on either side of it. The whole deck at ff_cold ran at about 5.7 s of
CPU a nanosecond once the ring started, before the step cap, against 0.9 s at tt, and was stopped at
1.6 us, so it has no figures.
