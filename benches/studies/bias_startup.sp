Bias start-up on a slow supply ramp and restart after disable

* Ramp the supply over 10 us with enable following it
vbias vdd_bias 0 pwl(0 0 10u {vdd})
vlogic vdd 0 pwl(0 0 10u {vdd})

* Drive enable through a kit buffer, low from 12 us to 14 us
ven en_src 0 pwl(0 0 10u {vdd} 12u {vdd} 12.0001u 0 14u 0 14.0001u {vdd})
ren en_src en_in 50
xen_buf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Block under test
xbias vdd_bias 0 en ib_pump ib_v2i vmid bias

* Consumer diode loads
vm_pump load_pump ib_pump 0
xload_pump load_pump load_pump vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_v2i load_v2i ib_v2i 0
xload_v2i load_v2i load_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Stand in for the hold switch and filter capacitance on vmid
xvmid_load vmid 0 sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35

* Use Gear integration because trap leaves a slowly decaying error in the kit devices'
* terminal currents after the enable edge, a few uA on the 20 uA mirrors for microseconds.
.option method=gear
.tran 1n 16u 0 5n

.control
set num_threads=1
run
meas tran ib_pump_up find i(vm_pump) at=11.9u
meas tran ib_v2i_up find i(vm_v2i) at=11.9u
meas tran vmid_up find v(vmid) at=11.9u
meas tran ib_pump_again find i(vm_pump) at=16u
meas tran restart_at when i(vm_pump)=18u rise=1 td=14u
let ib_pump_powerup_ua = ib_pump_up * 1e6
let ib_v2i_powerup_ua = ib_v2i_up * 1e6
let vmid_powerup_v = vmid_up
let ib_pump_restart_ua = ib_pump_again * 1e6
let bias_restart_ns = (restart_at - 14u) * 1e9
echo "ib_pump_powerup_ua = $&ib_pump_powerup_ua"
echo "ib_v2i_powerup_ua = $&ib_v2i_powerup_ua"
echo "vmid_powerup_v = $&vmid_powerup_v"
echo "ib_pump_restart_ua = $&ib_pump_restart_ua"
echo "bias_restart_ns = $&bias_restart_ns"
.endc

.end
