Slarix ring bench

.include ring_setup.spice

* Kick p0 up and p4 down by about 1 fC at the start of every transient. A kick with no
* common-mode part leaves the buffers' input coupling at its operating point, where
* an initial condition on the nodes left a bias error that took tens of periods to go.
ikick p4 p0 pulse(0 50u 0 5p 5p 20p 1)

* Loosen abstol and vntol from 1 pA and 1 uV to 100 pA and 10 uV. At ff_cold that cut a
* band's CPU time by a quarter and moved its frequencies by under 0.01 %.
.option method=trap klu trtol=20 abstol=1e-10 vntol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read the supply and temperature
op
let supply_op = v(vdd)
let temperature_op = v(temperature)
let threshold_op = @m.xring.xmaster.msky130_fd_pr__nfet_01v8[vth]
set supply_value = $&supply_op
set temperature_value = $&temperature_op
set threshold_value = $&threshold_op
setplot const
let supply = $supply_value
let celsius = $temperature_value
let vmid_level = 0.47*supply
let threshold = $threshold_value
echo "ring bench at vdd = $&supply V, $&celsius C, vmid = $&vmid_level V"
echo "ring operating point: vdd $&supply celsius $&celsius threshold $&threshold"

* keep only the vectors that the figures use
save v(p0) v(p4) i(vring) v(xring.xcell0.tail) @m.xring.xmaster.msky130_fd_pr__nfet_01v8[id]

* A transient's step is the period of its first band over 40, so the step error
* (about 4.6 (step / period)^2 %) is at most 0.29 %. Below 0 C the kit's nfets fail
* Newton on long steps across the phase buffers' edges, which stay fast in the slow
* bands. There the step is the period over 100 and at least the floor, 20 ps or the
* first look's period over 40 where that is longer (the edges follow the ring's
* speed). A transient is ended, and the next band starts a new one, once its band has
* slowed 1.5 times since the transient began and the step can grow 1.3 times. That is
* not done in the last eight bands, because a new transient costs its operating point
* and about ten periods of start, as much as three or four band changes.
let steps_per_period = 40
let restart_ratio = 1.5
let step_growth = 1.3
let last_restart_band = 8
let cold_floor = 0
let cold_steps_per_period = 100
let look_step = 20e-12

* A band counts as settled when two successive periods, one half period apart,
* differ by less than the tolerance. It then gives its last period. The window
* ends before the last time point, where the written waveform may end, and the
* log's six digits still leave its last crossing inside it.
let tolerance = 3e-4
let most_crossings_start = 80
let most_crossings_band = 40

* sweep state, kept in the const plot
let point = 2
let band = 31
let control = 1.30
let period = 0
let estimate = 0
let chunk_step = 0
let chunk_period = 0
let chunk_open = 0
let restart = 1
let change_time = 0
let stop_time = 0
let found = 0
let most = 0
let settled = 0
let fetching = 0
let first = 0
let second = 0
let third = 0
let fourth = 0
let top_period = 0
let failed = 0
let windows = 0
let look_kept = 0

* every band's settled period at each point, and the step it ran at
let period_low = vector(32)*0
let period_mid = vector(32)*0
let period_high = vector(32)*0
let step_low = vector(32)*0
let step_high = vector(32)*0

* take a first look at the period, band 31 at 1.30 V
alter vcontrol dc = 1.30
alter vband0 dc = $&supply
alter vband1 dc = $&supply
alter vband2 dc = $&supply
alter vband3 dc = $&supply
alter vband4 dc = $&supply
set step_value = $&look_step
let stop_time = 2e-9
set stop_value = $&stop_time
stop when time > $stop_value
tran $step_value 2e-7 0 $step_value
let tenth_look = -1
let eighth_look = -1
while tenth_look < 0
  meas tran eighth_look when v(p0)=v(p4) cross=8
  meas tran tenth_look when v(p0)=v(p4) cross=10
  if tenth_look < 0
    let stop_time = 2*stop_time
    if stop_time > 200e-9
      echo "ring bench: no oscillation in the first look at band 31"
      quit 1
    end
    set stop_value = $&stop_time
    delete all
    stop when time > $stop_value
    resume
  end
end
let look_period = tenth_look - eighth_look
set look_value = $&look_period
destroy all
let period = $look_value
let look_kept = $look_value
echo "ring bench: first look gives a period of $&period s"
if celsius < 0
  let cold_floor = 20e-12
  if period/steps_per_period > cold_floor
    let cold_floor = period/steps_per_period
  end
end

