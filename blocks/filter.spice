* Loop filter with hold switches

.subckt filter vdd vss vctrl vmid hold

* Invert hold
xinv_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic only, Wp 2 Wn
xinv_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ logic only

* Zero resistor and capacitors
xr vctrl zero vss sky130_fd_pr__res_high_po w=1 l=35.77  $ 12 kOhm at tt with both heads
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3  $ 30 pF at tt, zero near 440 kHz
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8  $ 0.8 pF at tt, third pole near 17 MHz

* Tie vctrl to vmid while held
xhold_n vctrl hold vmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ carries the mid-rail level, where the PFET is nearly off
xhold_p vctrl holdb vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ carries vctrl near vdd when hold is asserted there

* Short the zero resistor while held
xshort_n vctrl hold zero vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ well below 12 kOhm at every corner
xshort_p vctrl holdb zero vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xhold_p

* Wire loads
cw_holdb holdb vss 3f  $ estimated wire load
cw_zero zero vss 5f  $ estimated wire load

.ends filter
