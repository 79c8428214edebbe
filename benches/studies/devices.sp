Device gate-source voltages at the ring's current densities

* diode-connected devices forced with a current a micron of width
vdd vdd 0 {vdd}
in1 0 gn 10u
xn gn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
in2 0 gnl 10u
xnl gnl gnl 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
ip1 gp 0 10u
xp gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
ip2 gpl 0 10u
xpl gpl gpl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
in3 0 gnt 2u
xnt gnt gnt 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
rr vdd rbot 10k
xres rbot 0 0 sky130_fd_pr__res_high_po w=1 l=30
.control
set num_threads=1
op
print v(gn) v(gnl) v(vdd)-v(gp) v(vdd)-v(gpl) v(gnt) v(vdd)
.endc
.end
