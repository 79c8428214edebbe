Slarix phase spacing bench

.include ring_setup.spice

* Start the ring off its balanced point. The operating point holds these two
* nodes apart and the transient releases them.
.ic v(p0)=1.6 v(p4)=1.0

.option method=trap klu trtol=20

.control
set num_threads=1

* keep only the vectors that the bench reads
save vdd vmid temperature p0 p1 p2 p3 p4 p5 p6 p7 out0 out1 out2 out3 out4 out5 out6 out7
save tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vbuf#branch

* stop the ring and the buffers
alter vosc_en dc = 0
alter vbuf_en dc = 0
op
let supply_op = v(vdd)
let vmid_op = v(vmid)
let temperature_op = v(temperature)
let stopped_current_ua = -i(vbuf)*1e6
let stopped_out_max_v = max(max(max(v(out0), v(out1)), max(v(out2), v(out3))), max(max(v(out4), v(out5)), max(v(out6), v(out7))))
let stopped_tap_max_v = max(max(max(v(tap0), v(tap1)), max(v(tap2), v(tap3))), max(max(v(tap4), v(tap5)), max(v(tap6), v(tap7))))
set supply_value = $&supply_op
set vmid_value = $&vmid_op
set temperature_value = $&temperature_op
set stopped_current_value = $&stopped_current_ua
set stopped_out_value = $&stopped_out_max_v
set stopped_tap_value = $&stopped_tap_max_v

* enable the buffers with the ring still stopped, as a buffer without its enable would sit
alter vbuf_en dc = $supply_value
op
let idle_current_ua = -i(vbuf)*1e6
let idle_out_max_v = max(max(max(v(out0), v(out1)), max(v(out2), v(out3))), max(max(v(out4), v(out5)), max(v(out6), v(out7))))
set idle_current_value = $&idle_current_ua
set idle_out_value = $&idle_out_max_v
alter vosc_en dc = $supply_value

setplot const
let supply = $supply_value
let vmid = $vmid_value
let temperature = $temperature_value
let stopped_current_ua = $stopped_current_value
let stopped_out_max_v = $stopped_out_value
let stopped_tap_max_v = $stopped_tap_value
let idle_current_ua = $idle_current_value
let idle_out_max_v = $idle_out_value
print stopped_current_ua stopped_out_max_v stopped_tap_max_v
print idle_current_ua idle_out_max_v

* A 20 ps cap at every temperature. While the phase buffers' nfets were L 0.15 the
* cap was 10 ps below 0 C, where they failed Newton on longer steps across a slow
* buffer edge (at ff_cold a 10 ps cap took 19 s for 16 ns, a 15 ps cap 34 s and a
* 5 ps cap 31 s); at L 0.18 they converge on 20 ps steps there.
let step_cap = 20e-12
set step_value = $&step_cap
let target = 800e6
let fast_limit = 65/64*target
echo "phases: vdd $&supply V, vmid $&vmid V, $&temperature C, step cap $&step_cap s"

* Run one transient throughout and change the band and vctrl at pauses, so the
* buffers' input coupling settles once. The first decision is measured from 5 to
* 10 ns while the ring starts and each later one over 3.5 ns or 2.5 periods from
* 1.5 ns after the change.
let settle = 1.5e-9
let window = 3.5e-9
let window_start = 5e-9
let window_end = 10e-9

* Find the band by the band search's rule at vmid: the highest band that does not
* count fast, where fast means that 64 cycles of the divided clock at N = 16 count
* more than 64 reference periods. The search starts one band above the loop bench's
* preset band for the corner (18 below 0 C, 27 above 100 C, 23 between), moves up
* or down by 1, 1, 2, 4 and 8 until a slow band lies just below a fast one, then
* halves the bracket. With the frequency rising with the band this gives the band
* that the logic's bisection from word 16 ends at, in two decisions when the
* answer is the preset band or the one above it.
let band = 24
let first_gain = 4.4e8
if temperature < 0
  let band = 19
  let first_gain = 5.0e8
