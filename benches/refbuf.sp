Slarix reference buffer bench

.param period=20n
.param edge=200p

* supplies, the buffer on its own for its power
vsup vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}

* 50 MHz reference through 100 ohm
vref ref_source 0 pulse(0 {vdd} 5n {edge} {edge} {period/2-edge} {period})
rref ref_source ref_in 100

xdut vdd_buffer 0 ref_in ref refbuf

* detector flip-flop clock pin as the load
xload ref load_d load_reset 0 0 vdd vdd load_q sky130_fd_sc_hd__dfrtp_1
vload_d load_d 0 {vdd}
vload_reset load_reset 0 {vdd}

* estimated wire loads
cw_ref ref 0 5f
cw_ref_in ref_in 0 3f

.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

.control
set num_threads=1
let failures = 0

echo "running four reference cycles"
tran 2p 85n 0 5p

* edges of the third cycle
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
let supply = 1
meas tran in_rise when v(ref_in)=$&vhalf rise=3
meas tran out_rise when v(ref)=$&vhalf rise=3
meas tran in_fall when v(ref_in)=$&vhalf fall=3
meas tran out_fall when v(ref)=$&vhalf fall=3
meas tran supply avg i(vbuffer) from=25n to=85n
if (in_rise lt 0) | (out_rise lt 0) | (in_fall lt 0) | (out_fall lt 0) | (supply gt 0)
  echo "measure failed"
  let failures = failures + 1
else
  let delay_rise_ps = (out_rise - in_rise) * 1e12
  let delay_fall_ps = (out_fall - in_fall) * 1e12
  let delay_ps = (delay_rise_ps + delay_fall_ps) / 2
  let refbuf_power_uw = -supply * vsupply * 1e6
  echo "delay_rise_ps = $&delay_rise_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  echo "delay_ps = $&delay_ps"
  echo "refbuf_power_uw = $&refbuf_power_uw"
end

echo "measure_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
