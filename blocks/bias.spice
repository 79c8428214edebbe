* Beta-multiplier bias

.subckt bias vdd vss en ib_pump ib_v2i vmid

* Invert enable
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ logic only, Wp 2 Wn
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ logic only

* Core, 10 uA a branch
xcore_n1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ gm/ID 12 at tt, L 2u for mirror match and low flicker
xcore_n2 pb nb rs vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ K = 4 times xcore_n1
xcore_p1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ gm/ID 10 at tt, L 2u for mirror match
xcore_p2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ matches xcore_p1
xrs rs vss vss sky130_fd_pr__res_high_po w=1 l=22.5  $ 7.6 kOhm, trimmed for 20 uA outputs at tt

* Hold the core off while disabled
xoff_n nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, only has to beat leakage
xoff_p pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, only has to beat leakage

* Start-up branch
xstart_pull st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak pull-up, 1.4 uA at tt
xstart_sense st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds st near 20 mV against the pull-up once nb is up
xstart_kick pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls pb down from the zero-current state
xstart_off st enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch, keeps the kick off while disabled

* Pump output, 20 uA
xout_pump ib_pump nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 2 times xcore_n1

* Ring reference
* The ring's swing is the source-gate voltage of its diode loads, so a current of that
* voltage over res_high_po makes a cell's delay go as R times C, with no threshold or
* mobility in it. The amplifier holds the replica's drain current equal to the sink's.
xring_r vdd ra vss sky130_fd_pr__res_high_po w=1 l=85  $ about 28 kOhm, 26 uA at tt
xring_replica rb ra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ the ring's diode load at half its current density
xring_sink rb rg vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 26 uA, the resistor's current
xring_amp rg rb rdeg vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt keeps rb above the sink's saturation at ss and -40 C
xring_degen vdd rdeg vss sky130_fd_pr__res_high_po w=0.35 l=20  $ about 20 kOhm, lowers the loop gain
xring_diode rg rg vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 13 uA
xring_pull ra rg vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ carries the resistor's current
xout_v2i ib_v2i nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 5 uA, rises with temperature against the resistor's drift
xring_out ib_v2i rg vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 26 uA to the converter
xring_comp vdd rb sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, the loop's dominant pole

* Hold the ring reference off while disabled
xring_off_n rg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, only has to beat leakage
xring_off_p rb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, only has to beat leakage

* Ring reference start-up
xring_start_pull rst enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak pull-up, 1.4 uA at tt
xring_start_sense rst rg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds rst low once rg is up
xring_start_kick rb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls rb down from the zero-current state
xring_start_off rst enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch, keeps the kick off while disabled

* Converter replica at vmid
* A copy of the converter's input device and degeneration with vmid on its gate. Its
* current, scaled by the converter's tuned ratio over its fixed ratio, is taken off the
* converter's bias, so the tail current at vctrl = vmid is the reference's alone.
xconv_replica cr vrep cs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as the converter's input
xconv_degen cs cs_en vss sky130_fd_pr__res_high_po w=0.35 l=5  $ as the converter's degeneration
xconv_en cs_en en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the converter's enable
xconv_diode cr cr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.238 l=0.5 m=21 ad=0.359 as=0.359 pd=3.05 ps=3.05  $ the tuned diode's width and density
xconv_out ib_v2i cr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.238 l=0.5 m=10 ad=0.359 as=0.359 pd=3.05 ps=3.05  $ 10/21, the tuned ratio 5 over the fixed 10.5

* The copy's gate takes its own divider at vmid's ratio, five times the resistance,
* because vmid charges the loop filter through the hold switches and took over a
* microsecond to settle, which the converter's bias followed.
xrep_top dtop vrep vss sky130_fd_pr__res_high_po w=1 l=208.9  $ five times xdiv_top with its head
xrep_bottom vrep vss vss sky130_fd_pr__res_high_po w=1 l=187.3  $ five times xdiv_bottom with its head

* Mid-rail divider
* A bare divider drives vmid because its 6.5 kOhm source resistance already charges the filter
* through the hold switches in about 0.2 us, and it costs less than a buffer amplifier.
xdiv_sw dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide for an on-resistance well below the top leg
xdiv_top dtop vmid vss sky130_fd_pr__res_high_po w=1 l=40.84  $ 13.8 kOhm, trimmed with the switch for 0.47 vdd
xdiv_bottom vmid vss vss sky130_fd_pr__res_high_po w=1 l=36.53  $ 12.3 kOhm, 6.5 kOhm at vmid with the top leg

* Wire loads
cw_enb enb vss 2f  $ estimated wire load
cw_nb nb vss 5f  $ estimated wire load
cw_pb pb vss 4f  $ estimated wire load
cw_rs rs vss 1f  $ estimated wire load
cw_st st vss 1f  $ estimated wire load
cw_dtop dtop vss 2f  $ estimated wire load
cw_ra ra vss 3f  $ estimated wire load
cw_rb rb vss 2f  $ estimated wire load
cw_rg rg vss 5f  $ estimated wire load
cw_rdeg rdeg vss 1f  $ estimated wire load
cw_rst rst vss 1f  $ estimated wire load
cw_cr cr vss 3f  $ estimated wire load
cw_cs cs vss 2f  $ estimated wire load
cw_vrep vrep vss 2f  $ estimated wire load

.ends bias
