Ring reference kicked out of its operating point

vdd vdd 0 {vdd}
xbias vdd 0 vdd ib_pump ib_v2i vmid bias
xpump_diode ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 m=2
vsense_v2i v2i_diode ib_v2i 0
xv2i_diode v2i_diode v2i_diode vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 m=2

* a 2 uA pulse out of the resistor node for 20 ns
ikick xbias.ra 0 pulse(0 2u 50n 1n 1n 20n 1)

.control
set num_threads=1
tran 0.5n 1.5u 0 0.5n
let ib = i(vsense_v2i)*1e6
meas tran settled avg ib from=1.2u to=1.5u
let dev = ib - settled
meas tran peak max dev from=50n to=1.5u
meas tran dip min dev from=50n to=1.5u
* last time the deviation leaves 0.01 uA
meas tran t_within when dev=0.01 fall=last from=71n
print settled peak dip t_within
.endc
.end