end
if temperature > 100
  let band = 28
  let first_gain = 3.5e8
end
let start_band = band
let slow_band = -1
let slow_frequency = 0
let fast_band = 32
let step = 1
let widened = 0
let decision = 1
let control = vmid
alter vcontrol dc = $&control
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
set stop_value = $&window_end
stop when time > $stop_value
tran 100p 400n 0 $step_value
let searching = 1
while searching = 1
  let t_start = -1
  let t_next = -1
  let t_end = -1
  meas tran t_start when v(p0)=v(p4) rise=1 td=$&window_start
  meas tran t_next when v(p0)=v(p4) rise=2 td=$&window_start
  meas tran t_end when v(p0)=v(p4) rise=last
  let frequency = 0
  if t_start > 0
    if t_next > t_start
      if t_end > t_start
        let periods = floor((t_end - t_start)/(t_next - t_start) + 0.5)
        let frequency = periods/(t_end - t_start)
      end
    end
  end
  if frequency = 0
    echo "phases: the ring did not run at band $&band, no figures printed"
    quit 1
  end
  let fast = 0
  if frequency >= fast_limit
    let fast = 1
  end
  echo "phases: decision $&decision at band $&band, ring at $&frequency Hz, fast $&fast"

  * widen or halve the bracket
  if fast = 1
    let fast_band = band
  else
    let slow_band = band
    let slow_frequency = frequency
  end
  let next_band = -1
  if fast_band - slow_band > 1
    if slow_band < 0
      let next_band = fast_band - step
      if next_band < 0
        let next_band = 0
      end
      let widened = widened + 1
      if widened >= 2
        let step = 2*step
      end
    else
      if fast_band > 31
        let next_band = slow_band + step
        if next_band > 31
          let next_band = 31
        end
        let widened = widened + 1
        if widened >= 2
          let step = 2*step
        end
      else
        let next_band = floor((slow_band + fast_band)/2)
      end
    end
  end
  if next_band < 0
    let searching = 0
  end
  if fast_band = 0
    let searching = 0
  end
  if slow_band = 31
    let searching = 0
  end
  let decision = decision + 1
  if searching = 1
    let band = next_band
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
    let window_start = t_end + settle
    let window_end = window_start + window
    if 2.5/frequency > window
      let window_end = window_start + 2.5/frequency
    end
    delete all
    set stop_value = $&window_end
    stop when time > $stop_value
    resume
  end
end
if fast_band = 0
  echo "phases: the search reached band 0 counting fast, which the bench does not cover"
  quit 1
end

* Go back to the band that the rule picks, which changes with the first vctrl step
let band = slow_band
let frequency = slow_frequency
echo "phases: band $&band"
if band = 0
  echo "phases: the search reached band 0, which the bench does not cover"
  quit 1
end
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

* Tune vctrl from vmid by secant steps. The first slope is a guess near the chord
* gain from vmid to 800 MHz at the corner (320 MHz/V below 0 C, 220 MHz/V above
* 100 C, 380 MHz/V between). The first step waits 8 ns, because the converter's
* pole sits near 33 MHz at ss_hot and 3 ns left the secant circling, and each
* later, smaller step waits 5 ns. Every step is read over the 10.5 ns measuring
* window, which is kept once it lies within 0.45 % of 800 MHz, inside the 0.5 %
* that the measurement allows. The buffers' input coupling drifts for some tens of
* nanoseconds after a change of vctrl, so the window is judged on its own frequency.
let last_control = control
let last_frequency = frequency
let gain = first_gain

* A band below the preset needs a vctrl step of about 0.13 V at ss_hot, over which
* the ring's slope is 246 to 262 MHz/V against the guess of 220, so the first step
* takes a tenth more slope there.
let step_gain = first_gain
if band < start_band - 1
  let step_gain = 1.1*first_gain
