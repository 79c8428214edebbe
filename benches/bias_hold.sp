Bias start-up with the filter precharged through the hold switches

* Supplies, the bias and its mirror loads on their own sources for the power figures
vbias vdd_bias 0 {vdd}
vlogic vdd 0 {vdd}
vload vdd_load 0 {vdd}

* Drive enable and hold through kit buffers
* The enable source is low through the operating point, so the bias starts from its zero-current
* state and vmid, vctrl and the C1 node start at 0 V.
ven en_src 0 pulse(0 {vdd} 0 100p 100p 10u 20u)
ren en_src en_in 50
xen_buf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vhold hold_src 0 {vdd}
rhold hold_src hold_in 50
xhold_buf hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* Block under test
xbias vdd_bias 0 en ib_pump ib_v2i vmid bias
xfilter vdd 0 vctrl vmid hold filter

* Consumer diode loads
vm_pump load_pump ib_pump 0
xload_pump load_pump load_pump vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_v2i load_v2i ib_v2i 0
xload_v2i load_v2i load_v2i vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Use Gear integration because trap leaves a slowly decaying error in the kit devices'
* terminal currents after the enable edge, a few uA on the 20 uA mirrors for microseconds.
.option method=gear
.tran 0.5n 1.4u 0 1n

.control
set num_threads=1
run
meas tran vctrl_end find v(vctrl) at=1.36u
meas tran vmid_end find v(vmid) at=1.36u
meas tran ib_pump_end find i(vm_pump) at=1.36u
meas tran ib_v2i_end find i(vm_v2i) at=1.36u
meas tran ibias_avg avg i(vbias) from=1.2u to=1.36u
meas tran iload_avg avg i(vload) from=1.2u to=1.36u
meas tran ib_pump_rise when i(vm_pump)=18u rise=1
meas tran vctrl_400mv when v(vctrl)=0.4 rise=1
let vctrl_err_mv = abs(vctrl_end - vmid_end) * 1000
let vctrl_target_err_mv = abs(vctrl_end - 0.47 * v(vdd)[0]) * 1000
let vmid_v = vmid_end
let vmid_ratio = vmid_end / v(vdd)[0]
let ib_pump_ua = ib_pump_end * 1e6
let ib_v2i_ua = ib_v2i_end * 1e6
let bias_power_mw = -ibias_avg * v(vdd_bias)[0] * 1000
let mirror_load_power_mw = -iload_avg * v(vdd_load)[0] * 1000
let bias_off_ua = -i(vbias)[0] * 1e6
let bias_start_ns = ib_pump_rise * 1e9
let vctrl_400mv_ns = vctrl_400mv * 1e9
echo "vctrl_err_mv = $&vctrl_err_mv"
echo "vctrl_target_err_mv = $&vctrl_target_err_mv"
echo "vmid_v = $&vmid_v"
echo "vmid_ratio = $&vmid_ratio"
echo "ib_pump_ua = $&ib_pump_ua"
echo "ib_v2i_ua = $&ib_v2i_ua"
echo "bias_power_mw = $&bias_power_mw"
echo "mirror_load_power_mw = $&mirror_load_power_mw"
echo "bias_off_ua = $&bias_off_ua"
echo "bias_start_ns = $&bias_start_ns"
echo "vctrl_400mv_ns = $&vctrl_400mv_ns"
shell sh $ROOT/benches/cpu_seconds.sh bias_hold_cpu_s
.endc

.end
