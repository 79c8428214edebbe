Slarix charge pump bench

.param up_high=0 dn_high=0 enable=1
.param up_width=1n dn_width=1n up_delay=5n dn_delay=5n
.param control=0.85
.param period=20n
.param edge=100p

* supplies, the pump on its own for its power
vsup vdd 0 {vdd}
vpump vdd_pump 0 {vdd}

* bias stand-in, an NMOS mirror sinking 20 uA as the bias block does
ireference vdd bias_ref 20u
xbias_diode bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
xbias_mirror ibias bias_ref 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}

* enable through a logic buffer, rising at 10 ns when the run starts disabled
ven en_source 0 dc {enable*vdd} pulse({enable*vdd} {vdd} 10n {edge} {edge} 1 2)
ren en_source en_in 100
xen_buffer en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* up and dn as the detector makes them, from active-low sources through 100 ohm, a state
* inverter, then one inv_2 for the bar output and inv_1 with inv_2 for the true output
vup up_source 0 dc {(1-up_high)*vdd} pulse({vdd} 0 {up_delay} {edge} {edge} {up_width} {period})
rup up_source up_in 100
xup_state up_in 0 0 vdd vdd up_state sky130_fd_sc_hd__inv_2
xup_bar up_state 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xup_mid up_state 0 0 vdd vdd up_mid sky130_fd_sc_hd__inv_1
xup_out up_mid 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
vdn dn_source 0 dc {(1-dn_high)*vdd} pulse({vdd} 0 {dn_delay} {edge} {edge} {dn_width} {period})
rdn dn_source dn_in 100
xdn_state dn_in 0 0 vdd vdd dn_state sky130_fd_sc_hd__inv_2
xdn_bar dn_state 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xdn_mid dn_state 0 0 vdd vdd dn_mid sky130_fd_sc_hd__inv_1
xdn_out dn_mid 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2

* control voltage held by a source, its current is the pump's output
vcontrol vctrl 0 dc {control}

* The detector at zero phase error, for its reset pulse at this corner. Its clocks run only
* in the first transient, and the overlap cases take its pulse as their up and dn width.
.param detector_clocks=0
vdetector_clock detector_source 0 pulse(0 {detector_clocks*vdd} 7n {edge} {edge} {period/2-edge} {period})
rdetector_ref detector_source detector_ref_in 100
rdetector_div detector_source detector_div_in 100
xdetector_ref_buffer detector_ref_in 0 0 vdd vdd detector_ref sky130_fd_sc_hd__clkbuf_2
xdetector_div_buffer detector_div_in 0 0 vdd vdd detector_div sky130_fd_sc_hd__clkbuf_2
xdetector vdd 0 detector_ref detector_div vdd detector_up detector_upb detector_dn detector_dnb detector_inwin pfd
xdetector_load1 detector_up 0 0 vdd vdd detector_load1 sky130_fd_sc_hd__inv_2
xdetector_load2 detector_upb 0 0 vdd vdd detector_load2 sky130_fd_sc_hd__inv_2
xdetector_load3 detector_dn 0 0 vdd vdd detector_load3 sky130_fd_sc_hd__inv_2
xdetector_load4 detector_dnb 0 0 vdd vdd detector_load4 sky130_fd_sc_hd__inv_2

xdut vdd_pump 0 up upb dn dnb vctrl ibias en pump

* estimated wire loads
cw_up_state up_state 0 3f
cw_dn_state dn_state 0 3f
cw_up_mid up_mid 0 1f
cw_dn_mid dn_mid 0 1f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_en en 0 3f
cw_ibias ibias 0 5f

.csparam vsupply={vdd}
.csparam vhalf={vdd/2}

.control
set num_threads=1
let failures = 0
let up_current = vector(91)
let dn_current = vector(91)
let off_up = -1
let off_dn = -1
let enable_charge = 0
let overlap = 0

* Sweep the static currents with alter, not alterparam, so that one mismatch sample
* serves both sweeps. The drive sources are active low.
echo "sweeping vctrl with up held"
alter vup dc = 0
alter vdn dc = $&vsupply
dc vcontrol 0.4 1.3 0.01
let const.up_current = i(vcontrol)
echo "sweeping vctrl with dn held"
alter vup dc = $&vsupply
alter vdn dc = 0
dc vcontrol 0.4 1.3 0.01
let const.dn_current = -i(vcontrol)
alter vdn dc = $&vsupply
setplot const
let mean_current = (up_current + dn_current) / 2
let mismatch = 100 * abs(up_current - dn_current) / mean_current
let mismatch_pct = vecmax(mismatch)
if (length(up_current) ne 91) | (length(dn_current) ne 91)
  echo "sweep failed"
  let failures = failures + 1
else
  if (vecmin(up_current) lt 10u) | (vecmin(dn_current) lt 10u)
    echo "sweep found a pump current under 10 uA"
    let failures = failures + 1
  end
end
let i_up_ua_0p4 = up_current[0] * 1e6
let i_up_ua_0p85 = up_current[45] * 1e6
let i_up_ua_1p3 = up_current[90] * 1e6
let i_dn_ua_0p4 = dn_current[0] * 1e6
let i_dn_ua_0p85 = dn_current[45] * 1e6
let i_dn_ua_1p3 = dn_current[90] * 1e6
echo "i_up_ua_0p4 = $&i_up_ua_0p4"
echo "i_up_ua_0p85 = $&i_up_ua_0p85"
echo "i_up_ua_1p3 = $&i_up_ua_1p3"
echo "i_dn_ua_0p4 = $&i_dn_ua_0p4"
echo "i_dn_ua_0p85 = $&i_dn_ua_0p85"
echo "i_dn_ua_1p3 = $&i_dn_ua_1p3"
echo "mismatch_pct = $&mismatch_pct"

