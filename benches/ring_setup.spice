* Ring and phase buffer set-up

.include spine.spice

* supplies, each block group on its own for its current
vsup vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vconv vdd_conv 0 {vdd}
vbuf vdd_buf 0 {vdd}

* bias, its pump output into a diode as the pump's input stage
xbias vdd 0 bias_en ib_pump ibias vmid bias
xpump_diode ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 m=2 ad={6.5*0.29} as={6.5*0.29} pd={2*(6.5+0.29)} ps={2*(6.5+0.29)}

* band word, enables and hold through 100 ohm and logic buffers
vband0 band0_source 0 dc 0
vband1 band1_source 0 dc 0
vband2 band2_source 0 dc 0
vband3 band3_source 0 dc 0
vband4 band4_source 0 dc 0
vosc_en osc_en_source 0 dc {vdd}
vbuf_en buf_en_source 0 dc {vdd}
vbias_en bias_en_source 0 dc {vdd}
vhold hold_source 0 dc {vdd}
rband0 band0_source band0_in 100
rband1 band1_source band1_in 100
rband2 band2_source band2_in 100
rband3 band3_source band3_in 100
rband4 band4_source band4_in 100
rosc_en osc_en_source osc_en_in 100
rbuf_en buf_en_source buf_en_in 100
rbias_en bias_en_source bias_en_in 100
rhold hold_source hold_in 100
xband0_buffer band0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xband1_buffer band1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xband2_buffer band2_in 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xband3_buffer band3_in 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xband4_buffer band4_in 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
xosc_en_buffer osc_en_in 0 0 vdd vdd osc_en sky130_fd_sc_hd__buf_2
xbuf_en_buffer buf_en_in 0 0 vdd vdd buf_en sky130_fd_sc_hd__buf_2
xbias_en_buffer bias_en_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xhold_buffer hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* control voltage from a source
vcontrol vctrl 0 dc 0.85

* Hold the converter, which shorts its gate-filter resistor as during the band search.
* The fixed tail current then settles in nanoseconds, where the 80 kHz filter would
* take microseconds.
xconverter vdd_conv 0 vctrl ibias hold osc_en itail v2i
xring vdd_ring 0 itail band0 band1 band2 band3 band4 p0 p1 p2 p3 p4 p5 p6 p7 ring

* phase buffers, buffer k takes nodes k and k+4
xpb0 vdd_buf 0 p0 p4 out0 tap0 buf_en phasebuf
xpb1 vdd_buf 0 p1 p5 out1 tap1 buf_en phasebuf
xpb2 vdd_buf 0 p2 p6 out2 tap2 buf_en phasebuf
xpb3 vdd_buf 0 p3 p7 out3 tap3 buf_en phasebuf
xpb4 vdd_buf 0 p4 p0 out4 tap4 buf_en phasebuf
xpb5 vdd_buf 0 p5 p1 out5 tap5 buf_en phasebuf
xpb6 vdd_buf 0 p6 p2 out6 tap6 buf_en phasebuf
xpb7 vdd_buf 0 p7 p3 out7 tap7 buf_en phasebuf

* Start the buffers' input gates at mid-rail. Each gate's only DC path is the 66 kohm
* feedback, and without a guess an operating point at ff and 125 C put one at 258 V,
* held there by the gate's own leakage, with the buffer stuck and the ring 9 % slow.
.nodeset v(xpb0.ga)={vdd/2} v(xpb0.gb)={vdd/2} v(xpb1.ga)={vdd/2} v(xpb1.gb)={vdd/2}
.nodeset v(xpb2.ga)={vdd/2} v(xpb2.gb)={vdd/2} v(xpb3.ga)={vdd/2} v(xpb3.gb)={vdd/2}
.nodeset v(xpb4.ga)={vdd/2} v(xpb4.gb)={vdd/2} v(xpb5.ga)={vdd/2} v(xpb5.gb)={vdd/2}
.nodeset v(xpb6.ga)={vdd/2} v(xpb6.gb)={vdd/2} v(xpb7.ga)={vdd/2} v(xpb7.gb)={vdd/2}

* spine loads
xspine0 out0 spine
xspine1 out1 spine
xspine2 out2 spine
xspine3 out3 spine
xspine4 out4 spine
xspine5 out5 spine
xspine6 out6 spine
xspine7 out7 spine

* divider clock input stand-in on buffer 0's tap
xclkn clkb tap0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xclkp clkb tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
cw_clkb clkb 0 1f

* temperature as a node, for the time-step cap
btemperature temperature 0 v = temper
rtemperature temperature 0 1meg
