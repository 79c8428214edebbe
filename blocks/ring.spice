* Slarix ring oscillator

* Differential delay cell
.subckt ring_cell vdd vss inp inn outp outn bias

* Input pair, minimum L for speed. The low threshold keeps the tail node above the
* tail's saturation at ss, 1.71 V and -40 C, where the standard nfet left it in triode.
Xpair_p outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
Xpair_n outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}

* Make the tail wide and 1 um long, so it stays saturated at the bottom of each swing
* and its drain voltage moves the current little.
Xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 ad={160*0.29} as={160*0.29} pd={2*(160+0.29)} ps={2*(160+0.29)}

* Diode loads of low threshold at their minimum L, so the swing at ss and -40 C leaves
* the pair and tail their headroom. The width keeps the overdrive, and with it the
* swing's growth with the tail current, small enough for the top bands to tune.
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

* binary units of 2.8 um square, 17.4 fF each at tt, for a bank ratio that spans the
* frequency spread of the five corners and temperature points
Xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=1
Xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=2
Xcap2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=4
Xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=8
Xcap4 node plate4 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 m=16

* Use narrow switches, 0.55 um a unit, so an open unit adds little junction to the
* node. The on-state time constant stays near that of the 0.42 um switches with
* 13.5 fF units, about 30 to 60 ps over the corners.
Xswitch0 plate0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=1 ad={0.55*0.29} as={0.55*0.29} pd={2*(0.55+0.29)} ps={2*(0.55+0.29)}
Xswitch1 plate1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=2 ad={0.55*0.29} as={0.55*0.29} pd={2*(0.55+0.29)} ps={2*(0.55+0.29)}
Xswitch2 plate2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=4 ad={0.55*0.29} as={0.55*0.29} pd={2*(0.55+0.29)} ps={2*(0.55+0.29)}
Xswitch3 plate3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=8 ad={0.55*0.29} as={0.55*0.29} pd={2*(0.55+0.29)} ps={2*(0.55+0.29)}
Xswitch4 plate4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=16 ad={0.55*0.29} as={0.55*0.29} pd={2*(0.55+0.29)} ps={2*(0.55+0.29)}

* floorplan wire loads, met3 plates to their switches
cw_plate0 plate0 vss 0.47f  $ 5.5 um met3 at 0.086 fF/um
cw_plate1 plate1 vss 0.95f  $ 11 um met3 at 0.086 fF/um
cw_plate2 plate2 vss 1.9f  $ 22 um met3 at 0.086 fF/um
cw_plate3 plate3 vss 2.8f  $ 33 um met3 at 0.086 fF/um
cw_plate4 plate4 vss 3.8f  $ 44 um met3 at 0.086 fF/um
.ends ring_bank

.subckt ring vdd vss itail band0 band1 band2 band3 band4 p0 p1 p2 p3 p4 p5 p6 p7

* Tail master, a quarter of each tail at the same L. The master's drain is held near
* the cells' tail-node level by a narrow NFET with its gate at vdd, so master and
* tails run at about the same drain voltage and the ratio stays near four over the
* control window.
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
cw_p0 p0 vss 12.6f  $ 155 um met2 at 0.081 fF/um
cw_p1 p1 vss 12.6f  $ 155 um met2 at 0.081 fF/um
cw_p2 p2 vss 12.6f  $ 155 um met2 at 0.081 fF/um
cw_p3 p3 vss 12.6f  $ 155 um met2 at 0.081 fF/um
cw_p4 p4 vss 12.6f  $ 155 um met2 at 0.081 fF/um
cw_p5 p5 vss 12.6f  $ 155 um met2 at 0.081 fF/um
cw_p6 p6 vss 12.6f  $ 155 um met2 at 0.081 fF/um
cw_p7 p7 vss 12.6f  $ 155 um met2 at 0.081 fF/um
.ends ring
