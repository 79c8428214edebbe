* Slarix ring oscillator

* Differential delay cell
.subckt ring_cell vdd vss inp inn outp outn bias

* input pair, minimum L for speed
Xpair_p outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
Xpair_n outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}

* Make the tail wide and 1 um long, so it leaves saturation only near the bottom of
* each swing and its drain voltage moves the current little.
Xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 ad={160*0.29} as={160*0.29} pd={2*(160+0.29)} ps={2*(160+0.29)}

* diode loads, minimum L because 2L doubles the node load
Xdiode_p outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
Xdiode_n outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}

* Size the cross-coupled loads at three quarters of the diode. At half, the cells
* stayed in a small-swing mode at ff_cold whose frequency hardly followed the tail.
Xcross_p outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)}
Xcross_n outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad={24*0.29} as={24*0.29} pd={2*(24+0.29)} ps={2*(24+0.29)}

* floorplan wire load
cw_tail tail vss 2.2f  $ 25 um met1 at 0.089 fF/um
.ends ring_cell

* Switched-capacitor bank of one ring node
.subckt ring_bank node vss off0 off1 off2 off3 off4

* binary units of 2.45 um square, 13.5 fF each at tt
Xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=1
Xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=2
Xcap2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=4
Xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=8
Xcap4 node plate4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=16

* Use minimum-width switches, 0.42 um a unit, so an open unit adds the least junction
* to the node. Scaled from the 12 to 24 ps that 0.6 um switches gave with 7.6 fF
* units, the on-state time constant is about 30 to 60 ps over the corners.
Xswitch0 plate0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=1 ad={0.55*0.29} as={0.55*0.29} pd={2*(0.55+0.29)} ps={2*(0.55+0.29)}
Xswitch1 plate1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=2 ad={0.55*0.29} as={0.55*0.29} pd={2*(0.55+0.29)} ps={2*(0.55+0.29)}
Xswitch2 plate2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=4 ad={0.55*0.29} as={0.55*0.29} pd={2*(0.55+0.29)} ps={2*(0.55+0.29)}
Xswitch3 plate3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=8 ad={0.55*0.29} as={0.55*0.29} pd={2*(0.55+0.29)} ps={2*(0.55+0.29)}
Xswitch4 plate4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=16 ad={0.55*0.29} as={0.55*0.29} pd={2*(0.55+0.29)} ps={2*(0.55+0.29)}

* floorplan wire loads, met3 plates to their switches
cw_plate0 plate0 vss 0.43f  $ 5 um met3 at 0.086 fF/um
cw_plate1 plate1 vss 0.86f  $ 10 um met3 at 0.086 fF/um
cw_plate2 plate2 vss 1.7f  $ 20 um met3 at 0.086 fF/um
cw_plate3 plate3 vss 2.6f  $ 30 um met3 at 0.086 fF/um
cw_plate4 plate4 vss 3.4f  $ 40 um met3 at 0.086 fF/um
.ends ring_bank

.subckt ring vdd vss itail band0 band1 band2 band3 band4 p0 p1 p2 p3 p4 p5 p6 p7

* Tail master, a quarter of each tail at the same L. The master's drain is held near
* the cells' tail-node level by a narrow NFET with its gate at vdd, so master and
* tails run at about the same drain voltage and the ratio stays near four over the
* control window. The master is 31 um, not 32, because the tails spend part of each
* cycle below saturation, and the narrower master brings the average back to four.
Xmaster mdrain itail vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
Xcascode itail vdd mdrain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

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

* Floorplan wire loads. Every node has the same route (ring guide, section Floorplan
* and wire loads). Line capacitance for 0.3 um lines is from the PDK's
* sky130_fd_sc_hd__nom.tlef: met1 0.089, met2 0.081 and met3 0.086 fF/um.
cw_itail itail vss 9.7f  $ 120 um met2 at 0.081 fF/um
cw_mdrain mdrain vss 0.4f  $ 5 um met1 at 0.089 fF/um
cw_off0 off0 vss 22f  $ 250 um met1 at 0.089 fF/um
cw_off1 off1 vss 22f  $ 250 um met1 at 0.089 fF/um
cw_off2 off2 vss 22f  $ 250 um met1 at 0.089 fF/um
cw_off3 off3 vss 22f  $ 250 um met1 at 0.089 fF/um
cw_off4 off4 vss 22f  $ 250 um met1 at 0.089 fF/um
cw_p0 p0 vss 12.2f  $ 150 um met2 at 0.081 fF/um
cw_p1 p1 vss 12.2f  $ 150 um met2 at 0.081 fF/um
cw_p2 p2 vss 12.2f  $ 150 um met2 at 0.081 fF/um
cw_p3 p3 vss 12.2f  $ 150 um met2 at 0.081 fF/um
cw_p4 p4 vss 12.2f  $ 150 um met2 at 0.081 fF/um
cw_p5 p5 vss 12.2f  $ 150 um met2 at 0.081 fF/um
cw_p6 p6 vss 12.2f  $ 150 um met2 at 0.081 fF/um
cw_p7 p7 vss 12.2f  $ 150 um met2 at 0.081 fF/um
.ends ring
