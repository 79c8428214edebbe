* Slarix reference buffer

.subckt refbuf vdd vss in out
* clock buffer with balanced rise and fall, the same cell in the reference and divided-clock paths
xbuffer in vss vss vdd vdd out sky130_fd_sc_hd__clkbuf_2
.ends refbuf