* Sweep vctrl from 1.30 V down to 0.40 V and, at each, the bands from 31 down to 0
* in running transients, paused to change the band and started afresh with a longer
* step once the bands have slowed. The look's period sets the first step. Each
* band's window runs until its period has settled, so its length follows the
* measured period, and the next band changes just after a rising or falling
* crossing of p0 - p4. slarix-ring takes each band's frequency from the written
* waveforms over the window that the log names.
while point >= 0
  let control = 0.40
  if point eq 1
    let control = vmid_level
  end
  if point eq 2
    let control = 1.30
  end
  alter vcontrol dc = $&control
  let band = 31
  let restart = 1
  if top_period > 0
    let period = top_period
  end

  while band >= 0
    let bit0 = band - 2*floor(band/2)
    let bit1 = floor(band/2) - 2*floor(band/4)
    let bit2 = floor(band/4) - 2*floor(band/8)
    let bit3 = floor(band/8) - 2*floor(band/16)
    let bit4 = floor(band/16)
    let level0 = bit0*supply
    let level1 = bit1*supply
    let level2 = bit2*supply
    let level3 = bit3*supply
    let level4 = bit4*supply
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    alter vband2 dc = $&level2
    alter vband3 dc = $&level3
    alter vband4 dc = $&level4

    * step for the last period, and a new transient once it has grown enough
    let wanted_step = period/steps_per_period
    if cold_floor > 0
      if wanted_step > cold_floor
        let wanted_step = period/cold_steps_per_period
        if wanted_step < cold_floor
          let wanted_step = cold_floor
        end
      end
    end
    if 1.04*period > restart_ratio*chunk_period
      if 1.04*wanted_step > step_growth*chunk_step
        if band >= last_restart_band
          let restart = 1
        end
      end
    end

    if restart = 1
      * write and drop the running transient
      if chunk_open = 1
        wrdata $chunk_name v(p0) v(p4) i(vring) v(xring.xcell0.tail) @m.xring.xmaster.msky130_fd_pr__nfet_01v8[id]
        destroy all
        let chunk_open = 0
      end

      * start a new transient at this band
      let chunk_step = wanted_step
      let chunk_period = period
      let band_file = band
      let point_file = point
      set chunk_name = ring_{$&point_file}_{$&band_file}.dat
      set step_value = $&chunk_step
      let change_time = 0
      let estimate = period
      let stop_time = 4*estimate
      let most = most_crossings_start
      set stop_value = $&stop_time
      stop when time > $stop_value
      * Save again before every transient. Otherwise the master's current was written
      * as its value at the end of the transient, in every row.
      save v(p0) v(p4) i(vring) v(xring.xcell0.tail) @m.xring.xmaster.msky130_fd_pr__nfet_01v8[id]
      tran $step_value 2e-6 0 $step_value
      let chunk_open = 1
      let restart = 0
    else
      * change the band in the paused transient
      let change_time = stop_time
      let estimate = 1.04*period
      let stop_time = change_time + 2.05*estimate
      let most = most_crossings_band
      set stop_value = $&stop_time
      delete all
      stop when time > $stop_value
      resume
    end

    * Run on until the period has settled. The first two half periods after the
    * change are never measured, because the first holds the change and the
    * second still moves by up to 0.5 %.
    let found = 0
    let settled = 0
    while settled = 0
      let fetching = 1
      while fetching = 1
        let wanted = found + 1
        let crossing = -1
        meas tran crossing when v(p0)=v(p4) cross=$&wanted td=$&change_time
        if crossing > 0
          let found = wanted
          let first = second
          let second = third
          let third = fourth
          let fourth = crossing
        else
          let fetching = 0
        end
      end
      if found >= 3
        if fourth - second > 0.5*estimate
          let estimate = fourth - second
        end
      end
      if found >= 5
        let older = (third - first)
        let newer = (fourth - second)
        if abs(newer - older) < tolerance*newer
          let settled = 1
        end
      end
      if settled = 0
        if found >= most
          echo "ring bench: band $&band at vctrl = $&control V did not settle in $&found crossings"
          let failed = failed + 1
          let settled = -1
        else
          * stop just after the next crossing is due
          let next_stop = stop_time + 0.5*estimate
          if found >= 1
            let next_stop = fourth + 0.6*estimate
            if next_stop < stop_time + 0.1*estimate
              let next_stop = stop_time + 0.1*estimate
            end
          end
          let stop_time = next_stop
          set stop_value = $&stop_time
          delete all
          stop when time > $stop_value
          resume
        end
      end
    end

    * name the measuring window, from just before the third last crossing to just after the last
    if settled = 1
      let period = fourth - second
      let window_from = second - 0.25*(fourth - third)
      let data_end = time[length(time) - 1]
      let window_to = fourth + 0.25*(fourth - third)
      if window_to > data_end
        let window_to = 0.5*(fourth + data_end)
      end
      let windows = windows + 1
      if point eq 0
        let period_low[band] = period
        let step_low[band] = chunk_step
      end
      if point eq 1
        let period_mid[band] = period
      end
      if point eq 2
        let period_high[band] = period
        let step_high[band] = chunk_step
      end
      if band = 31
        let top_period = period
      end
      echo "ring window: band $&band point $&point file $chunk_name from $&window_from to $&window_to"
      if stop_time > 1.5e-6
        let restart = 1
      end
    end
    let band = band - 1
  end
  echo "ring bench: vctrl $&control V done"
  let point = point - 1
  let restart = 1
