Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported the faults they could show. A second reading of the
plan added cases S1 and S2. The table keeps each failing case, the fix that went into the plan or
the design, and the test or run that covers it. A run named here says which corner and which
netlist made its figure. Every figure so far comes from schematic netlists, because no block is
drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_hot with N = 16, band 31 counts 63 at vmid, so the search flags a calibration
       failure for a target the ring reaches. At ff_cold with N = 10 the word walks to 0 and
       band 0 is never counted.
     - breaks calibration
     - A sixth window counts band 0. The end bands bracket the range with one count of margin
       (band 31 at vmid at least 812.5 MHz, band 0 at vmid at most 492 MHz). cal_fail also follows
       a failure to lock after closing.
     - The ring bench in the sign-off configuration prints ``band0_vmid_mhz`` and
       ``band31_vmid_mhz``, held by the project rows ``ring_band0_vmid`` (at most 492 MHz) and
       ``ring_band31_vmid`` (at least 812.5 MHz). Through ``signoff sim`` band 0 ran at 278.4,
       239.3 and 446.9 MHz and band 31 at 1039.1, 963.3 and 1376.6 MHz at tt, ss_hot and ff_cold
       (schematic with floorplan wire loads). The logic testbench around the loop model,
       at the tt, ss_hot and ff_cold parameter sets (model): band 0 1 % below target locks (band 1
       at tt, band 0 at ss_hot and ff_cold), and band 0 20 % above and band 31 20 % below target
       end in cal_fail with no lock claimed (``doc/logic_bench.md``).
   * - R2
     - A ninth buffer and seven biased dummy stages took the analog power to 24 to 26 mW at tt.
     - blocks power
     - Buffer 0 drives the divider from a two-inverter tap, and the other seven buffers carry the
       same unloaded tap.
     - The loop bench prints each block group's supply power beside the total. Its transistor
       segment at tt in CI gave 12.11 mW in lock (ring and converter 5.57, phase buffers 5.20, pump
       0.60, divider 0.52, bias 0.16, detector and reference buffers 0.06 mW; schematic) against
       the 17.8 mW analog budget.
   * - R3
     - Node 4 carried one buffer input more than the other nodes, about 5 ps of skew.
     - blocks phase_spacing
     - Every ring node carries exactly two buffer inputs.
     - ``benches/phases.sp`` with mismatch off prints all eight spacings. Run once at each
       corner on the ring, v2i and bias with vctrl set for 800 MHz: worst spacing error
       0.63 ps at tt, 1.40 ps at ss_hot and 0.13 ps at ff_cold (schematic). The sixteen-sample
       mismatch run of the specification's phase_spacing row is not made yet.
   * - R4
     - A count-based lock detector accepts a 3 % frequency error, so a loop stuck at a rail
       claims lock.
     - breaks calibration
     - The PFD gives inwin. Lock needs 64 consecutive in-window cycles, and a loop not locked 512
       cycles after closing on a second try sets cal_fail.
     - The logic testbench around the loop model at the three corner sets (model): with Kvco = 0
       cal_fail follows two closings, 37.9 to 38.2 us after the reset release, with no lock
       claimed. With C1 cut tenfold the model's loop locks within 10.6 us and holds for 2000
       cycles, so that case checks the held lock.
   * - R5
     - The monitor counted the loop's own feedback, which follows the reference whatever the ring
       does.
     - blocks monitor rows
     - The monitor counts the output through a fixed divide-by-8 prescaler against 512 N.
     - The logic testbench around the loop model at the three corner sets (model): the divider
       at N - 1 reads -512 counts and is flagged. The divider dropping one edge in eight reads 64 counts
       and is flagged at ss_hot, and never locks at tt and ff_cold, where the monitor flags its
       start outside lock. Output errors of +-0.5 % are flagged and +-0.3 % are not, at N = 10 and
       16.
   * - R6
     - One counter served search, lock detection and monitor, so a monitor start disturbed lock
       detection.
     - blocks monitor rows
     - Lock detection uses inwin. The monitor runs only in lock and ends with monitor_error on a
       loss of lock.
     - The logic testbench around the loop model at the three corner sets (model): the monitor in
       clean lock with auto_recal on reads 0 counts with no flag and no restart. A loss of lock
       1000 cycles into the window ends the run with monitor_error and the counter back on divclk,
       and after the relock a second run is clean.
   * - R7
     - The fixed tail minimum mirrored from the bias with a gain of about 100 copies its flicker
       noise into the ring, 7 to 14 ps of jitter.
     - blocks jitter
     - The fixed minimum has its own mirror with an RC-filtered gate (pole at 100 kHz or below).
       Mirrors use L of 1 um or more.
     - ``.noise`` of the v2i and bias into the model's jitter breakdown (model not built yet).
   * - R8
     - The filter was not precharged before the first count, so the first decision could pick the
       wrong band.
     - breaks calibration
     - Hold from reset, a switch shorts R while hold is on, and the sequencer waits 64 cycles.
     - ``benches/bias_hold.sp`` from 0 V, row ``precharge_error`` of the sign-off
       configuration: vctrl is 0.0099 mV from vmid at tt, 0.1145 mV at ss_hot and 0.0002 mV at
       ff_cold when the first window starts (schematic).
   * - R9
     - The reset pulse of a PFD of kit flip-flops is 0.5 to 1.2 ns, not 150 to 300 ps.
     - degrades margin
     - The plan states the real pulse.
     - ``benches/pfd.sp``, row ``pfd_reset_pulse`` (0.5 to 1.2 ns): 0.725 ns at tt, 1.012 ns at
       ss_hot and 0.544 ns at ff_cold (schematic). The ff_cold pulse is 44 ps above the floor.
   * - S1
     - inwin samples only at a delayed reference edge. A divided clock that leads the reference is
       reset by the reference edge before the sample, so a ring 2 % fast stays "locked".
     - breaks lock detection
     - A second flip-flop samples the PFD outputs at an equally delayed divided-clock edge, and
       inwin is high only when both samples are low.
     - ``benches/pfd.sp`` with phase errors of -5 to +5 ns, rows ``pfd_window_div_leading``,
       ``pfd_window_div_lagging`` and ``pfd_window_aligned``. The window is 0.70 ns either side at
       tt, 0.86 ns at ss_hot and 0.54 ns at ff_cold (schematic). The fault
       ``tests/faults/pfd_window_one_sample.patch`` drops the divided-clock sample and must fail
       the leading-side row. The logic testbench around the loop model loses lock 7 to
       10 cycles after the ring turns 2 % fast with vctrl at the rail, at each corner set (model).
   * - S2
     - The v2i's gate filter (time constant 1.6 us or more) is still settling when the first
       window starts 1.28 us after the bias, so band 16 counts slow at ff_cold for a 500 MHz target.
     - breaks calibration
     - A switch shorts the gate filter's resistor while hold is asserted.
     - The switch is in ``blocks/v2i.spice``. The gate filter's pole measured 79.6 kHz at tt,
       71.3 kHz at ss_hot and 89.0 kHz at ff_cold in an AC run of the converter with the bias
       block (schematic, a scratch deck that is not kept). ``benches/tail_startup.sp``, row
       ``tail_start_error`` (at most 0.5 %): the tail current averaged over the first window is
       0.037 % from its settled value at tt, 0.041 % at ss_hot and 0.025 % at ff_cold
       (schematic). The lock-time model that should use this start-up is not built yet.
   * - F4
     - The first whole transistor loop at tt gave a mean edge offset of -50 ps over its last 10
       cycles against -87 ps over its last 20, so its figures depended on where the run stopped.
     - figures depend on run length
     - ``slarix-measure`` judges settling from the data: the mean offsets of the last two 10-cycle
       windows must lie within 10 ps of each other, or the run fails and gives no figure. Both paths
       of the loop bench use it.
     - Tests ``measure_settle`` and ``measure_cli`` (a settled and a settling record, drifts of
       9.9 and 10.1 ps in both directions, a record whose verdict changes with the window). The
       settling run of the loop bench drifted 0.6 ps at tt, 0.9 ps at ss_hot and 0.1 ps at ff_cold in
       CI. The whole deck,
       100 cycles after closure at trtol 20, drifted 0.1 ps at tt and 11.8 ps at ss_hot in runs of
       the bench script, and 14.4 ps at tt through ``signoff sim``, so two of those three runs do not
       count as settled (schematic, see the loop guide).
   * - F6
     - The whole transistor loop took 77 minutes at tt, and the ring, phases and PFD benches
       exceed their CPU budgets, so the rows cannot all run in CI.
     - blocks every row in CI
     - For the loop: ngspice had lowered trtol to 1 in every deck with the logic, which the whole
       deck now overrides with ``xtrtol``, and the loop bench runs the split run (fit, settling run
       with the fitted ring and divider, ten stepped cycles on transistors alone).
     - Every bench prints its own CPU time. In the clean-clone CI run of 2026-12-21 at commit
       d832943: the ring bench 545, 521 and 1280 s at tt, ss_hot and ff_cold against 480 s; the
       phases bench 22 to 62 s a sample against 90 s; the PFD bench 92, 106 and 118 s and the
       closure bench 102, 60 and 55 s against 120 s; the model bench 505, 504 and 690 s against
       480 s; the loop bench's split run 1306, 1092 and 1811 s against 900 s. The phase buffers'
       nfets are now L 0.18 um, where 20 ps steps converge at -40 C (10 ps with L 0.15), the loop
       fit runs its four control levels side by side and the model step runs beside the settling
       run. The whole ``make test`` took 40.2 minutes, and 35.8 minutes in the run before it,
       against 42.9 before these changes. The runs over budget stay open in ``signoff/pending``,
       and the results page gives each bench's CPU time in the last CI run (G7).
   * - F2
     - Band 31 at vmid ran at 850 MHz at ss_hot with 3 fF of wire on each ring node, 4.6 % over
       the 812.5 MHz that the search needs, before any extraction. An extracted ring at 0.8 of
       its schematic would fail range_high and R1 after the layout.
     - breaks calibration after layout
     - Each ring node carries the 12.2 fF of a floorplan sketch (150 um of met2 at 0.081 fF/um
       from the PDK's technology LEF), and the ring was re-sized to keep 15 % over 812.5 MHz for
       what extraction adds beyond that (16 um pair, 128 um tails at L = 1 um, 28 and 21 um
       loads, 2.45 um MIM units, 0.42 um switches a unit).
     - Ring bench through ``signoff sim``: band 31 at vmid 963.3 MHz at ss_hot, row
       ``ring_band31_vmid`` (schematic with floorplan loads). After the layout, the analog row
       ``ring_top_band``.
   * - F3
     - Four tt seeds reached 5.3 ps against the 6 ps phase_spacing row, and the bench took 1.5
       to 2.5 CPU-hours a corner, so the row could not run in CI.
     - blocks phase_spacing
     - Mismatch was switched on one device group at a time (the kit scales each device's
       mismatch by 1/sqrt(l w mult), so a huge ``mult`` outside the group turns it off). At tt
       over 8 seeds the buffer input stage gave 82 % of the variance, the buffer drivers 13 %,
       the ring loads 2.5 %, pair 1.4 %, tails 1.1 % and bank 0.1 %. Wider latch, restoring
       inverters and first driver were tried without a clear gain. The bench now takes 24 to 98
       CPU-seconds a sample.
     - ``benches/studies/phase_groups.py`` (the per-group run) and the phases bench with 16 samples at
       three corners in CI. In the third CI run, after the ring's re-size, the worst sample was
       10.69, 10.31 and 12.96 ps at tt, ss_hot and ff_cold (9.15, 8.63 and 9.72 ps before it,
       schematic). With the buffers' nfets at L 0.18 um (1.44 times the gate area) the CI run of
       2026-12-21 at commit d832943 gave 9.44, 8.78 and 12.12 ps, with 16 of 48 samples above
       6 ps against 24, so the row stays open in ``signoff/pending``.
   * - F8
     - The phases bench bisected the band in four decisions and tuned vctrl on a band it never
       tested, so it ran band 29 at 0.73 V at tt and band 31 at 0.49 V at ss_hot.
     - judges the wrong operating point
     - The bench picks the band by the logic's rule, starts its vctrl search at vmid, fails
       outside 0.40 to 1.30 V, and ``slarix-phases`` refuses a run more than 0.5 % off 800 MHz.
     - Phases bench with mismatch off: band 28 at 0.830 V at tt and band 30 at 0.796 V at ss_hot
       on the ring before its re-size (schematic). Every one of the 48 mismatch samples chose a
       band inside the window.
   * - F9
     - The tails carried 3.52 (tt) and 3.37 (ss_hot) times the master at vmid and 3.21 at tt and
       1.30 V, because the master's drain sat at 0.93 V and the tail nodes between 0.13 and 0.52 V.
     - compresses Kvco where ss_hot needs it
     - Tails and master at L = 1 um, the master's drain held near the tail-node level by a
       cascode gated from vdd, and a 31 um master for the tails' time out of saturation.
     - Ring bench ``tail_ratio_vmid`` and ``tail_ratio_1v30`` through ``signoff sim``: 3.954 and
       3.808 at tt, 3.935 and 3.931 at ss_hot, 3.977 and 3.927 at ff_cold (schematic).
   * - F10
     - The self-biased phase buffers had no enable, so with the ring stopped they drew 4.9 to
       6.8 mA and drove about 1.7 V into the lanes.
     - wrong levels into the lanes
     - An enable from ``osc_en``, the same in all eight, opens the self-bias feedback and parks
       both inputs so that out and tap go low.
     - Phases bench ``stopped_current_ua``: 0.045 uA at tt, 0.74 uA at ss_hot and 0.011 uA at
       ff_cold for the eight buffers, outputs below 10 uV (schematic, ring before its re-size).
   * - F1
     - The ring's gain at the lock point measured 332 MHz/V at tt against the 200 MHz/V that the
       filter was sized for, and the model bench gave crossovers of 3.57, 3.00 and 2.63 MHz and
       phase margins of 45.7, 46.3 and 50.2 degrees at tt, ss_hot and ff_cold (sampling delay
       included). With the re-sized ring the first figures rose to 3.89 MHz and 41.3 degrees at tt.
     - degrades stability
     - C1 30 pF and C2 0.8 pF, with R kept at 12 kOhm, from a sweep of the model's linear analysis
       over the model bench's parameter files. On the first ring Icp was 75 uA and the crossover
       sat near 3.2 MHz at tt, because ff_cold carried about 0.62 of tt's loop gain. The ring's
       re-bias for its extremes (G2) made the gain at the lock point 518, 397 and 604 MHz/V at tt,
       ss_hot and ff_cold, and Icp is now 45 uA (9 pump units): crossover 2.70, 2.57 and
       2.69 MHz, margin 59.4, 58.4 and 59.4 degrees (model bench at commit 8d5343e, schematic).
     - The model bench prints ``crossover_mhz`` and ``phase_margin_deg`` at every corner in CI,
       and ``make crossings`` at the crossings. The README gives the CI figures.
   * - F5
     - The PFD stayed live while the divider was held, so with the first divided edge 3.6 ns ahead
       of the reference it gave 27.2 ns of up after the restart and 17.1 ns in the next cycle at tt.
     - breaks closure with drift
     - The PFD's reset gate (a21boi_1) also resets both flip-flops while ``en`` (div_en) is low.
     - ``benches/closure.sp`` (reference buffers, PFD and TSPC divider on transistors), rows
       ``closure_first_pulse`` and ``closure_no_long_up`` at three corners: net dn time less the
       lead 4.1, 0.1 and 12.1 ps and longest up 0.723, 1.051 and 0.579 ns at tt, ss_hot and
       ff_cold (schematic). The fault ``tests/faults/pfd_closure_live.patch`` leaves the PFD live
       and must fail both rows. The logic testbench's case of a first divided edge 2 ns ahead locks
       with no cycle slip (model).
   * - F7
     - The loop bench stepped the reference on the edge where the pump came on, so the model and
       the transistors would start from states about 1.6 ns apart.
     - misjudges model agreement
     - The loop bench runs ``slarix-model step`` at the preset band with the corner's block figures
       and the ring of its own fit, on a clean 2 ns step in lock after the model's offset has
       settled, and ``slarix-measure`` compares it with the transistor segment's 10 stepped cycles.
     - Row ``model_agreement`` in the loop bench, at every corner in CI. In the clean-clone CI run of
       2026-12-21 at commit d832943 the largest gap was 5.3, 6.4 and 5.2 % of the step at tt, ss_hot
       and ff_cold (schematic segment against the model). An earlier run gave 34.6 % at ss_hot, where vctrl rose
       past the end of the model's ring table after the step, so the fit's points now lie 0.2 V
       either side of vmid and the bench fails when vctrl leaves the fitted span. In the clean-clone
       CI run of 2026-12-21 at commit 955bcef, with the segment on one supply and seven stepped
       cycles, the gap was 5.5, 7.3 and 4.5 % at tt, ss_hot and ff_cold. Tests
       ``measure_agreement`` and ``measure_cli``.
   * - G1
     - Each phase buffer's input inverter compares one AC-coupled ring node with its own trip
       point, and the resistive self-bias cancels only about half of the trip point's spread, so
       the 16 fixed-seed samples missed the 6 ps phase-spacing row at every corner (9.62, 8.74 and
       11.76 ps in the CI run at commit c544459).
     - breaks phase spacing
     - The buffer's output node c is driven from both sides, the a side through one inverter and
       the b side through two, so each side's input offset is averaged with the other's, and the
       cross-coupled pair between the sides is gone. A duty-cycle trim loop on the input gates was
       tried three times and not kept, because it cancels the trip point but not the change of
       delay that the same threshold offset causes, and it did not settle within the bench's
       timeline (phase buffer guide, section Trip-point trim loop).
     - The phases bench's 16 fixed-seed samples at three corners: 7.25, 6.72 and 6.01 ps at tt,
       ss_hot and ff_cold, 45 of 48 within 6 ps, every miss sample 8, in the clean-clone CI run at
       commit 3c0307e (schematic), and 5.51, 6.64 and 4.31 ps at commit cc3a510, before two
       resistors in the bias block moved the order of the kit's mismatch draws. ``phase_spacing``
       stays in ``signoff/pending`` with those figures. The per-group run gives the input stage
       68.6 % of the spread (``benches/studies/phase_groups.py`` at commit aa1f487, on the ring
       before its re-bias).
   * - G2
     - With the beta multiplier's bias and standard loads, band 31 at vmid at ss, 1.71 V and
       -40 C (579.0 MHz) ran slower than band 0 at vmid at ff, 1.89 V and 125 C (583.4 MHz), so
       the search could not bracket the range at both.
     - breaks calibration at the extremes
     - The ring's fixed tail current is the source-gate voltage of a replica of its diode load
       over res_high_po, so the delay goes as R times C. The loads and the input pair are lvt
       devices, which keep the tails saturated at ss, 1.71 V and -40 C. The converter's tuned
       current is cancelled at vmid by a copy of its input stage in the bias block, and 5 uA of
       the beta multiplier offsets part of the resistor's temperature coefficient (ring guide,
       section Ring reference and converter; note on the ring's spread over its five points).
     - The ring bench at the three corners and the two extremes, with the eight locked rows at
       the extremes. Through ``signoff sim`` at commit cc3a510 (schematic) every ring row was met
       at the five points: band 31 at vmid 979.5 MHz at ss_hot and 1084.3 MHz at ss and -40 C,
       band 0 at vmid 462.6 MHz at ff_cold and 438.5 MHz at ff and 125 C, band 16 at vmid
       spreading by 1.68 times. The model bench re-fitted the loop from the new gain (45 uA pump):
       crossover 2.70, 2.57 and 2.69 MHz and margin 59.4, 58.4 and 59.4 degrees at tt, ss_hot
       and ff_cold (commit 8d5343e). ``make crossings`` met every ring row at the four crossings.
   * - G3
     - At ss the first ring's band 31 moved about one band step every 15 K, so a loop calibrated
       cold lost lock after about 11 K of warming.
     - loses lock with temperature
     - The re-bias of G2 cut the drift of band 31 at vmid at ss from +63 % to -9.4 % over
       -40 to 125 C. The ring bench prints the reach of the band that the search picks for
       800 MHz, in kelvin toward the other end of -40 to 125 C. Band tracking in lock is the
       first mode to add once the specification is built (H5).
     - Figures ``reach_cooling_k`` and ``reach_warming_k`` of the ring bench at every run, which
       gate nothing. Five-point figures in the ring guide, section Results.
   * - G4
     - The ring follows its supply 1.6 to 3 times as strongly as its control, and every bench fed
       each block group from its own ideal supply, so no figure could show ripple from the supply.
     - hides spur and jitter from the supply
     - The transistor segment runs every block from one source on one on-chip node, with a
       zero-volt source reading each block's current. Through 0.02 ohm (ten vdd and ten ground bond
       wires of about 0.1 ohm each) its operating point at ss_hot did not converge in 30 minutes, so
       the source is ideal for now. The ring bench prints Kvdd at the preset band and vctrl, from
       the run's supply and 50 mV above it, and the reference-rate ripple that alone makes
       -30 dBc, from narrow-band FM.
     - Loop bench. In the clean-clone CI run of 2026-12-21 at commit c544459 (schematic, 0.02 ohm)
       the on-chip supply moved by 0.206 and 0.165 mV peak to peak in lock at tt and ff_cold, and the
       ss_hot run was stopped by its time-out in the operating point. The source impedance stands
       in ``signoff/pending`` as ``segment_source_impedance``. Figures ``kvdd_mhz_per_v`` and
       ``ripple_30dbc_mv`` of the ring bench at every run (ring guide, section Results).
   * - G5
     - The spur was read from the fitted oscillator's event node, and the whole transistor deck had
       not run on the present design.
     - spur and lock rows not measured as they say
     - The segment runs two reference cycles in lock before its 2 ns step, and ``spur_dbc`` and
       ``power_mw`` come from those cycles, the spur from phase 0 at the spine load. The settling
       run's figure is printed as ``settle_spur_dbc``. ``make whole-loop`` ran once at tt.
     - Rows ``spur``, ``spur_stretch`` and ``power`` in the loop bench. Clean-clone CI run at commit
       2451d5a (schematic, one ideal source): spur -47.4, -44.9 and -47.4 dBc at tt, ss_hot and
       ff_cold on the segment, against -62.4, -60.4 and -69.9 dBc from the fitted oscillator, and
       power 17.44 mW at tt. The segment's spur follows its start state by up to 10 dB
       (``segment_spur_start`` in ``signoff/pending``). The whole deck at tt on the present blocks settled with a lock error of
       17.2 ps, a spur of -60.8 dBc and 17.43 mW (loop guide, Whole transistor deck).
   * - G6
     - The model bench fell back silently where its block measurements disagreed: band 0 when
       every band counted fast, the estimate's pick when the measured one was missing, and a log
       line when the two differed. The parameter file's test checked keys, not values.
     - figures from the wrong band
     - Each of the three cases fails the bench. The bands that decide a pick are measured at vmid
       until every pick rests on measured bands. The parameter reader refuses values that no
       Slarix block can give (window no longer than the reset pulse, C1 below ten times C2, each
       value within a stated range).
     - ``make bench-test`` (a ring too fast for the search, a table without its pick, picks that
       differ) and ctest ``model_params`` (reset and window swapped, C1 and C2 swapped, C1 scaled
       by 1000 either way).
   * - G7
     - A clean-clone CI run took 287 CPU-minutes, which a 2-core machine cannot finish within CI's
       120 minutes.
     - blocks every landing there
     - Each bench's points, windows and cycles were cut (ring windows from the measured period and
       a cold step from it, phases search from the preset band and windows that hold 800 MHz, paced
       detector steps, ring bands held only until they settle, three fit levels, the fit away from
       vmid and the settling run without the blocks that stay idle there, two cycles in lock in the
       segment), and ``.ci/run`` prints and keeps its total CPU.
     - The clean-clone CI runs of 2026-12-21 at commits 2451d5a and 9418d19 (the same benches)
       took 95.7 and 70.0 CPU-minutes and 22.5 and 16.1 minutes on 8 cores, against the budget of
       150. Every bench but the loop bench kept to its target; the loop bench took 785, 696 and
       1080 s and then 651, 504 and 790 s against 600 (``loop_runtime`` in ``signoff/pending``),
       and ``doc/results.md`` records the second run.

