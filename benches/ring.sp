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
set supply_value = $&supply_op
set temperature_value = $&temperature_op
setplot const
let supply = $supply_value
let celsius = $temperature_value
let vmid_level = 0.47*supply
echo "ring bench at vdd = $&supply V, $&celsius C, vmid = $&vmid_level V"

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
shell sh $ROOT/benches/cpu_seconds.sh cpu_s
quit
.endc

.end
