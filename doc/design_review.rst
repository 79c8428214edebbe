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
     - ``benches/ring.sp`` figures ``f_band0_vmid_mhz`` and ``f_band31_vmid_mhz``, run outside
       the sign-off configuration: band 0 at 292.9, 239.1 and 453.7 MHz and band 31 at 943.6,
       850.0 and 1299.6 MHz at tt, ss_hot and ff_cold (schematic; the ff_cold band 0 figure comes
       from a shorter deck with lumped spine loads). The logic testbench around the loop model,
       at the tt, ss_hot and ff_cold parameter sets (model): band 0 1 % below target locks (band 1
       at tt, band 0 at ss_hot and ff_cold), and band 0 20 % above and band 31 20 % below target
       end in cal_fail with no lock claimed. ``tb/ctrl_tb.sv`` runs the same cases against a
       behavioural oscillator.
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
     - The loop bench prints the CPU time of each of its runs. In CI the split run took 11.8
       minutes at tt, 9.9 at ss_hot and 22.3 at ff_cold against 15, so ff_cold stays open. The
       ring, phases and PFD benches are not cut yet.
