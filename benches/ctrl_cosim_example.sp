Control logic cosimulation example

* The library comes from tb/build_cosim.sh. Put its folder on LD_LIBRARY_PATH,
* because d_cosim hands a bare file name to dlopen.

.param vdd=1.8
.param tref=20n

vdd vdd 0 {vdd}

* Reference and counter clock with real edges
vref_source ref_source 0 pulse(0 {vdd} 5n 100p 100p {tref/2-100p} {tref})
rref_source ref_source ref 50
cref ref 0 20f
vcnt_source cnt_source 0 pulse(0 {vdd} 7n 100p 100p {tref/2-100p} {tref})
rcnt_source cnt_source cntclk 50
ccnt cntclk 0 20f

* Reset and host writes
* RATIO is written with 6 at 0.25 us and BAND with override and band 21 at 0.31 us.
* Every write holds we high across exactly one reference rising edge.
vrst rst_n 0 pwl(0 0 0.1u 0 0.1001u {vdd})
vinwin inwin 0 dc 0
vwe we 0 pwl(0 0 0.24u 0 0.2401u {vdd} 0.26u {vdd} 0.2601u 0 0.30u 0 0.3001u {vdd} 0.32u {vdd} 0.3201u 0)
va3 a3 0 dc 0
va2 a2 0 dc 0
va1 a1 0 pwl(0 0 0.28u 0 0.2801u {vdd})
va0 a0 0 pwl(0 {vdd} 0.28u {vdd} 0.2801u 0)
vd7 d7 0 pwl(0 0 0.28u 0 0.2801u {vdd})
vd6 d6 0 dc 0
vd5 d5 0 dc 0
vd4 d4 0 pwl(0 0 0.28u 0 0.2801u {vdd})
vd3 d3 0 dc 0
vd2 d2 0 dc {vdd}
vd1 d1 0 pwl(0 {vdd} 0.28u {vdd} 0.2801u 0)
vd0 d0 0 pwl(0 0 0.28u 0 0.2801u {vdd})

* Convert to logic levels
* The bridges and the logic would otherwise add 1 ns each.
aadc [ref cntclk inwin rst_n we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0]
+ [ref_d cntclk_d inwin_d rst_n_d we_d a3_d a2_d a1_d a0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] to_logic
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)

* Control logic
actrl [ref_d cntclk_d inwin_d rst_n_d we_d a3_d a2_d a1_d a0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [band4_d band3_d band2_d band1_d band0_d sel2_d sel1_d sel0_d cnt_sel_d hold_d pump_en_d
+  bias_en_d osc_en_d div_en_d lock_d lol_d cal_fail_d] ctrl
.model ctrl d_cosim(simulation="ctrl_cosim.so" delay=100p)

* Convert back to voltages
adac [band4_d band3_d band2_d band1_d band0_d sel2_d sel1_d sel0_d cnt_sel_d hold_d pump_en_d
+     bias_en_d osc_en_d div_en_d lock_d lol_d cal_fail_d]
+    [band4 band3 band2 band1 band0 sel2 sel1 sel0 cnt_sel hold pump_en
+     bias_en osc_en div_en lock lol cal_fail] to_volts
.model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.control
set num_threads=1
tran 50p 2u 0 50p
meas tran bias_on when v(bias_en)={0.9} rise=1
meas tran osc_on when v(osc_en)={0.9} rise=1
meas tran pump_on when v(pump_en)={0.9} rise=1
meas tran hold_off when v(hold)={0.9} fall=1
let band_word = (v(band4)*16 + v(band3)*8 + v(band2)*4 + v(band1)*2 + v(band0))/{vdd}
let ratio_word = (v(sel2)*4 + v(sel1)*2 + v(sel0))/{vdd}
meas tran final_band find band_word at=1.9u
meas tran final_ratio find ratio_word at=1.9u

* Report in nanoseconds
let bias_on_ns = bias_on*1e9
let osc_on_ns = osc_on*1e9
let pump_on_ns = pump_on*1e9
let hold_off_ns = hold_off*1e9
print bias_on_ns osc_on_ns pump_on_ns hold_off_ns final_band final_ratio
.endc
.end
