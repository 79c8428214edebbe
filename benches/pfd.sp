Slarix phase-frequency detector bench

.param period=20n
.param edge=200p

* supplies
vsup vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}

* Reference and divided clock, each through 100 ohm and an input buffer. The control block
* moves their edges with alter before every run.
vref ref_source 0 pulse(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})
rref ref_source ref_in 100
xref_buffer ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
vdiv div_source 0 pulse(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})
rdiv div_source div_in 100
xdiv_buffer div_in 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_2

* Enable through a logic buffer. It is low at the start, so every run begins with the
* detector clear and needs no cycle to lose the flip-flops' power-up state.
ven en_source 0 pwl(0 0 0.1n 0 {0.1n+edge} {vdd})
xen_buffer en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xdut vdd_pfd 0 ref div en up upb dn dnb inwin pfd

* pump switch stand-in, two inv_2 inputs on every output
xload_up1 up 0 0 vdd vdd load_up1 sky130_fd_sc_hd__inv_2
xload_up2 up 0 0 vdd vdd load_up2 sky130_fd_sc_hd__inv_2
xload_upb1 upb 0 0 vdd vdd load_upb1 sky130_fd_sc_hd__inv_2
xload_upb2 upb 0 0 vdd vdd load_upb2 sky130_fd_sc_hd__inv_2
xload_dn1 dn 0 0 vdd vdd load_dn1 sky130_fd_sc_hd__inv_2
xload_dn2 dn 0 0 vdd vdd load_dn2 sky130_fd_sc_hd__inv_2
xload_dnb1 dnb 0 0 vdd vdd load_dnb1 sky130_fd_sc_hd__inv_2
xload_dnb2 dnb 0 0 vdd vdd load_dnb2 sky130_fd_sc_hd__inv_2

* logic input on the lock window
xload_inwin inwin 0 0 vdd vdd inwin_logic sky130_fd_sc_hd__buf_1

* estimated wire loads
cw_ref ref 0 3f
cw_div div 0 3f
cw_en en 0 3f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_inwin inwin 0 5f

* Step pacing. The cells' own truncation error lets the step grow to whatever cap is set,
* and the widths need about 20 ps where the detector switches. Two sine waves of 60 ps period
* on 1 fF, switched on by vpace around each clock edge, hold the step there, so the quiet rest
* of each run can take steps of up to 500 ps. They connect to nothing else.
vpace pace 0 pwl(0 0 1 0)
bpace_sin pace_sin 0 v = v(pace) * sin(6.2832 * time / 60p)
bpace_cos pace_cos 0 v = v(pace) * cos(6.2832 * time / 60p)
cpace_sin pace_sin 0 1f
cpace_cos pace_cos 0 1f

* Give every node a trace of capacitance. The kit cells carry no junction areas, so their
* inner nodes have almost none, and without it some runs stop on a time step too small.
* KLU and device bypass cut the CPU of each step by about a quarter.
.options cshunt=1e-17 klu bypass=1

.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam edge={edge}
.csparam cycle={period}

.control
set num_threads=1
let failures = 0
let high_time = cycle / 2 - edge
let lags = vector(9)
let lags[0] = -5
let lags[1] = -2
let lags[2] = -1
let lags[3] = -0.3
let lags[4] = 0
let lags[5] = 0.3
let lags[6] = 1
let lags[7] = 2
let lags[8] = 5
let nets = vector(9) * 0
let inwin_bits = vector(9) * 0 - 1
let pace_span = 3n
let pace_ramp = 50p

