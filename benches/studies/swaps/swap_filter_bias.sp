Closed loop from reset with the filter and bias as transistors

* Written by make_decks.py beside this deck. Change the writer and rerun it rather than edit here.
* Run it from a folder that holds corner.spice (a model header that sets .temp and vdd)
* and kit_cells.spice (the kit's sky130_fd_sc_hd spice netlist), with the logic's
* library from tb/build_cosim.sh on LD_LIBRARY_PATH:
*   LD_LIBRARY_PATH=<cosim folder> ngspice -b <repository>/benches/studies/swaps/swap_filter_bias.sp
* The logic is the compiled RTL (d_cosim). The blocks filter and bias are the transistor
* schematics, and the oscillator, detector, pump and divider stay behavioural.

.include corner.spice
.include kit_cells.spice

.include ../../../blocks/filter.spice
.include ../../../blocks/bias.spice

.param vmid={0.47*vdd}
.param tref=20n
.param trelease=100n
.csparam trelease={trelease}
.csparam vdd={vdd}

vdd vdd 0 {vdd}

* Reference with real edges
vref_source ref_source 0 pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
rref_source ref_source ref 50
cref ref 0 50f

* Reset, then the register reset values (N = 16, search enabled)
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
vzero zero 0 dc 0
vone one 0 dc {vdd}

aadc [ref rst_n zero one] [ref_d rst_n_d zero_d one_d] to_logic
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)

* Control logic
actrl [ref_d cntclk_d inwin_d rst_n_d zero_d zero_d zero_d zero_d zero_d
+      zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d]
+     [band4_d band3_d band2_d band1_d band0_d sel2_d sel1_d sel0_d cnt_sel_d hold_d
+      pump_en_d bias_en_d osc_en_d div_en_d lock_d lol_d cal_fail_d] ctrl
.model ctrl d_cosim(simulation="ctrl_cosim.so" delay=100p)

adac [band4_d band3_d band2_d band1_d band0_d hold_d pump_en_d lock_d cal_fail_d bias_en_d]
+    [band4 band3 band2 band1 band0 hold pump_en lock cal_fail bias_en] to_volts
.model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* Logic output drivers
xdrive_hold hold 0 0 vdd vdd hold_b sky130_fd_sc_hd__buf_2
xdrive_pump_en pump_en 0 0 vdd vdd pump_en_b sky130_fd_sc_hd__buf_2
xdrive_bias_en bias_en 0 0 vdd vdd bias_en_b sky130_fd_sc_hd__buf_2

* Oscillator
* Bands step 1.64 % from 492 MHz at vmid, and Kvco is 0.25 of the frequency per volt.
bfreq vco_ghz 0 v = 0.492 * pow(1.0164, (16*v(band4) + 8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0))/{vdd})
+                   * (1 + 0.25*(min(max(v(vctrl), 0), {vdd}) - {vmid}))
avco vco_ghz vco_free_d vco
.model vco d_osc(cntl_array=[0.001 2] freq_array=[1e6 2e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
aring [vco_free_d osc_en_d] vco_d gate
.model gate d_and(rise_delay=10p fall_delay=10p)

* Divide by 16, held at its terminal count while div_en is low
* The counter is preset to all ones, so its first rising edge comes on the first input edge after release
* and pairs with the reference edge that released it.
adiv_reset div_en_d div_reset_d inverter
.model inverter d_inverter(rise_delay=10p fall_delay=10p)
adiv0 one_d vco_d div_reset_d NULL div_q0 div_n0 toggle
adiv1 one_d div_n0 div_reset_d NULL div_q1 div_n1 toggle
adiv2 one_d div_n1 div_reset_d NULL div_q2 div_n2 toggle
adiv3 one_d div_n2 div_reset_d NULL div_q3 divclk_d toggle
.model toggle d_tff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p)

* Free-running divide by 8 for the monitor
amon0 one_d vco_d NULL NULL mon_q0 mon_n0 toggle
amon1 one_d mon_n0 NULL NULL mon_q1 mon_n1 toggle
amon2 one_d mon_n1 NULL NULL monclk_d mon_n2 toggle

* Counter clock select
acnt_sel_n cnt_sel_d cnt_sel_n_d inverter
acnt_div [divclk_d cnt_sel_n_d] cnt_div_d gate
acnt_mon [monclk_d cnt_sel_d] cnt_mon_d gate
acnt_or [cnt_div_d cnt_mon_d] cntclk_d either
.model either d_or(rise_delay=10p fall_delay=10p)

* Tri-state PFD with a 0.8 ns reset pulse
apfd_up one_d ref_d NULL pfd_reset_d up_d NULL flop
apfd_dn one_d divclk_d NULL pfd_reset_d dn_d NULL flop
apfd_and [up_d dn_d] pfd_reset_d pfd_delay
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=100p rise_delay=1p fall_delay=1p)
.model pfd_delay d_and(rise_delay=700p fall_delay=50p)

* In window when up and dn are both low 2 ns after the reference edge
aref_late ref_d ref_late_d late
.model late d_buffer(rise_delay=2n fall_delay=2n)
apfd_idle [up_d dn_d] idle_d neither
.model neither d_nor(rise_delay=10p fall_delay=10p)
apfd_win idle_d ref_late_d NULL NULL inwin_d NULL flop

adac_pfd [up_d dn_d divclk_d] [up dn divclk] to_volts

* Charge pump, 100 uA each way
bpump 0 vctrl i = 100u * (v(up) - v(dn)) / {vdd} * v(pump_en) / {vdd}

* Bias and filter
xbias vdd 0 bias_en_b ib_pump ib_v2i vmid bias
xfilter vdd 0 vctrl vmid hold_b filter


* Pump input diode, four units as the pump has it
xpump_diode ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 nf=1 m=4 mult=4 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}


* Converter input diode stand-in
xv2i_diode ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 nf=1 m=4 mult=4 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}


.control
set num_threads=1
echo "swap_filter_bias: transient to 20 us"
tran 50p 20u 0 100p

* Lock from reset release
meas tran lock_at when v(lock)={vdd/2} rise=1
let band_word = (16*v(band4) + 8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0))/vdd
meas tran final_band find band_word at=19.9u
meas tran close_at when v(pump_en)={vdd/2} rise=1
meas tran cal_fail_end find v(cal_fail) at=19.9u
meas tran vctrl_settled avg v(vctrl) from=18u to=19.9u
meas tran vctrl_ripple pp v(vctrl) from=18u to=19.9u
meas tran vmid_end find v(vmid) at=19.9u
let lock_time_us = (lock_at - trelease)*1e6
let close_time_us = (close_at - trelease)*1e6
print lock_time_us close_time_us final_band cal_fail_end vctrl_settled vctrl_ripple vmid_end

echo "swap_filter_bias: writing waveforms"
set wr_singlescale
set wr_vecnames
wrdata swap_filter_bias.csv v(vctrl) band_word v(lock) v(hold) v(pump_en)
.endc
.end
