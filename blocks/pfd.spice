* Phase-frequency detector

.subckt pfd vdd vss ref div en up upb dn dnb inwin

* state flip-flops
xref_state ref vdd resetb vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
xdiv_state div vdd resetb vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* reset request and delay
* The delay holds the reset long enough that both flip-flops clear at every corner and the
* shorter of the two pump pulses still reaches full current. A low en also requests the reset,
* so the detector stays clear while the divider is held and starts from a clean state
* however far the ring has drifted over the closing cycle.
xreset_gate qup qdn en vss vss vdd vdd reset_request sky130_fd_sc_hd__a21boi_1
xreset_delay1 reset_request vss vss vdd vdd reset_mid sky130_fd_sc_hd__clkdlybuf4s50_1
xreset_delay2 reset_mid vss vss vdd vdd resetb sky130_fd_sc_hd__clkdlybuf4s15_1

* pump drivers
xup_bar qup vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
xup_mid qup vss vss vdd vdd up_mid sky130_fd_sc_hd__inv_1
xup_out up_mid vss vss vdd vdd up sky130_fd_sc_hd__inv_2
xdn_bar qdn vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2
xdn_mid qdn vss vss vdd vdd dn_mid sky130_fd_sc_hd__inv_1
xdn_out dn_mid vss vss vdd vdd dn sky130_fd_sc_hd__inv_2

* lock window samples
xpulse_or upb dnb vss vss vdd vdd pulse_any sky130_fd_sc_hd__nand2_1
xref_delay1 ref vss vss vdd vdd ref_late1 sky130_fd_sc_hd__clkdlybuf4s50_1
xref_delay2 ref_late1 vss vss vdd vdd ref_late2 sky130_fd_sc_hd__clkdlybuf4s50_1
xref_delay3 ref_late2 vss vss vdd vdd ref_late3 sky130_fd_sc_hd__clkdlybuf4s50_1
xref_delay4 ref_late3 vss vss vdd vdd ref_late4 sky130_fd_sc_hd__clkdlybuf4s50_1
xref_delay5 ref_late4 vss vss vdd vdd ref_late sky130_fd_sc_hd__clkdlybuf4s50_1
xdiv_delay1 div vss vss vdd vdd div_late1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdiv_delay2 div_late1 vss vss vdd vdd div_late2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdiv_delay3 div_late2 vss vss vdd vdd div_late3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdiv_delay4 div_late3 vss vss vdd vdd div_late4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdiv_delay5 div_late4 vss vss vdd vdd div_late sky130_fd_sc_hd__clkdlybuf4s50_1
xref_sample ref_late pulse_any vss vss vdd vdd late_at_ref sky130_fd_sc_hd__dfxtp_1
xdiv_sample div_late pulse_any vss vss vdd vdd late_at_div sky130_fd_sc_hd__dfxtp_1
xwindow late_at_ref late_at_div vss vss vdd vdd inwin sky130_fd_sc_hd__nor2_1

* estimated wire loads
cw_qup qup vss 3f
cw_qdn qdn vss 3f
cw_reset_request reset_request vss 1f
cw_reset_mid reset_mid vss 1f
cw_resetb resetb vss 3f
cw_up_mid up_mid vss 1f
cw_dn_mid dn_mid vss 1f
cw_pulse_any pulse_any vss 3f
cw_ref_late1 ref_late1 vss 1f
cw_ref_late2 ref_late2 vss 1f
cw_ref_late3 ref_late3 vss 1f
cw_ref_late4 ref_late4 vss 1f
cw_ref_late ref_late vss 1f
cw_div_late1 div_late1 vss 1f
cw_div_late2 div_late2 vss 1f
cw_div_late3 div_late3 vss 1f
cw_div_late4 div_late4 vss 1f
cw_div_late div_late vss 1f
cw_late_at_ref late_at_ref vss 1f
cw_late_at_div late_at_div vss 1f

.ends pfd