* One short transient for each phase error. The earlier edge comes at 2 ns, 1.7 ns after en
* rises. inwin is read 4.5 ns after the later edge and checked 1 ns earlier. The step is
* paced at about 20 ps around the edges, because a 50 ps cap moved the pulse widths by up
* to 25 ps.
* Zero error runs two cycles and is measured in the second. The first leaves the window
* flip-flops in window, as in lock, because their power-up state is whatever the operating
* point found and a toggle of one of them moved the cycle's power by 3 uW.
let k = 0
foreach tag lead5 lead2 lead1 lead0p3 zero lag0p3 lag1 lag2 lag5
  setplot const
  let first_at = 2n
  let ref_at = first_at + abs(lags[k]) * 1n * (lags[k] lt 0)
  let div_at = first_at + lags[k] * 1n * (lags[k] gt 0)
  let measured_at = first_at + cycle * (lags[k] eq 0)
  let start = measured_at - 1n
  let read_at = measured_at + abs(lags[k]) * 1n + 4.5n
  let settle_at = read_at - 1n
  let stop_at = read_at + 0.2n
  if lags[k] eq 0
    let stop_at = measured_at + 15.2n
  end
  echo "running the phase error $tag"
  alter @vref[pulse] = [ 0 $&vsupply $&ref_at $&edge $&edge $&high_time $&cycle ]
  alter @vdiv[pulse] = [ 0 $&vsupply $&div_at $&edge $&edge $&high_time $&cycle ]

  * Pace 1 ns from the earlier edge for its pulse and 3 ns from the later edge for the reset
  * and the window samples. The zero-error run paces all four edges of its two cycles,
  * because with its falling edges left to the truncation error the power at tt read 1.8 uW
  * low.
  let later_at = first_at + abs(lags[k]) * 1n
  let p1 = first_at - pace_ramp
  let p2 = first_at
  let p3 = first_at + 1n
  let p4 = p3 + pace_ramp
  let q1 = later_at - pace_ramp
  let q2 = later_at
  let q3 = later_at + pace_span
  let q4 = q3 + pace_ramp
  if lags[k] eq 0
    let p3 = first_at + pace_span
    let p4 = p3 + pace_ramp
    let f1 = p1 + edge + high_time
    let f2 = f1 + pace_ramp
    let f3 = f2 + pace_span
    let f4 = f3 + pace_ramp
    let q1 = p1 + cycle
    let q2 = p2 + cycle
    let q3 = p3 + cycle
    let q4 = p4 + cycle
    let g1 = f1 + cycle
    let g2 = f2 + cycle
    let g3 = f3 + cycle
    let g4 = f4 + cycle
    alter @vpace[pwl] = [ 0 0 $&p1 0 $&p2 1 $&p3 1 $&p4 0 $&f1 0 $&f2 1 $&f3 1 $&f4 0 $&q1 0 $&q2 1 $&q3 1 $&q4 0 $&g1 0 $&g2 1 $&g3 1 $&g4 0 ]
  else
    if q1 gt p4
      alter @vpace[pwl] = [ 0 0 $&p1 0 $&p2 1 $&p3 1 $&p4 0 $&q1 0 $&q2 1 $&q3 1 $&q4 0 ]
    else
      alter @vpace[pwl] = [ 0 0 $&p1 0 $&p2 1 $&q3 1 $&q4 0 ]
    end
  end
  tran 10p $&stop_at 0 500p
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  let inwin_level = -1
  let inwin_early = -1
  meas tran up_rise when v(up)=$&vhalf rise=1 td=$&start
  meas tran up_fall when v(up)=$&vhalf fall=1 td=$&start
  meas tran dn_rise when v(dn)=$&vhalf rise=1 td=$&start
  meas tran dn_fall when v(dn)=$&vhalf fall=1 td=$&start
  meas tran inwin_level find v(inwin) at=$&read_at
  meas tran inwin_early find v(inwin) at=$&settle_at
  if (up_rise lt 0) or (up_fall lt up_rise) or (dn_rise lt 0) or (dn_fall lt dn_rise) or (up_fall gt read_at) or (dn_fall gt read_at) or (inwin_level lt -0.5) or (inwin_early lt -0.5)
    echo "measure failed for $tag"
    let const.failures = const.failures + 1
  else
    let up_ns = (up_fall - up_rise) * 1e9
    let dn_ns = (dn_fall - dn_rise) * 1e9
    let net_ns = up_ns - dn_ns
    let inwin_bit = inwin_level gt vhalf
    echo "up_ns_$tag = $&up_ns"
    echo "dn_ns_$tag = $&dn_ns"
    echo "net_ns_$tag = $&net_ns"
    echo "inwin_$tag = $&inwin_bit"
    let const.nets[k] = net_ns
    let const.inwin_bits[k] = inwin_bit
    if (inwin_early gt vhalf) ne (inwin_level gt vhalf)
      echo "inwin still moving 3.5 ns after the later edge for $tag"
      let const.failures = const.failures + 1
    end
  end

  * reset pulse, drive skew and power with no phase error
  if lags[k] eq 0
    let upb_fall = -1
    let upb_rise = -1
    let dnb_fall = -1
    let dnb_rise = -1
    let up_peak = -1
    let dn_peak = -1
    let supply_charge = 1
    let peak_to = measured_at + 4n
    let power_from = measured_at - 5n
    let power_to = power_from + cycle
    meas tran upb_fall when v(upb)=$&vhalf fall=1 td=$&start
    meas tran upb_rise when v(upb)=$&vhalf rise=1 td=$&start
    meas tran dnb_fall when v(dnb)=$&vhalf fall=1 td=$&start
    meas tran dnb_rise when v(dnb)=$&vhalf rise=1 td=$&start
    meas tran up_peak max v(up) from=$&start to=$&peak_to
    meas tran dn_peak max v(dn) from=$&start to=$&peak_to

    * Integrate the supply charge over the cycle. In a paced run at tt meas avg of the same
    * current read 1.7 uW above the integral, which stays within 0.2 uW of the capped deck.
    meas tran supply_charge integ i(vpfd) from=$&power_from to=$&power_to
    if (upb_fall lt 0) or (upb_rise lt 0) or (dnb_fall lt 0) or (dnb_rise lt 0) or (up_peak lt 0) or (dn_peak lt 0) or (supply_charge gt 0)
      echo "measure failed for the zero-error cycle"
      let const.failures = const.failures + 1
    else
      let last_rise = up_rise * (up_rise ge dn_rise) + dn_rise * (up_rise lt dn_rise)
      let first_fall = up_fall * (up_fall le dn_fall) + dn_fall * (up_fall gt dn_fall)
      let reset_pulse_ns = (first_fall - last_rise) * 1e9
      let skews = vector(4)
      let skews[0] = abs(up_rise - upb_fall)
      let skews[1] = abs(up_fall - upb_rise)
      let skews[2] = abs(dn_rise - dnb_fall)
      let skews[3] = abs(dn_fall - dnb_rise)
      let drive_skew_ps = vecmax(skews) * 1e12
      let peak_low = up_peak * (up_peak le dn_peak) + dn_peak * (up_peak gt dn_peak)
      let pulse_swing_pct = 100 * peak_low / vsupply
      let power_uw = -supply_charge / cycle * vsupply * 1e6
      echo "reset_pulse_ns = $&reset_pulse_ns"
      echo "drive_skew_ps = $&drive_skew_ps"
      echo "pulse_swing_pct = $&pulse_swing_pct"
      echo "power_uw = $&power_uw"
    end
  end
  let const.k = k + 1