end

* write the last transient
wrdata $chunk_name v(p0) v(p4) i(vring) v(xring.xcell0.tail) @m.xring.xmaster.msky130_fd_pr__nfet_01v8[id]
destroy all
echo "ring bench windows: $&windows, bands that did not settle: $&failed"
shell sh $ROOT/benches/cpu_seconds.sh cpu_sweep_s
setplot const

* Pick the preset band as the search does, the highest whose count at vmid is not
* above 64, and its vctrl at 800 MHz on the parabola through its three points.
* slarix-ring picks both again from the waveforms and uses the runs below only
* where it agrees.
let preset = -1
let preset_control = -1
let band = 0
while band < 32
  if period_mid[band] > 0
    if 64/(period_mid[band]*800e6) < 65
      let preset = band
    end
  end
  let band = band + 1
end
let frequency_low = 0
let frequency_mid = 0
let frequency_high = 0
if preset < 0
  echo "ring preset: none, every band counts fast at vmid"
else
  if period_low[preset]*period_mid[preset]*period_high[preset] > 0
    let frequency_low = 1/period_low[preset]
    let frequency_mid = 1/period_mid[preset]
    let frequency_high = 1/period_high[preset]
  end
  if frequency_low > 800e6
    echo "ring preset: none, band $&preset does not reach 800 MHz inside the control window"
  else
    if frequency_high < 800e6
      echo "ring preset: none, band $&preset does not reach 800 MHz inside the control window"
    else
      let slope_low = (frequency_mid - frequency_low)/(vmid_level - 0.40)
      let slope_high = (frequency_high - frequency_mid)/(1.30 - vmid_level)
      let curve = (slope_high - slope_low)/(1.30 - 0.40)
      let lower = 0.40
      let upper = 1.30
      let iteration = 0
      while iteration < 40
        let middle = 0.5*(lower + upper)
        let fitted = frequency_low + slope_low*(middle - 0.40) + curve*(middle - 0.40)*(middle - vmid_level)
        if fitted < 800e6
          let lower = middle
        else
          let upper = middle
        end
        let iteration = iteration + 1
      end
      let preset_control = 0.5*(lower + upper)
      echo "ring preset: band $&preset vctrl $&preset_control"
    end
  end
end

* Run the preset band for its supply pushing and temperature reach. The control
* language has no subroutines, so one loop makes every run: stage 1 at the run's
* supply and the preset vctrl, stage 2 with every supply 50 mV higher, and stage 3
* at 1.30 V and 0.40 V at points toward each end of the temperature range that is
* not the run's own. A direction ends at its first point where the band no longer
* reaches 800 MHz, or up to three points after it, and stage 9 ends the loop.
let supply_step = 0.05
let reach_fractions = vector(3)
let reach_fractions[0] = 0.25
let reach_fractions[1] = 0.5
let reach_fractions[2] = 1
let stage = 9
if preset_control > 0
  let stage = 1
end
let direction = 0
let target_celsius = 0
let fraction_index = 0
let run_fraction = 0
let previous_fraction = 0
let refining = 0
let refinements = 0
let refine_most = 3
let last_covered = -1
let previous_weight = 1
let failing_weight = 1
let refine_kelvin = 1
let failing_fraction = 0
let failing_low_period = 0
let failing_high_period = 0
let crossing_fraction = 0
let candidate = 0
let margin_before = 0
let margin_after = 0
let whole_kelvin = 0
let end_point = 2
let low_period_last = 0
let high_period_last = 0
let previous_low_period = 0
let previous_high_period = 0
let run_band = preset
let run_control = 0
let run_supply = supply
let run_celsius = celsius
let run_period = 0
let run_step = 0
let run_floor = 20e-12
if look_kept/steps_per_period > run_floor
  let run_floor = look_kept/steps_per_period
