Tail current start-up with hold asserted

* The bias is enabled at 0 with hold high, as the logic does from reset, and osc_en follows
* 64 reference cycles later. The first count window runs from 1.36 to 2.64 us, and the count
* follows the tail current averaged over it.

* Supplies
vbias vdd_bias 0 {vdd}
vosc vdd_osc 0 {vdd}
vlogic vdd 0 {vdd}

* Drive enables and hold through kit buffers
ven en_src 0 pulse(0 {vdd} 0 100p 100p 10u 20u)
ren en_src en_in 50
xen_buf en_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
vosc_en osc_src 0 pulse(0 {vdd} 1.28u 100p 100p 10u 20u)
rosc_en osc_src osc_in 50
xosc_buf osc_in 0 0 vdd vdd osc_en sky130_fd_sc_hd__buf_2
vhold hold_src 0 {vdd}
rhold hold_src hold_in 50
xhold_buf hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* Bias, filter and converter under test, vctrl held at vmid by the filter's hold switch
xbias vdd_bias 0 bias_en ib_pump ib_v2i vmid bias
xfilter vdd 0 vctrl vmid hold filter
xv2i vdd_osc 0 vctrl ib_v2i hold osc_en itail v2i

* Pump bias diode as the other consumer
xload_pump ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Ring's tail master as the load, with a sense source for the current. The ring's
* cells are left out, because an oscillating ring would cost far more steps than this
* start-up needs, but the four tails stay on the master's gate for their capacitance,
* with their drains at the supply.
vsense itail master 0
xmaster master_drain master 0 0 sky130_fd_pr__nfet_01v8 w=31 l=1 ad={31*0.29} as={31*0.29} pd={2*(31+0.29)} ps={2*(31+0.29)}
xcascode master vdd_osc master_drain 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xtail0 vdd_osc master 0 0 sky130_fd_pr__nfet_01v8 w=128 l=1 ad={128*0.29} as={128*0.29} pd={2*(128+0.29)} ps={2*(128+0.29)}
xtail1 vdd_osc master 0 0 sky130_fd_pr__nfet_01v8 w=128 l=1 ad={128*0.29} as={128*0.29} pd={2*(128+0.29)} ps={2*(128+0.29)}
xtail2 vdd_osc master 0 0 sky130_fd_pr__nfet_01v8 w=128 l=1 ad={128*0.29} as={128*0.29} pd={2*(128+0.29)} ps={2*(128+0.29)}
xtail3 vdd_osc master 0 0 sky130_fd_pr__nfet_01v8 w=128 l=1 ad={128*0.29} as={128*0.29} pd={2*(128+0.29)} ps={2*(128+0.29)}
cw_master master 0 9.7f

* Use Gear integration, as the bias bench does, against trap's slowly decaying terminal currents
.option method=gear
.tran 1n 5u 0 2n

.control
set num_threads=1
run
meas tran tail_window avg i(vsense) from=1.36u to=2.64u
meas tran tail_final find i(vsense) at=5u
let tail_final_ua = tail_final * 1e6
let tail_start_error_pct = abs(tail_window / tail_final - 1) * 100
echo "tail_final_ua = $&tail_final_ua"
echo "tail_start_error_pct = $&tail_start_error_pct"
shell sh $ROOT/benches/cpu_seconds.sh tail_startup_cpu_s
.endc
.end
