* Slarix V-to-I converter

.subckt v2i vdd vss vctrl ibias hold en itail

* invert en and hold, static logic near minimum size
Xen_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xen_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xhold_n hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
Xhold_p hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* bias diode, 20 uA at gm/ID 9 at tt, L 1u for mirror match
Xbias_diode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 m=2 ad={6.5*0.29} as={6.5*0.29} pd={2*(6.5+0.29)} ps={2*(6.5+0.29)}

* gate filter, about 225 kohm of res_high_po and 9 pF of PMOS gate, a pole of 71 to 89 kHz
Xfilter_r1 ibias filter_a vss sky130_fd_pr__res_high_po w=0.35 l=80
Xfilter_r2 filter_a filter_b vss sky130_fd_pr__res_high_po w=0.35 l=80
Xfilter_r3 filter_b gate_fixed vss sky130_fd_pr__res_high_po w=0.35 l=80
Xfilter_c1 vdd gate_fixed vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 ad={30*0.29} as={30*0.29} pd={2*(30+0.29)} ps={2*(30+0.29)}
Xfilter_c2 vdd gate_fixed vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 ad={30*0.29} as={30*0.29} pd={2*(30+0.29)} ps={2*(30+0.29)}

* Short the filter resistor while hold is high, so the gate settles before the band
* search. The NFET carries the bypass because the gate sits near 0.6 V.
Xbypass_n ibias hold gate_fixed vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Xbypass_p ibias hold_n gate_fixed vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* fixed minimum, 10.5 times the bias, L 1u for mirror match
Xfixed isum gate_fixed vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 m=21 ad={6.5*0.29} as={6.5*0.29} pd={2*(6.5+0.29)} ps={2*(6.5+0.29)}

* Keep the converter narrow, so its source stays below the tuned diode's drain at
* vctrl = 1.3 V. The low threshold keeps it on at vmid at ss and -40 C, and the bias
* block takes off a copy of its current at vmid. The 6 kohm res_high_po sets the gain,
* the enable NFET drops under 10 mV.
Xconv tune vctrl degen vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)}
Xdegen degen degen_en vss sky130_fd_pr__res_high_po w=0.35 l=5
Xconv_en degen_en en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* Mirror the tuned part five to one at L 0.5u, low-threshold so the converter's drain
* keeps its headroom at 1.71 V and -40 C. Its gate lies in the loop's path, and
* at L 1u it put a pole at 18 MHz at vmid and 8 MHz at vctrl = 0.7 V (tt), too close
* to the loop's 2.5 MHz crossover. At L 0.5u the first converter's pole was at 44 and 25 MHz.
Xtune_diode tune tune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 m=4 ad={6.5*0.29} as={6.5*0.29} pd={2*(6.5+0.29)} ps={2*(6.5+0.29)}
Xtune_out isum tune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.5 m=20 ad={6.5*0.29} as={6.5*0.29} pd={2*(6.5+0.29)} ps={2*(6.5+0.29)}

* output enable, the series PFET drops under 0.25 V at the largest tail current
Xout_en itail en_n isum vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}
Xout_off itail en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* estimated wire loads
cw_en_n en_n vss 2f
cw_hold_n hold_n vss 2f
cw_ibias ibias vss 5f
cw_filter_a filter_a vss 2f
cw_filter_b filter_b vss 2f
cw_gate_fixed gate_fixed vss 5f
cw_tune tune vss 3f
cw_degen degen vss 2f
cw_degen_en degen_en vss 1f
cw_isum isum vss 5f
.ends v2i