end
let cold_step = 0
let run_count = 0
let run_settled = 0
let run_threshold = 0
let covered = 0
let seek_direction = 0
let next_stage = 0
let extra_failed = 0
let bit0 = preset - 2*floor(preset/2)
let bit1 = floor(preset/2) - 2*floor(preset/4)
let bit2 = floor(preset/4) - 2*floor(preset/8)
let bit3 = floor(preset/8) - 2*floor(preset/16)
let bit4 = floor(preset/16)

while stage < 9
  * operating conditions of this run
  if stage < 3
    let run_supply = supply + (stage - 1)*supply_step
    let run_celsius = celsius
    let run_control = preset_control
    let run_period = 1/800e6
    let run_step = run_period/steps_per_period
  else
    let run_supply = supply
    let run_celsius = celsius + (target_celsius - celsius)*run_fraction
    let run_control = 0.40
    let run_period = low_period_last
    let run_step = step_low[preset]
    if end_point eq 2
      let run_control = 1.30
      let run_period = high_period_last
      let run_step = step_high[preset]
    end
  end
  if run_celsius < 0
    let cold_step = run_period/steps_per_period
    if cold_step > run_floor
      let cold_step = run_period/cold_steps_per_period
      if cold_step < run_floor
        let cold_step = run_floor
      end
    end
    if cold_step < run_step
      let run_step = cold_step
    end
  end

  * set the supplies, logic levels, band, vctrl and temperature
  alter vsup dc = $&run_supply
  alter vring dc = $&run_supply
  alter vconv dc = $&run_supply
  alter vbuf dc = $&run_supply
  alter vosc_en dc = $&run_supply
  alter vbuf_en dc = $&run_supply
  alter vbias_en dc = $&run_supply
  alter vhold dc = $&run_supply
  let level0 = bit0*run_supply
  let level1 = bit1*run_supply
  let level2 = bit2*run_supply
  let level3 = bit3*run_supply
  let level4 = bit4*run_supply
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  alter vband4 dc = $&level4
  alter vcontrol dc = $&run_control
  set celsius_value = $&run_celsius
  option temp = $celsius_value

  * start the run from its operating point
  let run_count = run_count + 1
  set run_name = ring_extra_{$&run_count}.dat
  set step_value = $&run_step
  let change_time = 0
  let estimate = run_period
  let stop_time = 4*estimate
  let most = most_crossings_start
  set stop_value = $&stop_time
  delete all
  stop when time > $stop_value
  save v(p0) v(p4) @m.xring.xmaster.msky130_fd_pr__nfet_01v8[vth]
  tran $step_value 2e-6 0 $step_value

  * master threshold at the operating point, to show that the models follow the temperature
  let threshold_trace = @m.xring.xmaster.msky130_fd_pr__nfet_01v8[vth]
  let run_threshold = threshold_trace[0]

  * run on until the period has settled, as in the sweep
  let found = 0
  let settled = 0
  while settled = 0
    let fetching = 1
    while fetching = 1
      let wanted = found + 1
      let crossing = -1
      meas tran crossing when v(p0)=v(p4) cross=$&wanted td=$&change_time
      if crossing > 0
        let found = wanted
        let first = second
        let second = third
        let third = fourth
        let fourth = crossing
      else
        let fetching = 0
      end
    end
    if found >= 3
      if fourth - second > 0.5*estimate
        let estimate = fourth - second
      end
    end
    if found >= 5
      let older = (third - first)
      let newer = (fourth - second)
      if abs(newer - older) < tolerance*newer
        let settled = 1
      end
    end
    if settled = 0
      if found >= most
        echo "ring extra run: band $&run_band at vctrl = $&run_control V, $&run_supply V, $&run_celsius C did not settle in $&found crossings"
        let extra_failed = extra_failed + 1
        let settled = -1
      else
        let next_stop = stop_time + 0.5*estimate
        if found >= 1
          let next_stop = fourth + 0.6*estimate
          if next_stop < stop_time + 0.1*estimate
            let next_stop = stop_time + 0.1*estimate
          end
        end
        let stop_time = next_stop
        set stop_value = $&stop_time
        delete all
        stop when time > $stop_value
        resume
      end
    end
  end

  * name the window, and keep the period for the next point at this end
  let run_settled = 0
  if settled = 1
    let run_settled = 1
    let window_from = second - 0.25*(fourth - third)
    let data_end = time[length(time) - 1]
    let window_to = fourth + 0.25*(fourth - third)
    if window_to > data_end
      let window_to = 0.5*(fourth + data_end)
    end
    if stage < 3
      echo "ring supply window: band $&run_band vctrl $&run_control vdd $&run_supply file $run_name from $&window_from to $&window_to"
    else
      echo "ring temperature window: band $&run_band vctrl $&run_control celsius $&run_celsius threshold $&run_threshold file $run_name from $&window_from to $&window_to"
      if end_point eq 2
        let high_period_last = fourth - second
      else
        let low_period_last = fourth - second
      end
    end
  end
  wrdata $run_name v(p0) v(p4)
  destroy all

  * choose the next run
  let next_stage = stage + 1
  let seek_direction = 0
  if stage eq 2
    shell sh $ROOT/benches/cpu_seconds.sh cpu_supply_s
    let seek_direction = 1
  end
  if stage eq 3
    let next_stage = 3
    if run_settled = 0
      let seek_direction = 1
    else
      if end_point eq 2
        let end_point = 0
      else
        let covered = 1
        if 1/high_period_last < 800e6
          let covered = 0
        end
        if 1/low_period_last > 800e6
          let covered = 0
        end
        let end_point = 2

        * An end kept twice in a row has its margins halved (the Illinois rule), so
        * that the next crossing does not creep toward the bracket's bent side.
        if covered = 1
          let previous_low_period = low_period_last
          let previous_high_period = high_period_last
          let previous_fraction = run_fraction
          let previous_weight = 1
          if last_covered = 1
            let failing_weight = 0.5*failing_weight
          end
        else
          let failing_low_period = low_period_last
          let failing_high_period = high_period_last
          let failing_fraction = run_fraction
          let failing_weight = 1
          if last_covered = 0
            let previous_weight = 0.5*previous_weight
          end
        end
        if refining = 1
          let last_covered = covered
        end
        if covered = 0
          let refining = 1
        end
        if refining = 0
          let fraction_index = fraction_index + 1
          if fraction_index > 2
            let seek_direction = 1
          else
            let run_fraction = reach_fractions[fraction_index]
          end
        else
          * Add up to three points at the crossing that the margins on either side
          * give, because the band's drift can bend strongly between the points.
          let seek_direction = 1
          if refinements < refine_most
            let crossing_fraction = failing_fraction
            if 1/failing_low_period > 800e6
              let margin_before = previous_weight*(800e6 - 1/previous_low_period)
              let margin_after = failing_weight*(800e6 - 1/failing_low_period)
              let candidate = previous_fraction + (failing_fraction - previous_fraction)*margin_before/(margin_before - margin_after)
              if candidate < crossing_fraction
                let crossing_fraction = candidate
              end
            end
            if 1/failing_high_period < 800e6
              let margin_before = previous_weight*(1/previous_high_period - 800e6)
              let margin_after = failing_weight*(1/failing_high_period - 800e6)
              let candidate = previous_fraction + (failing_fraction - previous_fraction)*margin_before/(margin_before - margin_after)
              if candidate < crossing_fraction
                let crossing_fraction = candidate
              end
            end
            let whole_kelvin = abs(target_celsius - celsius)
            if (crossing_fraction - previous_fraction)*whole_kelvin > refine_kelvin
              if (failing_fraction - crossing_fraction)*whole_kelvin > refine_kelvin
                let run_fraction = crossing_fraction
                let refinements = refinements + 1
                let seek_direction = 0
              end
            end
          end
        end
      end
    end
  end
  if seek_direction = 1
    if stage eq 3
      let direction = direction + 1
    end
    let next_stage = 9
    while direction < 2
      let target_celsius = -40 + 165*direction
      if abs(target_celsius - celsius) > 0.5
        let next_stage = 3
        let fraction_index = 0
        let run_fraction = reach_fractions[0]
        let previous_fraction = 0
        let refining = 0
        let refinements = 0
        let last_covered = -1
        let previous_weight = 1
        let failing_weight = 1
        let end_point = 2
        let low_period_last = period_low[preset]
        let high_period_last = period_high[preset]
        let previous_low_period = low_period_last
        let previous_high_period = high_period_last
        echo "ring temperature reach: band $&preset from $&celsius toward $&target_celsius"
        break
      end
      let direction = direction + 1
    end
  end
  let stage = next_stage
end
echo "ring extra runs: $&run_count, that did not settle: $&extra_failed"
shell sh $ROOT/benches/cpu_seconds.sh cpu_s
quit
.endc

.end
