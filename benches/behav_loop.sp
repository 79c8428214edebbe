Behavioural closed loop from reset around the control logic

* The logic is the compiled RTL (d_cosim, library from tb/build_cosim.sh on
* LD_LIBRARY_PATH). Every other block is behavioural, so no figure of this deck
* stands for the transistors.

.param vdd=1.8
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

adac [band4_d band3_d band2_d band1_d band0_d hold_d pump_en_d lock_d cal_fail_d]
+    [band4 band3 band2 band1 band0 hold pump_en lock cal_fail] to_volts
.model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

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
* and pairs with the reference edge that released it. A first edge 16 input cycles later can land just
* ahead of the next reference edge and meet the up state left by the held cycle.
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

* Charge pump, 100 uA each way
adac_pfd [up_d dn_d divclk_d ref_d] [up dn divclk ref_logic] to_volts
bpump 0 vctrl i = 100u * (v(up) - v(dn)) / {vdd} * v(pump_en) / {vdd}

* Loop filter with the hold switches
rfilter vctrl vzero 12k
cfilter1 vzero 0 20p
cfilter2 vctrl 0 1.3p
vmid vmid 0 {vmid}
shold vctrl vmid hold 0 hold_switch
sshort vctrl vzero hold 0 hold_switch
.model hold_switch sw(vt={vdd/2} vh=0.1 ron=100 roff=1e12)

.control
set num_threads=1
echo "behav_loop: transient to 20 us"
tran 50p 20u 0 100p

* Lock from reset release
meas tran lock_at when v(lock)={vdd/2} rise=1
let band_word = (16*v(band4) + 8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0))/vdd
meas tran final_band find band_word at=19.9u
meas tran close_at when v(pump_en)={vdd/2} rise=1
meas tran cal_fail_end find v(cal_fail) at=19.9u
let lock_time_us = (lock_at - trelease)*1e6
let close_time_us = (close_at - trelease)*1e6
print lock_time_us close_time_us final_band cal_fail_end

echo "behav_loop: writing waveforms"
set wr_singlescale
set wr_vecnames
wrdata behav_loop.csv v(vctrl) band_word v(ref_logic) v(divclk) v(lock) v(hold)
.endc
.end
