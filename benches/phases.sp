Slarix phase spacing bench

.include spine.spice

* supplies, buffers on their own for their current
vsup vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vbuf vdd_buf 0 {vdd}

* bias, its pump output into a diode as the pump's input stage
xbias vdd 0 bias_en ib_pump ibias vmid bias
xpump_diode ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 m=2 ad={6.5*0.29} as={6.5*0.29} pd={2*(6.5+0.29)} ps={2*(6.5+0.29)}

* band word, enables and hold through 100 ohm and logic buffers
vband0 band0_source 0 dc 0
vband1 band1_source 0 dc 0
vband2 band2_source 0 dc 0
vband3 band3_source 0 dc 0
vband4 band4_source 0 dc 0
vosc_en osc_en_source 0 dc {vdd}
vbuf_en buf_en_source 0 dc {vdd}
vbias_en bias_en_source 0 dc {vdd}
vhold hold_source 0 dc {vdd}
rband0 band0_source band0_in 100
rband1 band1_source band1_in 100
rband2 band2_source band2_in 100
rband3 band3_source band3_in 100
rband4 band4_source band4_in 100
rosc_en osc_en_source osc_en_in 100
rbuf_en buf_en_source buf_en_in 100
rbias_en bias_en_source bias_en_in 100
rhold hold_source hold_in 100
xband0_buffer band0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xband1_buffer band1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xband2_buffer band2_in 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xband3_buffer band3_in 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xband4_buffer band4_in 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
xosc_en_buffer osc_en_in 0 0 vdd vdd osc_en sky130_fd_sc_hd__buf_2
xbuf_en_buffer buf_en_in 0 0 vdd vdd buf_en sky130_fd_sc_hd__buf_2
xbias_en_buffer bias_en_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xhold_buffer hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* control voltage from a source
vcontrol vctrl 0 dc 0.85

* converter and ring, hold shorts the converter's gate filter as in the band search
xconverter vdd 0 vctrl ibias hold osc_en itail v2i
xring vdd_ring 0 itail band0 band1 band2 band3 band4 p0 p1 p2 p3 p4 p5 p6 p7 ring

* phase buffers, buffer k takes nodes k and k+4
xpb0 vdd_buf 0 p0 p4 out0 tap0 buf_en phasebuf
xpb1 vdd_buf 0 p1 p5 out1 tap1 buf_en phasebuf
xpb2 vdd_buf 0 p2 p6 out2 tap2 buf_en phasebuf
xpb3 vdd_buf 0 p3 p7 out3 tap3 buf_en phasebuf
xpb4 vdd_buf 0 p4 p0 out4 tap4 buf_en phasebuf
xpb5 vdd_buf 0 p5 p1 out5 tap5 buf_en phasebuf
xpb6 vdd_buf 0 p6 p2 out6 tap6 buf_en phasebuf
xpb7 vdd_buf 0 p7 p3 out7 tap7 buf_en phasebuf

* spine loads
xspine0 out0 spine
xspine1 out1 spine
xspine2 out2 spine
xspine3 out3 spine
xspine4 out4 spine
xspine5 out5 spine
xspine6 out6 spine
xspine7 out7 spine

* divider clock input stand-in on buffer 0's tap
xclkn clkb tap0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xclkp clkb tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
cw_clkb clkb 0 1f

* temperature as a node, for the time-step cap
btemperature temperature 0 v = temper
rtemperature temperature 0 1meg

* Start the ring off its balanced point. The operating point holds these two
* nodes apart and the transient releases them.
.ic v(p0)=1.6 v(p4)=1.0

.option method=trap klu trtol=20

.control
set num_threads=1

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
* 10 ns while the ring starts, each later one over 3.5 ns or 2.5 periods from
* 1.5 ns after the change, and each tuning step over 5 ns from 3 ns after it.
let settle = 1.5e-9
let window = 3.5e-9
let window_start = 5e-9
let window_end = 10e-9

