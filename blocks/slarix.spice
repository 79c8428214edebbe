* Slarix top level

* Wires the blocks only. The control logic sits outside this netlist and reaches
* it through the kit buffers below, which stand where the synthesised logic's
* output drivers will be. Each block group has its own supply pin so that a
* testbench can read its power; the chip ties them together.
.subckt slarix vdd_logic vdd_bias vdd_pfd vdd_pump vdd_osc vdd_buf vdd_div vss ref_in band0 band1 band2 band3 band4 sel0 sel1 sel2
+ cnt_sel hold pump_en bias_en osc_en div_en
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 refclk cntclk inwin vctrl

* control drivers
xdrv_b0 band0 vss vss vdd_logic vdd_logic band0_d sky130_fd_sc_hd__buf_2
xdrv_b1 band1 vss vss vdd_logic vdd_logic band1_d sky130_fd_sc_hd__buf_2
xdrv_b2 band2 vss vss vdd_logic vdd_logic band2_d sky130_fd_sc_hd__buf_2
xdrv_b3 band3 vss vss vdd_logic vdd_logic band3_d sky130_fd_sc_hd__buf_2
xdrv_b4 band4 vss vss vdd_logic vdd_logic band4_d sky130_fd_sc_hd__buf_2
xdrv_s0 sel0 vss vss vdd_logic vdd_logic sel0_d sky130_fd_sc_hd__buf_2
xdrv_s1 sel1 vss vss vdd_logic vdd_logic sel1_d sky130_fd_sc_hd__buf_2
xdrv_s2 sel2 vss vss vdd_logic vdd_logic sel2_d sky130_fd_sc_hd__buf_2
xdrv_cs cnt_sel vss vss vdd_logic vdd_logic cnt_sel_d sky130_fd_sc_hd__buf_2
xdrv_h hold vss vss vdd_logic vdd_logic hold_d sky130_fd_sc_hd__buf_2
xdrv_pe pump_en vss vss vdd_logic vdd_logic pump_en_d sky130_fd_sc_hd__buf_2
xdrv_be bias_en vss vss vdd_logic vdd_logic bias_en_d sky130_fd_sc_hd__buf_2
xdrv_oe osc_en vss vss vdd_logic vdd_logic osc_en_d sky130_fd_sc_hd__buf_2
xdrv_de div_en vss vss vdd_logic vdd_logic div_en_d sky130_fd_sc_hd__buf_2

* bias and reference
xbias vdd_bias vss bias_en_d ib_pump ib_v2i vmid bias
xrefbuf vdd_pfd vss ref_in refclk refbuf
xdivbuf vdd_pfd vss divclk divclk_b refbuf

* reference clock loads
* The logic's clock input hangs on refclk. A copy of it on divclk_b keeps the two buffer
* delays equal, so the detector sees no skew of its own making.
xlogic_clock refclk vss vss vdd_logic vdd_logic logic_clock sky130_fd_sc_hd__clkbuf_16
xmatch_clock divclk_b vss vss vdd_pfd vdd_pfd match_clock sky130_fd_sc_hd__clkbuf_16
cw_refclk refclk vss 10f
cw_divclk_b divclk_b vss 10f

* detector, pump and filter
xpfd vdd_pfd vss refclk divclk_b div_en_d up upb dn dnb inwin pfd
xpump vdd_pump vss up upb dn dnb vctrl ib_pump pump_en_d pump
xfilter vdd_pump vss vctrl vmid hold_d filter

* oscillator
xv2i vdd_osc vss vctrl ib_v2i hold_d osc_en_d itail v2i
xring vdd_osc vss itail band0_d band1_d band2_d band3_d band4_d p0 p1 p2 p3 p4 p5 p6 p7 ring

* phase buffers, buffer 0 tap to the divider
xpb0 vdd_buf vss p0 p4 ph0 tap0 osc_en_d phasebuf
xpb1 vdd_buf vss p1 p5 ph1 tap1 osc_en_d phasebuf
xpb2 vdd_buf vss p2 p6 ph2 tap2 osc_en_d phasebuf
xpb3 vdd_buf vss p3 p7 ph3 tap3 osc_en_d phasebuf
xpb4 vdd_buf vss p4 p0 ph4 tap4 osc_en_d phasebuf
xpb5 vdd_buf vss p5 p1 ph5 tap5 osc_en_d phasebuf
xpb6 vdd_buf vss p6 p2 ph6 tap6 osc_en_d phasebuf
xpb7 vdd_buf vss p7 p3 ph7 tap7 osc_en_d phasebuf

* feedback divider
xdiv vdd_div vss tap0 sel0_d sel1_d sel2_d div_en_d cnt_sel_d divclk cntclk divider
.ends slarix
