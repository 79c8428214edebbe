* Slarix ring oscillator

* Differential delay cell
.subckt ring_cell vdd vss inp inn outp outn bias

* input pair, gm/ID 6 at tt, minimum L for speed
Xpair_p outn inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}
Xpair_n outp inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}

* tail source, four times the master, gm/ID 6 at tt, L 0.5u for flicker and match
Xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}

* diode loads, gm/ID 3.5 at tt, minimum L because 2L doubles the node load
Xdiode_p outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
Xdiode_n outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}

* Size the cross-coupled loads at three quarters of the diode. At half, the cells
* stayed in a small-swing mode at ff_cold whose frequency hardly followed the tail.
Xcross_p outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}
Xcross_n outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}

* estimated wire load
cw_tail tail vss 1f
.ends ring_cell

* Switched-capacitor bank of one ring node
.subckt ring_bank node vss off0 off1 off2 off3 off4

* binary units, 7.6 fF each at tt
Xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=1
Xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2
Xcap2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4
Xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8
Xcap4 node plate4 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=16

* Scale the switches with their units at 0.6 um a unit. That keeps the on-state
* time constant at 12 to 24 ps over the corners while an open unit adds about 1 fF.
Xswitch0 plate0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=1 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}
Xswitch1 plate1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}
Xswitch2 plate2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=4 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}
Xswitch3 plate3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}
Xswitch4 plate4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=16 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}

* estimated wire loads
cw_plate0 plate0 vss 0.5f
cw_plate1 plate1 vss 1f
cw_plate2 plate2 vss 2f
cw_plate3 plate3 vss 2f
cw_plate4 plate4 vss 2f
.ends ring_bank

.subckt ring vdd vss itail band0 band1 band2 band3 band4 p0 p1 p2 p3 p4 p5 p6 p7

* tail master, a quarter of each tail, gm/ID 6 at tt
Xmaster itail itail vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* four cells, cell 0 takes the crossed pair
Xcell0 vdd vss p7 p3 p0 p4 itail ring_cell
Xcell1 vdd vss p0 p4 p1 p5 itail ring_cell
Xcell2 vdd vss p1 p5 p2 p6 itail ring_cell
Xcell3 vdd vss p2 p6 p3 p7 itail ring_cell

* Invert the band bits, so a set bit opens its switches and removes its units.
* The inverters drive static gates only and are near minimum size.
Xinv_n0 off0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xinv_p0 off0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xinv_n1 off1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xinv_p1 off1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xinv_n2 off2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xinv_p2 off2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xinv_n3 off3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xinv_p3 off3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xinv_n4 off4 band4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xinv_p4 off4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* one bank on every node
Xbank0 p0 vss off0 off1 off2 off3 off4 ring_bank
Xbank1 p1 vss off0 off1 off2 off3 off4 ring_bank
Xbank2 p2 vss off0 off1 off2 off3 off4 ring_bank
Xbank3 p3 vss off0 off1 off2 off3 off4 ring_bank
Xbank4 p4 vss off0 off1 off2 off3 off4 ring_bank
Xbank5 p5 vss off0 off1 off2 off3 off4 ring_bank
Xbank6 p6 vss off0 off1 off2 off3 off4 ring_bank
Xbank7 p7 vss off0 off1 off2 off3 off4 ring_bank

* estimated wire loads
cw_itail itail vss 2f
cw_off0 off0 vss 5f
cw_off1 off1 vss 5f
cw_off2 off2 vss 5f
cw_off3 off3 vss 5f
cw_off4 off4 vss 5f
cw_p0 p0 vss 3f
cw_p1 p1 vss 3f
cw_p2 p2 vss 3f
cw_p3 p3 vss 3f
cw_p4 p4 vss 3f
cw_p5 p5 vss 3f
cw_p6 p6 vss 3f
cw_p7 p7 vss 3f
.ends ring