* Run the band search's rule at vmid: decisions at 16 with steps 8, 4, 2 and 1,
* then a fifth that lowers the word by one if fast. Fast means that 64 cycles of
* the divided clock at N = 16 count more than 64 reference periods.
let band = 16
let step = 8
let decision = 1
let control = vmid
alter vband4 dc = $&supply
alter vcontrol dc = $&control
set stop_value = $&window_end
stop when time > $stop_value
tran 100p 400n 0 $step_value
while decision <= 6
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
  let last_band = band
  if decision < 5
    if fast = 1
      let band = band - step
    else
      let band = band + step
    end
    let step = step/2
  else
    if decision = 5
      if fast = 1
        let band = band - 1
      else
        let decision = 6
      end
    end
  end
  let decision = decision + 1
  if decision <= 6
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
echo "phases: band $&band"
if band = 0
  echo "phases: the search reached band 0, which the bench does not cover"
  quit 1
end

* Tune vctrl from vmid by secant steps to within 0.25 % of 800 MHz. The first
* slope is a guess near the measured Kvco. Each step waits 10 ns, because the
* converter's pole sits near 33 MHz at ss_hot, and 3 ns left the secant circling.
let settle = 10e-9
let window = 5e-9
let last_control = control
let last_frequency = frequency
let gain = 3e8
let tries = 0
let error = abs(frequency - target)/target
while error > 0.0025
  if tries >= 8
    echo "phases: vctrl search did not converge, no figures printed"
    quit 1
  end
  let control = last_control + (target - last_frequency)/gain
  if control < 0.40
    echo "phases: vctrl would leave the control window at $&control V, no figures printed"
    quit 1
  end
  if control > 1.30
    echo "phases: vctrl would leave the control window at $&control V, no figures printed"
    quit 1
  end
  alter vcontrol dc = $&control
  let window_start = t_end + settle
  let window_end = window_start + window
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
  echo "phases: vctrl $&control V, ring at $&frequency Hz"
  if frequency = 0
    echo "phases: the ring stopped at vctrl $&control V, no figures printed"
    quit 1
  end
  if abs(control - last_control) > 1e-4
    let slope = (frequency - last_frequency)/(control - last_control)
    if slope > 1e7
      let gain = slope
    end
  end
  let last_control = control
  let last_frequency = frequency
  let error = abs(frequency - target)/target
  let tries = tries + 1
end
* Let the last step settle and keep 13 ns for the measurement. The first window
* can sit up to 0.5 % from the trial that tuned it, because the buffers' bias
* still drifts, so a window more than 0.2 % off gets one more secant step.
let final_tries = 0
let final_error = 1
while final_error > 0.002
  if final_tries >= 3
    echo "phases: the measuring window stayed more than 0.2 % from 800 MHz, no figures printed"
    quit 1
  end
  if final_tries > 0
    let control = last_control + (target - last_frequency)/gain
    if control < 0.40
      echo "phases: vctrl would leave the control window at $&control V, no figures printed"
      quit 1
    end
    if control > 1.30
      echo "phases: vctrl would leave the control window at $&control V, no figures printed"
      quit 1
    end
    alter vcontrol dc = $&control
  end
  let measure_start = t_end + 5e-9
  let measure_end = measure_start + 13e-9
  delete all
  set stop_value = $&measure_end
  stop when time > $stop_value
  resume
  let t_start = -1
  let t_next = -1
  let t_end = -1
  meas tran t_start when v(p0)=v(p4) rise=1 td=$&measure_start
  meas tran t_next when v(p0)=v(p4) rise=2 td=$&measure_start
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
  echo "phases: measuring window at vctrl $&control V, ring at $&frequency Hz"
  if frequency = 0
    echo "phases: the ring stopped at vctrl $&control V, no figures printed"
    quit 1
  end
  if final_tries > 0
    if abs(control - last_control) > 1e-4
      let slope = (frequency - last_frequency)/(control - last_control)
      if slope > 1e7
        let gain = slope
      end
    end
  end
  let last_control = control
  let last_frequency = frequency
  let final_error = abs(frequency - target)/target
  let final_tries = final_tries + 1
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
rusage netloadtime
rusage netpreptime
rusage netparsetime
rusage time
.endc

.end