Review of the plan's changes for the corners
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 60

   * - #
     - Finding
     - Covered by
   * - H1
     - The search would run while the filtered tail minimum still rises.
     - The converter's gate-filter resistor is bypassed while hold is asserted, and row
       ``tail_start_error`` of the ``tail_startup`` bench holds the tail current at the first
       count window at every corner.
   * - H2
     - A differential pre-amplifier cannot have both 1.7 mV of offset and a small load on the
       ring nodes.
     - No pre-amplifier was built. The trim loop, the first choice, was tried three times and not
       kept (G1). The buffer that drives c from both sides keeps each ring node's load as it was,
       a 72 fF MIM in series with one input gate for each of its two buffers.
   * - H3
     - The ring is fastest at high supply, so the fast point at 1.71 V is not the worst.
     - The rows at the fast extreme run the ring bench at ff_cold moved to 125 C, which keeps
       1.89 V. ``make crossings`` runs ff, 1.71 V and 125 C.
   * - H4
     - The plan's CPU table summed to more than the 150 CPU-minutes of the whole CI run.
     - ``.ci/run`` prints the run's total CPU, and the results page records it with the 8-core
       wall time.
   * - H5
     - After the search only about 0.2 of a band step of tuning is sure to be left for drift.
     - The ring bench prints the temperature reach of the band picked for 800 MHz (G3). Band
       tracking in lock is not built.

