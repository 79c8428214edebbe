Slarix phase-frequency detector bench

.param lag_ns=0
.param period=20n
.param div_period=20n
.param edge=200p
.param first_edge=7n

* supplies
vsup vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}

* reference and divided clock through 100 ohm and an input buffer
vref ref_source 0 pulse(0 {vdd} {first_edge} {edge} {edge} {period/2-edge} {period})
rref ref_source ref_in 100
xref_buffer ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
vdiv div_source 0 pulse(0 {vdd} {first_edge+lag_ns*1n} {edge} {edge} {div_period/2-edge} {div_period})
rdiv div_source div_in 100
xdiv_buffer div_in 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_2

xdut vdd_pfd 0 ref div up upb dn dnb inwin pfd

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

.control
set num_threads=1
let failures = 0
let k = 0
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
let inwins = vector(9) * 0

* Measure the third reference cycle, after the flip-flops' power-up state has gone.
* Its reference edge is near 47 ns, and inwin is read at 66.5 ns, just before the next
* reference edge at which the control logic samples it.
foreach tag lead5 lead2 lead1 lead0p3 zero lag0p3 lag1 lag2 lag5
  setplot const
  let lag = lags[k]
  echo "running lag_ns $&lag"
  alterparam lag_ns = $&lag
  reset
  tran 5p 67n 0 10p
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  let inwin_level = -1
  meas tran up_rise when v(up)=$&vhalf rise=1 td=37n
  meas tran up_fall when v(up)=$&vhalf fall=1 td=37n
  meas tran dn_rise when v(dn)=$&vhalf rise=1 td=37n
  meas tran dn_fall when v(dn)=$&vhalf fall=1 td=37n
  meas tran inwin_level find v(inwin) at=66.5n
  if (up_rise lt 0) or (up_fall lt up_rise) or (dn_rise lt 0) or (dn_fall lt dn_rise) or (inwin_level lt -0.5)
    echo "measure failed in run $tag"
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
    let const.nets[const.k] = net_ns
    let const.inwins[const.k] = inwin_bit
  end

  * reset pulse, drive skew and power in lock
  if const.lag eq 0
    let upb_fall = -1
    let upb_rise = -1
    let dnb_fall = -1
    let dnb_rise = -1
    let up_peak = -1
    let dn_peak = -1
    let supply_current = 1
    meas tran upb_fall when v(upb)=$&vhalf fall=1 td=37n
    meas tran upb_rise when v(upb)=$&vhalf rise=1 td=37n
    meas tran dnb_fall when v(dnb)=$&vhalf fall=1 td=37n
    meas tran dnb_rise when v(dnb)=$&vhalf rise=1 td=37n
    meas tran up_peak max v(up) from=37n to=57n
    meas tran dn_peak max v(dn) from=37n to=57n
    meas tran supply_current avg i(vpfd) from=27n to=67n
    if (upb_fall lt 0) or (upb_rise lt 0) or (dnb_fall lt 0) or (dnb_rise lt 0) or (up_peak lt 0) or (dn_peak lt 0) or (supply_current gt 0)
      echo "measure failed in the zero-error run"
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
  let const.k = const.k + 1
end

* transfer: up minus dn against phase error
setplot const
let deviation = abs(nets - nets[4] - lags)
let linearity_error_ps = vecmax(deviation) * 1000
let gain = (nets[7] - nets[1]) / 4
echo "linearity_error_ps = $&linearity_error_ps"
echo "gain = $&gain"

* lock window edges by bisection between 0.3 and 2 ns, five runs a side
foreach side 1 -1
  let low = 0.3
  let high = 2
  repeat 5
    let middle = (const.low + const.high) / 2 * $side
    alterparam lag_ns = $&middle
    reset
    tran 5p 67n 0 10p
    let inwin_level = -1
    meas tran inwin_level find v(inwin) at=66.5n
    if inwin_level lt -0.5
      let const.failures = const.failures + 1
    end
    if inwin_level gt vhalf
      let const.low = (const.low + const.high) / 2
    else
      let const.high = (const.low + const.high) / 2
    end
  end
  setplot const
  let edge_ns = (low + high) / 2
  echo "bisection side $side between $&low and $&high ns"
  if $side gt 0
    echo "window_lag_ns = $&edge_ns"
  else
    echo "window_lead_ns = $&edge_ns"
  end
end

* frequency error, div at 45 and 55 MHz for eight reference cycles
alterparam lag_ns = 0
foreach divider_period 22.222n 18.182n
  alterparam div_period = $divider_period
  reset
  tran 5p 167n 0 10p
  let net_duty = 2
  let net_wave = v(up) - v(dn)
  meas tran net_duty avg net_wave from=7n to=167n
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
echo "measure_failures = $&failures"
if failures gt 0
  quit 1
end
quit 0
.endc

.end
