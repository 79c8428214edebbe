Slarix loop closure bench

.param fin=800e6
.param clock_edge=60p
.param ref_edge=200p
.param period=20n
.param first_edge=5n
* Reference edges from edge 2 on come this much late, as a ring that drifted fast over the
* closing cycle would see them. It puts the first divided edge ahead of the reference.
.param late=5.5n

* supplies
vsup vdd 0 {vdd}

* 800 MHz clock through 100 ohm and two kit inverters, as the tap of phase buffer 0
* It starts a few cycles before the release, because the divider needs a running clock only
* when en rises, and a clock over the whole hold cost a sixth of the run.
vclock clock_source 0 pulse(0 {vdd} {first_edge+period-6n} {clock_edge} {clock_edge} {0.5/fin-clock_edge} {1/fin})
rclock clock_source clock_in 100
xclock1 clock_in 0 0 vdd vdd clock_mid sky130_fd_sc_hd__inv_1
xclock2 clock_mid 0 0 vdd vdd tap sky130_fd_sc_hd__inv_2

* 50 MHz reference through 100 ohm
vref ref_source 0 pwl(0 0
+ {first_edge} 0 {first_edge+ref_edge} {vdd} {first_edge+period/2} {vdd} {first_edge+period/2+ref_edge} 0
+ {first_edge+period} 0 {first_edge+period+ref_edge} {vdd} {first_edge+1.5*period} {vdd} {first_edge+1.5*period+ref_edge} 0
+ {first_edge+2*period+late} 0 {first_edge+2*period+late+ref_edge} {vdd} {first_edge+2.5*period+late} {vdd} {first_edge+2.5*period+late+ref_edge} 0
+ {first_edge+3*period+late} 0 {first_edge+3*period+late+ref_edge} {vdd} {first_edge+3.5*period+late} {vdd} {first_edge+3.5*period+late+ref_edge} 0)
rref ref_source ref_in 100

* logic: clock input, the div_en flip-flop and its output driver
* The flip-flop holds div_en low from reset and takes the sequencer's high on reference
* edge 1, as the logic does when it leaves the closing state.
vlogic_reset logic_reset 0 pwl(0 0 2n 0 {2n+ref_edge} {vdd})
vnext_state next_state 0 pwl(0 0 {first_edge+5n} 0 {first_edge+5n+ref_edge} {vdd})
xlogic_clock refclk 0 0 vdd vdd logic_clock sky130_fd_sc_hd__clkbuf_16
xdiv_en_state logic_clock next_state logic_reset 0 0 vdd vdd div_en sky130_fd_sc_hd__dfrtp_1
xdrv_de div_en 0 0 vdd vdd div_en_d sky130_fd_sc_hd__buf_2

* ratio 16 and the counter clock select from the logic's drivers
vsel_low sel_low 0 0
vsel_high sel_high 0 {vdd}
xdrv_s0 sel_low 0 0 vdd vdd sel0_d sky130_fd_sc_hd__buf_2
xdrv_s1 sel_high 0 0 vdd vdd sel1_d sky130_fd_sc_hd__buf_2
xdrv_s2 sel_high 0 0 vdd vdd sel2_d sky130_fd_sc_hd__buf_2
xdrv_cs sel_low 0 0 vdd vdd cnt_sel_d sky130_fd_sc_hd__buf_2

* blocks, wired as in the top netlist
xrefbuf vdd 0 ref_in refclk refbuf
xdivbuf vdd 0 divclk divclk_b refbuf
xmatch_clock divclk_b 0 0 vdd vdd match_clock sky130_fd_sc_hd__clkbuf_16
xpfd vdd 0 refclk divclk_b div_en_d up upb dn dnb inwin pfd
xdiv vdd 0 tap sel0_d sel1_d sel2_d div_en_d cnt_sel_d divclk cntclk divider

* pump switch stand-in, two inv_2 inputs on every detector output
xload_up1 up 0 0 vdd vdd load_up1 sky130_fd_sc_hd__inv_2
xload_up2 up 0 0 vdd vdd load_up2 sky130_fd_sc_hd__inv_2
xload_upb1 upb 0 0 vdd vdd load_upb1 sky130_fd_sc_hd__inv_2
xload_upb2 upb 0 0 vdd vdd load_upb2 sky130_fd_sc_hd__inv_2
xload_dn1 dn 0 0 vdd vdd load_dn1 sky130_fd_sc_hd__inv_2
xload_dn2 dn 0 0 vdd vdd load_dn2 sky130_fd_sc_hd__inv_2
xload_dnb1 dnb 0 0 vdd vdd load_dnb1 sky130_fd_sc_hd__inv_2
xload_dnb2 dnb 0 0 vdd vdd load_dnb2 sky130_fd_sc_hd__inv_2

