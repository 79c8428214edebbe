Slarix phase-frequency detector bench

.param period=20n
.param edge=200p
.param first_edge=8n
.param release=1n
.param lead_probe=1
.param lag_probe=1
.param div_period=20n
.param div_choice=0

* supplies
vsup vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}

* reference through 100 ohm and an input buffer
vref ref_source 0 pulse(0 {vdd} {first_edge} {edge} {edge} {period/2-edge} {period})
rref ref_source ref_in 100
xref_buffer ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2

* Divided clock, one phase error a reference cycle. The transfer run steps the error through
* -5, -2, -1, -0.3, 0, 0.3, 1, 2 and 5 ns, the window runs put a lead probe in the first
* cycle and a lag probe in the second, and the frequency runs switch to a free-running source.
vdiv_transfer div_transfer 0 pwl(0 0
+ {first_edge-5n} 0 {first_edge-5n+edge} {vdd} {first_edge+5n} {vdd} {first_edge+5n+edge} 0
+ {first_edge+1*period-2n} 0 {first_edge+1*period-2n+edge} {vdd} {first_edge+1*period+8n} {vdd} {first_edge+1*period+8n+edge} 0
+ {first_edge+2*period-1n} 0 {first_edge+2*period-1n+edge} {vdd} {first_edge+2*period+9n} {vdd} {first_edge+2*period+9n+edge} 0
+ {first_edge+3*period-0.3n} 0 {first_edge+3*period-0.3n+edge} {vdd} {first_edge+3*period+9.7n} {vdd} {first_edge+3*period+9.7n+edge} 0
+ {first_edge+4*period} 0 {first_edge+4*period+edge} {vdd} {first_edge+4*period+10n} {vdd} {first_edge+4*period+10n+edge} 0
+ {first_edge+5*period+0.3n} 0 {first_edge+5*period+0.3n+edge} {vdd} {first_edge+5*period+10.3n} {vdd} {first_edge+5*period+10.3n+edge} 0
+ {first_edge+6*period+1n} 0 {first_edge+6*period+1n+edge} {vdd} {first_edge+6*period+11n} {vdd} {first_edge+6*period+11n+edge} 0
+ {first_edge+7*period+2n} 0 {first_edge+7*period+2n+edge} {vdd} {first_edge+7*period+12n} {vdd} {first_edge+7*period+12n+edge} 0
+ {first_edge+8*period+5n} 0 {first_edge+8*period+5n+edge} {vdd} {first_edge+8*period+13n} {vdd} {first_edge+8*period+13n+edge} 0)
vdiv_window div_window 0 pwl(0 0
+ {first_edge-lead_probe*1n} 0 {first_edge-lead_probe*1n+edge} {vdd} {first_edge+8n} {vdd} {first_edge+8n+edge} 0
+ {first_edge+period+lag_probe*1n} 0 {first_edge+period+lag_probe*1n+edge} {vdd} {first_edge+period+10n} {vdd} {first_edge+period+10n+edge} 0)
vdiv_free div_free 0 pulse(0 {vdd} {first_edge} {edge} {edge} {div_period/2-edge} {div_period})
vdiv_pick div_pick 0 {div_choice}
bdiv_source div_select 0 v = v(div_pick) < 0.5 ? v(div_transfer) : (v(div_pick) < 1.5 ? v(div_window) : v(div_free))
rdiv div_select div_in 100
xdiv_buffer div_in 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_2

* Enable through a logic buffer. It is low at the start, so every run begins with the
* detector clear and needs no cycle to lose the flip-flops' power-up state.
ven en_source 0 pwl(0 0 {release} 0 {release+edge} {vdd})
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

* Give every node a trace of capacitance. The kit cells carry no junction areas, so their
* inner nodes have almost none, and without it some runs stop on a time step too small.
.options cshunt=1e-17

.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam first={first_edge}
.csparam cycle={period}

.control
set num_threads=1
let failures = 0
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

