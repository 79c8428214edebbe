Bias block dividers: vmid and the converter copy's gate
vdd vdd 0 {vdd}
xbias vdd 0 vdd ib_pump ib_v2i vmid bias
xpump_diode ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 m=2
xv2i_diode ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 m=2
.control
set num_threads=1
op
let d = (v(xbias.vrep) - v(vmid))*1000
print v(vmid) v(xbias.vrep) d
.endc
.end