* logic inputs on the lock window and the counter clock
xload_inwin inwin 0 0 vdd vdd inwin_logic sky130_fd_sc_hd__buf_1
xload_cntclk cntclk 0 0 0 vdd vdd counter_bit sky130_fd_sc_hd__dfxtp_1

* estimated wire loads
cw_tap tap 0 5f
cw_refclk refclk 0 10f
cw_divclk_b divclk_b 0 10f
cw_divclk divclk 0 5f
cw_div_en_d div_en_d 0 10f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_inwin inwin 0 5f
cw_cntclk cntclk 0 5f

* Give every node a trace of capacitance, because the kit cells carry no junction areas.
* KLU and device bypass take about a third off the run's CPU.
.options cshunt=1e-17 klu bypass=1

.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam fin={fin}

.control
set num_threads=1
let failures = 0
echo "running the closure, div_en released on reference edge 1"
tran 10p 74n 0 100p

* release of the divider and the detector, and the first edges after it
let released = -1
let first_divided = -1
let first_reference = -1
let second_reference = -1
meas tran released when v(div_en_d)=$&vhalf rise=1
let after = released + 0.1n
meas tran first_divided when v(divclk_b)=$&vhalf rise=1 td=$&after
meas tran first_reference when v(refclk)=$&vhalf rise=1 td=$&after
meas tran second_reference when v(refclk)=$&vhalf rise=2 td=$&after
if (released lt 0) or (first_divided lt 0) or (first_reference lt 0) or (second_reference lt 0)
  echo "measure failed on the clock edges"
  let failures = failures + 1
  quit 1
end
let lead_ns = (first_reference - first_divided) * 1e9
echo "lead_ns = $&lead_ns"
if lead_ns lt 0.5
  echo "the first divided edge does not lead the reference by 0.5 ns, so the case is not set up"
  let failures = failures + 1
end

* Pump commands over the first pairing and the reference cycle after it. The second window
* ends 2 ns after the next reference edge, where the pulses of that pairing are over.
let first_end = first_reference + 5n
let second_end = second_reference + 2n
let dn_first = -1
let up_first = -1
let up_second = -1
let dn_second = -1
meas tran dn_first integ v(dn) from=$&released to=$&first_end
meas tran up_first integ v(up) from=$&released to=$&first_end
meas tran dn_second integ v(dn) from=$&first_end to=$&second_end
meas tran up_second integ v(up) from=$&first_end to=$&second_end
if (dn_first lt 0) or (up_first lt 0) or (dn_second lt 0) or (up_second lt 0)
  echo "measure failed on the pump commands"
  let failures = failures + 1
  quit 1
end
let first_dn_ns = dn_first / vsupply * 1e9
let first_up_ns = up_first / vsupply * 1e9
let second_dn_ns = dn_second / vsupply * 1e9
let second_up_ns = up_second / vsupply * 1e9
let first_net_ns = first_dn_ns - first_up_ns
let first_pulse_dn = first_net_ns gt 0
let first_net_error_ps = abs(first_net_ns - lead_ns) * 1000
let longest_up_ns = first_up_ns * (first_up_ns ge second_up_ns) + second_up_ns * (first_up_ns lt second_up_ns)
echo "first_dn_ns = $&first_dn_ns"
echo "first_up_ns = $&first_up_ns"
echo "first_net_ns = $&first_net_ns"
echo "first_pulse_dn = $&first_pulse_dn"
echo "first_net_error_ps = $&first_net_error_ps"
echo "second_dn_ns = $&second_dn_ns"
echo "second_up_ns = $&second_up_ns"
echo "longest_up_ns = $&longest_up_ns"

* divider start, in input cycles from the release
let start_cycles = (first_divided - released) * fin
echo "divider_start_cycles = $&start_cycles"

shell sh $ROOT/benches/cpu_seconds.sh closure_cpu_s
echo "measure_failures = $&failures"
if failures gt 0
  quit 1
end
quit 0
.endc

.end