end
let tries = 0
let error = abs(frequency - target)/target
let measured = 0
while measured = 0
  if tries >= 8
    echo "phases: vctrl search did not converge, no figures printed"
    quit 1
  end
  let control = last_control + (target - last_frequency)/gain
  if tries = 0
    let control = last_control + (target - last_frequency)/step_gain
  end
  if control < 0.40
    echo "phases: vctrl would leave the control window at $&control V, no figures printed"
    quit 1
  end
  if control > 1.30
    echo "phases: vctrl would leave the control window at $&control V, no figures printed"
    quit 1
  end
  alter vcontrol dc = $&control
  let window_start = t_end + 5e-9
  if tries = 0
    let window_start = t_end + 8e-9
  end
  let window_end = window_start + 10.5e-9
  delete all
  set stop_value = $&window_end
  stop when time > $stop_value
  resume
  let t_start = -1
  let t_next = -1
  let t_end = -1
  meas tran t_start when v(p0)=v(p4) rise=1 td=$&window_start
  meas tran t_next when v(p0)=v(p4) rise=2 td=$&window_start
  meas tran t_end when v(p0)=v(p4) rise=last
  let frequency = 0
  if t_start > 0
    if t_next > t_start
      if t_end > t_start
        let periods = floor((t_end - t_start)/(t_next - t_start) + 0.5)
        let frequency = periods/(t_end - t_start)
      end
    end
  end
  if frequency = 0
    echo "phases: the ring stopped at vctrl $&control V, no figures printed"
    quit 1
  end
  echo "phases: measuring window at vctrl $&control V, ring at $&frequency Hz"
  if abs(frequency - target) <= 0.0045*target
    let measured = 1
    let measure_start = window_start
    let measure_end = window_end
  end

  * Take the next step from the window's last three periods, because after a
  * large step the ring still rises through the window and its mean lags.
  if measured = 0
    let late_start = window_end - 3/frequency
    let t_start = -1
    let t_next = -1
    let t_end = -1
    meas tran t_start when v(p0)=v(p4) rise=1 td=$&late_start
    meas tran t_next when v(p0)=v(p4) rise=2 td=$&late_start
    meas tran t_end when v(p0)=v(p4) rise=last
    if t_start > 0
      if t_next > t_start
        if t_end > t_start
          let periods = floor((t_end - t_start)/(t_next - t_start) + 0.5)
          let frequency = periods/(t_end - t_start)
          echo "phases: window ends at $&frequency Hz"
        end
      end
    end
  end
  * Keep a measured slope only within half to twice the guess. Two windows that
  * still follow the step before them can give a slope near zero, and the secant
  * then leaps across the control window.
  if abs(control - last_control) > 1e-4
    let slope = (frequency - last_frequency)/(control - last_control)
    if slope > 0.5*first_gain
      if slope < 2*first_gain
        let gain = slope
      end
    end
  end
  let last_control = control
  let last_frequency = frequency
  let error = abs(frequency - target)/target
  let tries = tries + 1
end
let band_word = band
let vctrl_v = control
print band_word vctrl_v
meas tran buffer_current avg i(vbuf) from=$&measure_start to=$&measure_end
let running_current_ua = -buffer_current*1e6
let measure_from = measure_start
print running_current_ua measure_from
let phase0 = v(out0)
let phase1 = v(out1)
let phase2 = v(out2)
let phase3 = v(out3)
let phase4 = v(out4)
let phase5 = v(out5)
let phase6 = v(out6)
let phase7 = v(out7)
let ring0 = v(p0) - v(p4)
let ring1 = v(p1) - v(p5)
let ring2 = v(p2) - v(p6)
let ring3 = v(p3) - v(p7)
let ring4 = v(p4) - v(p0)
let ring5 = v(p5) - v(p1)
let ring6 = v(p6) - v(p2)
let ring7 = v(p7) - v(p3)
set wr_vecnames
set wr_singlescale
wrdata phases.dat phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7
shell sh $ROOT/benches/cpu_seconds.sh cpu_s
.endc

.end