Items seen and not shown
------------------------

The first-loop review listed items for the designers to check. Each is fixed with the run that
shows it, or stands in ``signoff/pending`` with what was found.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Result
   * - The loop bench's preset-band guard (8 %) is wider than a top band step and never checks
       that band + 1 counts fast.
     - Not changed. Pending as ``preset_band_guard``.
   * - The pump's steering cascode may leave saturation at ss_hot and 1.30 V.
     - ``benches/studies/pump_op.sp`` shows it saturated by 13 mV there. The pump bench finds +5.0 fC a
       cycle of overlap charge at 1.30 V against -0.6 fC at 0.85 V, cause not found. Pending as
       ``pump_overlap_top``.
   * - The loop is judged only at the preset band near vmid.
     - The logic testbench locks the model at every ratio and corner set, but the transistor loop
       still runs only at the preset band. Pending as ``loop_band_above``.
   * - The logic's reference-clock load is not on refbuf.
     - A clkbuf_16 input and 10 fF stand for it on refclk, with a copy on divclk_b. The refbuf bench
       at tt shows 25.2 ps of skew without the copy and 0 ps with it (schematic). The load is an
       estimate until the flow names the clock root, pending as ``logic_clock_load``.
   * - The effect of trtol = 20 on edge timing is not characterised.
     - Not characterised. A band deck moved 0.4 % in frequency and the whole deck's offsets wander
       by about 20 ps a cycle. Pending as ``trtol_edge_timing``.
   * - The v2i's tuned mirror is at L = 0.5 um against the 1 um rule of R7.
     - Kept at 0.5 um. At 1 um its pole fell from 44.5 to 18.2 MHz at vmid in an AC run at tt, about
       8 to 18 degrees of lag at the crossover against 3 to 6. Pending as
       ``v2i_tuned_mirror_length``.
   * - The divider's Johnson ring has illegal states that nothing clears.
     - Fixed: OAI21 and AOI21 input stages on stages 3 and 5. ``benches/studies/divider_illegal.sp`` started
       from the illegal states gives periods of 10, 12 and 14 at all three corners, the last wrong
       period ending by 10.4 ns (schematic).
   * - The pump bench overlaps up and down by 0.8 ns against the PFD's 0.544 ns at ff_cold.
     - Fixed: the bench measures the PFD's reset pulse at the corner and uses it as the overlap.
       Run at ss_hot only (1.048 ns), because the bench takes about 10 CPU-minutes a corner.
   * - The ring's drift with temperature after calibration has no figure.
     - The ring bench prints the temperature reach of the band picked for 800 MHz at every run (G3).
