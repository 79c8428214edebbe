Slarix reference buffer bench

.param period=20n
.param edge=200p

* supplies, the two matched buffers on their own for their power
vsup vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}

* 50 MHz reference through 100 ohm, one source for both paths so that they see the same edge
vref ref_source 0 pulse(0 {vdd} 5n {edge} {edge} {period/2-edge} {period})
rref ref_source ref_in 100
rdiv ref_source div_in 100
rold ref_source old_in 100
rold_ref ref_source old_ref_in 100

* both buffers and their loads as in the top netlist: the detector, the logic's clock
* input on refclk and its copy on divclk_b
xrefbuf vdd_buffer 0 ref_in refclk refbuf
xdivbuf vdd_buffer 0 div_in divclk_b refbuf
xlogic_clock refclk 0 0 vdd vdd logic_clock sky130_fd_sc_hd__clkbuf_16
xmatch_clock divclk_b 0 0 vdd vdd match_clock sky130_fd_sc_hd__clkbuf_16
cw_refclk refclk 0 10f
cw_divclk_b divclk_b 0 10f
xpfd vdd 0 refclk divclk_b en up upb dn dnb inwin pfd

* both buffers as they were before the copy, into a second detector
xoldref vdd 0 old_ref_in old_refclk refbuf
xolddiv vdd 0 old_in old_b refbuf
xold_logic_clock old_refclk 0 0 vdd vdd old_logic_clock sky130_fd_sc_hd__clkbuf_16
cw_old_refclk old_refclk 0 10f
cw_old_b old_b 0 10f
xpfd_old vdd 0 old_refclk old_b en up_old upb_old dn_old dnb_old inwin_old pfd

* detector enable from a logic buffer
ven en_source 0 {vdd}
xen_buffer en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* estimated wire loads
cw_ref_in ref_in 0 3f
cw_div_in div_in 0 3f
cw_old_in old_in 0 3f
cw_old_ref_in old_ref_in 0 3f

.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

.control
set num_threads=1
let failures = 0

echo "running two reference cycles"
tran 5p 45n 0 10p

* edges of the second cycle
let in_rise = -1
let in_fall = -1
let ref_rise = -1
let ref_fall = -1
let div_rise = -1
let div_fall = -1
let old_rise = -1
let old_ref_rise = -1
let old_fall = -1
let supply = 1
meas tran in_rise when v(ref_in)=$&vhalf rise=2
meas tran in_fall when v(ref_in)=$&vhalf fall=2
meas tran ref_rise when v(refclk)=$&vhalf rise=2
meas tran ref_fall when v(refclk)=$&vhalf fall=2
meas tran div_rise when v(divclk_b)=$&vhalf rise=2
meas tran div_fall when v(divclk_b)=$&vhalf fall=2
meas tran old_rise when v(old_b)=$&vhalf rise=2
meas tran old_ref_rise when v(old_refclk)=$&vhalf rise=2
meas tran old_fall when v(old_b)=$&vhalf fall=2
meas tran supply avg i(vbuffer) from=25n to=45n
if (in_rise lt 0) | (ref_rise lt 0) | (div_rise lt 0) | (old_rise lt 0) | (old_ref_rise lt 0) | (in_fall lt 0) | (ref_fall lt 0) | (div_fall lt 0) | (old_fall lt 0) | (supply gt 0)
  echo "measure failed"
  let failures = failures + 1
else
  let delay_rise_ps = (ref_rise - in_rise) * 1e12
  let delay_fall_ps = (ref_fall - in_fall) * 1e12
  let delay_ps = (delay_rise_ps + delay_fall_ps) / 2
  let skew_rise_ps = (ref_rise - div_rise) * 1e12
  let skew_fall_ps = (ref_fall - div_fall) * 1e12
  let unmatched_skew_rise_ps = (old_ref_rise - old_rise) * 1e12
  let refbuf_power_uw = -supply * vsupply * 1e6 / 2
  echo "delay_rise_ps = $&delay_rise_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  echo "delay_ps = $&delay_ps"
  echo "skew_rise_ps = $&skew_rise_ps"
  echo "skew_fall_ps = $&skew_fall_ps"
  echo "unmatched_skew_rise_ps = $&unmatched_skew_rise_ps"
  echo "refbuf_power_uw = $&refbuf_power_uw"
end

echo "measure_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