* disabled pump, each switch asserted in turn
echo "checking the disabled pump"
alterparam enable = 0
alterparam up_high = 1
alterparam dn_high = 0
reset
op
let const.off_up = abs(i(vcontrol))
alterparam up_high = 0
alterparam dn_high = 1
reset
op
let const.off_dn = abs(i(vcontrol))
setplot const
if (off_up lt 0) | (off_dn lt 0)
  echo "operating point failed with the pump disabled"
  let failures = failures + 1
else
  let i_off_na = 1e9 * (off_up * (off_up ge off_dn) + off_dn * (off_up lt off_dn))
  echo "i_off_na = $&i_off_na"
end
alterparam enable = 1
alterparam dn_high = 0

* detector reset pulse, from the second reference edge
echo "measuring the detector's reset pulse"
alterparam detector_clocks = 1
reset
tran 10p 40n 0 10p
let up_rise = -1
let up_fall = -1
let dn_rise = -1
let dn_fall = -1
meas tran up_rise when v(detector_up)=$&vhalf rise=1 td=20n
meas tran up_fall when v(detector_up)=$&vhalf fall=1 td=20n
meas tran dn_rise when v(detector_dn)=$&vhalf rise=1 td=20n
meas tran dn_fall when v(detector_dn)=$&vhalf fall=1 td=20n
if (up_rise lt 0) | (up_fall lt up_rise) | (dn_rise lt 0) | (dn_fall lt dn_rise)
  echo "measure failed on the detector"
  let const.failures = const.failures + 1
  let const.overlap = 0.8n
else
  let last_rise = up_rise * (up_rise ge dn_rise) + dn_rise * (up_rise lt dn_rise)
  let first_fall = up_fall * (up_fall le dn_fall) + dn_fall * (up_fall gt dn_fall)
  let const.overlap = first_fall - last_rise
end
setplot const
let overlap_ns = overlap * 1e9
let lead_width = overlap + 1n
echo "overlap_ns = $&overlap_ns"
alterparam detector_clocks = 0

* Charge per reference cycle, read over the tenth 20 ns cycle so that the steering node
* has reached its periodic state. The both cases are the detector's reset overlap in lock,
* and the lead cases a 1 ns up pulse that ends in that overlap, at 0.85 V and at the top of
* the control window, where the steering amplifiers have the least headroom.
let charges = vector(6) * 0
let powers = vector(6) * 0
let k = 0
foreach case up dn both lead both_high lead_high
  alterparam control = 0.85
  if k ge 4
    alterparam control = 1.3
  end
  if k = 0
    alterparam up_width = 1n
    alterparam up_delay = 5n
    alterparam dn_width = 1n
    alterparam dn_delay = 1
  end
  if k = 1
    alterparam up_width = 1n
    alterparam up_delay = 1
    alterparam dn_width = 1n
    alterparam dn_delay = 5n
  end
  if (k = 2) | (k = 4)
    alterparam up_width = $&overlap
    alterparam up_delay = 5n
    alterparam dn_width = $&overlap
    alterparam dn_delay = 5n
  end
  if (k = 3) | (k = 5)
    alterparam up_width = $&lead_width
    alterparam up_delay = 5n
    alterparam dn_width = $&overlap
    alterparam dn_delay = 6n
  end
  echo "running the $case pulse case"
  reset
  tran 5p 200n 0 10p
  let charge = 1
  let supply = 1
  meas tran charge integ i(vcontrol) from=180n to=200n
  meas tran supply avg i(vpump) from=180n to=200n
  if (charge = 1) | (supply = 1)
    echo "measure failed in the $case case"
    let const.failures = const.failures + 1
  else
    let const.charges[const.k] = charge * 1e15
    let const.powers[const.k] = -supply * const.vsupply * 1e3
  end
  let const.k = const.k + 1
end
setplot const
let q_up_fc = charges[0]
let q_dn_fc = charges[1]
let q_both_fc = charges[2]
let q_lead_fc = charges[3]
let q_both_1p3_fc = charges[4]
let q_lead_1p3_fc = charges[5]
let pump_power_mw = powers[2]
echo "q_up_fc = $&q_up_fc"
echo "q_dn_fc = $&q_dn_fc"
echo "q_both_fc = $&q_both_fc"
echo "q_lead_fc = $&q_lead_fc"
echo "q_both_1p3_fc = $&q_both_1p3_fc"
echo "q_lead_1p3_fc = $&q_lead_1p3_fc"
echo "pump_power_mw = $&pump_power_mw"

* first up pulse after enable, 15 ns after en rises
echo "running the enable case"
alterparam control = 0.85
alterparam enable = 0
alterparam up_width = 1n
alterparam up_delay = 5n
alterparam dn_width = 1n
alterparam dn_delay = 1
reset
tran 5p 40n 0 10p
let first_charge = 1
meas tran first_charge integ i(vcontrol) from=20n to=40n
if first_charge = 1
  echo "measure failed in the enable case"
  let const.failures = const.failures + 1
else
  let const.enable_charge = first_charge * 1e15
end
setplot const
let enable_error_pct = 100 * (enable_charge - q_up_fc) / q_up_fc
echo "enable_error_pct = $&enable_error_pct"

shell sh $ROOT/benches/cpu_seconds.sh pump_cpu_s
echo "measure_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