end

* transfer: up minus dn against phase error
setplot const
let deviation = abs(nets - nets[4] - lags)
let linearity_error_ps = vecmax(deviation) * 1000
let gain = (nets[7] - nets[1]) / 4
echo "linearity_error_ps = $&linearity_error_ps"
echo "gain = $&gain"

* Find both lock window edges by bisection, four steps, each with a short run for the lead
* probe and one for the lag probe. Each side starts between 0.3 and 1 ns where the transfer
* runs read in window at 0.3 ns and out at 1 ns, and between 0.3 and 2 ns otherwise. Pace
* the step here too, because at a 50 ps cap the window edges at ff_cold read 0.43 and
* 0.49 ns against 0.54 ns.
let read_in = const.inwin_bits
let lead_low = 0.3
let lead_high = 2 - ((read_in[3] gt 0.5) and (read_in[2] lt 0.5))
let lag_low = 0.3
let lag_high = 2 - ((read_in[5] gt 0.5) and (read_in[6] lt 0.5))
repeat 4
  setplot const
  let lead_middle = (lead_low + lead_high) / 2
  let lag_middle = (lag_low + lag_high) / 2
  echo "running the window probes, lead $&lead_middle ns and lag $&lag_middle ns"
  foreach side -1 1
    setplot const
    let probe = lead_middle * ($side lt 0) + lag_middle * ($side gt 0)
    let ref_at = 2n + probe * 1n * ($side lt 0)
    let div_at = 2n + probe * 1n * ($side gt 0)
    let read_at = 2n + probe * 1n + 4.5n
    let settle_at = read_at - 1n
    let stop_at = read_at + 0.2n
    let p1 = 2n - pace_ramp
    let p4 = 2n + probe * 1n + pace_span
    let p5 = p4 + pace_ramp
    alter @vref[pulse] = [ 0 $&vsupply $&ref_at $&edge $&edge $&high_time $&cycle ]
    alter @vdiv[pulse] = [ 0 $&vsupply $&div_at $&edge $&edge $&high_time $&cycle ]
    alter @vpace[pwl] = [ 0 0 $&p1 0 2n 1 $&p4 1 $&p5 0 ]
    tran 10p $&stop_at 0 500p
    let level = -1
    let early = -1
    meas tran level find v(inwin) at=$&read_at
    meas tran early find v(inwin) at=$&settle_at
    if (level lt -0.5) or (early lt -0.5) or ((early gt vhalf) ne (level gt vhalf))
      echo "measure failed in a window run"
      let const.failures = const.failures + 1
    end
    let inside = level gt vhalf
    if ($side lt 0) and inside
      let const.lead_low = lead_middle
    end
    if ($side lt 0) and (not inside)
      let const.lead_high = lead_middle
    end
    if ($side gt 0) and inside
      let const.lag_low = lag_middle
    end
    if ($side gt 0) and (not inside)
      let const.lag_high = lag_middle
    end
  end
