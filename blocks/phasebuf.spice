* Slarix phase buffer

.subckt phasebuf vdd vss inp inn out tap en

* input coupling
* 72 fF, large against the inverter gate, so the gate sees nearly the whole ring swing
xcoupla inp ga sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcouplb inn gb sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Every nfet here is L 0.18 with 1.2 times the width it had at L 0.15. At -40 C the
* kit's L 0.15 nfet fails Newton on most steps over 10 ps that span one of these
* inverters' edges (a 0.15 um inverter chain at ff_cold: 250 rejected points and 20100
* iterations in 40 ns, against 72 and 2470 at 0.18 um), which held every cold run of
* the ring at a 10 ps step. The extra width keeps the drive.

* self-biased input inverters
* pfet L 0.15 for its threshold; the pair was sized for about 5 mV of trip-point
* spread under the kit's mismatch as 3/0.15 and 6/0.15, and the nfet's 3.6/0.18 has
* 1.44 times that gate area
xfirst_an ca ga vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.18 nf=1 ad={3.6*0.29} as={3.6*0.29} pd={2*(3.6+0.29)} ps={2*(3.6+0.29)}
xfirst_ap ca ga vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)}
xfirst_bn cb gb vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.18 nf=1 ad={3.6*0.29} as={3.6*0.29} pd={2*(3.6+0.29)} ps={2*(3.6+0.29)}
xfirst_bp cb gb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)}

* feedback resistors
* about 66 kohm at tt, a time constant of about 6 ns with the coupling capacitor
xfeedback_a fa ga vss sky130_fd_pr__res_xhigh_po_0p35 l=9
xfeedback_b fb gb vss sky130_fd_pr__res_xhigh_po_0p35 l=9

* enable inverter
xen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

* Open the feedback and drive ga low and gb high while en is low. Both input
* inverters then sit at a rail with no current, ca is high and out and tap are
* low. The feedback switches are transmission gates, because a lone NFET would
* pass the high half of the swing less than the low half and shift the bias off
* the trip point.
xopen_an ca en fa vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xopen_ap ca en_n fa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xopen_bn cb en fb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.18 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xopen_bp cb en_n fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xpark_a ga en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xpark_b gb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* restoring inverters and join
* Node c is driven half from ca and half from cd through the join, so its edges
* fall between those of the two sides and each side's offset is averaged with the
* other's. The b side takes one inverter more to reach the polarity of c. A
* cross-coupled pair between ca and cb in place of the join cost more phase
* spacing through its own mismatch than its averaging saved.
xrestore_an c ca vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 nf=1 ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}
xrestore_ap c ca vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrestore_bn cd cb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 nf=1 ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}
xrestore_bp cd cb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xjoin_n c cd vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 nf=1 ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}
xjoin_p c cd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* spine driver
* first stage widened for matching, second sized for 60 fF behind 200 ohm
xdrive1_n d c vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.18 nf=1 ad={7.2*0.29} as={7.2*0.29} pd={2*(7.2+0.29)} ps={2*(7.2+0.29)}
xdrive1_p d c vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}
xdrive2_n out d vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.18 nf=1 ad={9.6*0.29} as={9.6*0.29} pd={2*(9.6+0.29)} ps={2*(9.6+0.29)}
xdrive2_p out d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}

* divider tap
* small first inverter so the tap loads c lightly, second sized for the divider's clock input
xtap1_n e c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.18 nf=1 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}
xtap1_p e c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xtap2_n tap e vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 nf=1 ad={1.2*0.29} as={1.2*0.29} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)}
xtap2_p tap e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* estimated wire loads
cw_ga ga vss 1f
cw_gb gb vss 1f
cw_ca ca vss 2f
cw_cb cb vss 2f
cw_c c vss 2f
cw_cd cd vss 2f
cw_d d vss 2f
cw_e e vss 1f
cw_en_n en_n vss 1f
cw_fa fa vss 1f
cw_fb fb vss 1f
.ends phasebuf