* One reference cycle for each phase error. The widths are read from 6 ns before the
* reference edge of each cycle, and inwin 0.5 ns before the next reference edge, where
* the control logic samples it. The step is capped at 20 ps wherever an edge time is read,
* because a 50 ps cap moved the pulse widths by up to 25 ps.
echo "running the transfer, nine phase errors in one transient"
tran 10p 189n 0 20p
let k = 0
foreach tag lead5 lead2 lead1 lead0p3 zero lag0p3 lag1 lag2 lag5
  let start = first + k * cycle - 6n
  let read_at = first + (k + 1) * cycle - 0.5n
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  let inwin_level = -1
  meas tran up_rise when v(up)=$&vhalf rise=1 td=$&start
  meas tran up_fall when v(up)=$&vhalf fall=1 td=$&start
  meas tran dn_rise when v(dn)=$&vhalf rise=1 td=$&start
  meas tran dn_fall when v(dn)=$&vhalf fall=1 td=$&start
  meas tran inwin_level find v(inwin) at=$&read_at
  if (up_rise lt 0) or (up_fall lt up_rise) or (dn_rise lt 0) or (dn_fall lt dn_rise) or (up_fall gt read_at) or (dn_fall gt read_at) or (inwin_level lt -0.5)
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
  end

  * reset pulse, drive skew and power with no phase error
  if lags[k] eq 0
    let upb_fall = -1
    let upb_rise = -1
    let dnb_fall = -1
    let dnb_rise = -1
    let up_peak = -1
    let dn_peak = -1
    let supply_current = 1
    let stop_at = start + 10n
    let power_from = first + k * cycle - 5n
    let power_to = power_from + cycle
    meas tran upb_fall when v(upb)=$&vhalf fall=1 td=$&start
    meas tran upb_rise when v(upb)=$&vhalf rise=1 td=$&start
    meas tran dnb_fall when v(dnb)=$&vhalf fall=1 td=$&start
    meas tran dnb_rise when v(dnb)=$&vhalf rise=1 td=$&start
    meas tran up_peak max v(up) from=$&start to=$&stop_at
    meas tran dn_peak max v(dn) from=$&start to=$&stop_at
    meas tran supply_current avg i(vpfd) from=$&power_from to=$&power_to
    if (upb_fall lt 0) or (upb_rise lt 0) or (dnb_fall lt 0) or (dnb_rise lt 0) or (up_peak lt 0) or (dn_peak lt 0) or (supply_current gt 0)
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
      let power_uw = -supply_current * vsupply * 1e6
      echo "reset_pulse_ns = $&reset_pulse_ns"
      echo "drive_skew_ps = $&drive_skew_ps"
      echo "pulse_swing_pct = $&pulse_swing_pct"
      echo "power_uw = $&power_uw"
    end
  end
  let k = k + 1
end

* transfer: up minus dn against phase error
setplot const
let deviation = abs(nets - nets[4] - lags)
let linearity_error_ps = vecmax(deviation) * 1000
let gain = (nets[7] - nets[1]) / 4
echo "linearity_error_ps = $&linearity_error_ps"
echo "gain = $&gain"

* Find both lock window edges by bisection between 0.3 and 2 ns, five runs, each with a
* lead probe in its first cycle and a lag probe in its second
let lead_low = 0.3
let lead_high = 2
let lag_low = 0.3
let lag_high = 2
alterparam div_choice = 1
repeat 5
  setplot const
  let lead_middle = (lead_low + lead_high) / 2
  let lag_middle = (lag_low + lag_high) / 2
  echo "running the window probes, lead $&lead_middle ns and lag $&lag_middle ns"
  alterparam lead_probe = $&lead_middle
  alterparam lag_probe = $&lag_middle
  reset
  tran 10p 48n 0 20p
  let lead_read = first + cycle - 0.5n
  let lag_read = first + 2 * cycle - 0.5n
  let lead_level = -1
  let lag_level = -1
  meas tran lead_level find v(inwin) at=$&lead_read
  meas tran lag_level find v(inwin) at=$&lag_read
  if (lead_level lt -0.5) or (lag_level lt -0.5)
    echo "measure failed in a window run"
    let const.failures = const.failures + 1
  end
  if lead_level gt vhalf
    let const.lead_low = const.lead_middle
  else
    let const.lead_high = const.lead_middle
  end
  if lag_level gt vhalf
    let const.lag_low = const.lag_middle
  else
    let const.lag_high = const.lag_middle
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
* These runs only average, so a 100 ps cap serves.
alterparam div_choice = 2
foreach divider_period 22.222n 18.182n
  echo "running the divided clock at a period of $divider_period"
  alterparam div_period = $divider_period
  reset
  tran 10p 168n 0 100p
  let net_duty = 2
  let net_wave = v(up) - v(dn)
  let duty_from = first
  let duty_to = first + 8 * cycle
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