end
setplot const
let window_lead_ns = (lead_low + lead_high) / 2
let window_lag_ns = (lag_low + lag_high) / 2
echo "bisection lead side between $&lead_low and $&lead_high ns"
echo "bisection lag side between $&lag_low and $&lag_high ns"
echo "window_lead_ns = $&window_lead_ns"
echo "window_lag_ns = $&window_lag_ns"

* frequency error, div at 45 and 55 MHz for eight reference cycles
* These runs only average, so a 1 ns cap serves. It moved the net duty by at most
* 0.0003 from a 300 ps cap, which had moved it by at most 0.0004 from a 100 ps cap.
let first_at = 2n
alter @vref[pulse] = [ 0 $&vsupply $&first_at $&edge $&edge $&high_time $&cycle ]
alter @vpace[pwl] = [ 0 0 1 0 ]
foreach divider_period 22.222n 18.182n
  setplot const
  echo "running the divided clock at a period of $divider_period"
  let div_cycle = $divider_period
  let div_high = div_cycle / 2 - edge
  alter @vdiv[pulse] = [ 0 $&vsupply $&first_at $&edge $&edge $&div_high $&div_cycle ]
  tran 10p 162n 0 1n
  let net_duty = 2
  let net_wave = v(up) - v(dn)
  let duty_from = first_at
  let duty_to = first_at + 8 * cycle
  meas tran net_duty avg net_wave from=$&duty_from to=$&duty_to
  if net_duty gt 1
    let const.failures = const.failures + 1
  else
    let net_duty = net_duty / vsupply
    if $divider_period gt 20n
      echo "net_duty_slow_div = $&net_duty"
    else
      echo "net_duty_fast_div = $&net_duty"
    end
  end
end

setplot const
shell sh $ROOT/benches/cpu_seconds.sh pfd_cpu_s
echo "measure_failures = $&failures"
if failures gt 0
  quit 1
end
quit 0
.endc

.end
