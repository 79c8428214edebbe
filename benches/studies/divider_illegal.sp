Slarix divider start from illegal ring states

.param fin=800e6
.param edge=60p
.param stop_time=75n

* supplies
vsup vdd 0 {vdd}

* input clock through 100 ohm and two kit inverters for each divider, as the phase buffer's tap
vclock clock_source 0 pulse(0 {vdd} 1n {edge} {edge} {0.5/fin-edge} {1/fin})
rclock10 clock_source clock_in10 100
xclock10a clock_in10 0 0 vdd vdd clock_mid10 sky130_fd_sc_hd__inv_1
xclock10b clock_mid10 0 0 vdd vdd clk10 sky130_fd_sc_hd__inv_2
rclock12 clock_source clock_in12 100
xclock12a clock_in12 0 0 vdd vdd clock_mid12 sky130_fd_sc_hd__inv_1
xclock12b clock_mid12 0 0 vdd vdd clk12 sky130_fd_sc_hd__inv_2
rclock14 clock_source clock_in14 100
xclock14a clock_in14 0 0 vdd vdd clock_mid14 sky130_fd_sc_hd__inv_1
xclock14b clock_mid14 0 0 vdd vdd clk14 sky130_fd_sc_hd__inv_2

* en high and the ratios 10, 12 and 14 through kit buffers, as from the logic
vhigh high 0 {vdd}
vlow low 0 0
xen_drive high 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xlow_drive low 0 0 vdd vdd sel_low sky130_fd_sc_hd__buf_2
xhigh_drive high 0 0 vdd vdd sel_high sky130_fd_sc_hd__buf_2

xdut10 vdd 0 clk10 sel_low sel_low sel_low en sel_low divclk10 cntclk10 divider
xdut12 vdd 0 clk12 sel_low sel_high sel_low en sel_low divclk12 cntclk12 divider
xdut14 vdd 0 clk14 sel_low sel_low sel_high en sel_low divclk14 cntclk14 divider

* reference-buffer stand-in on divclk, counter flip-flop on cntclk
xload10 divclk10 0 0 vdd vdd divclk10_buffered sky130_fd_sc_hd__clkbuf_2
xload12 divclk12 0 0 vdd vdd divclk12_buffered sky130_fd_sc_hd__clkbuf_2
xload14 divclk14 0 0 vdd vdd divclk14_buffered sky130_fd_sc_hd__clkbuf_2
xcount10 cntclk10 0 0 0 vdd vdd counter10 sky130_fd_sc_hd__dfxtp_1
xcount12 cntclk12 0 0 0 vdd vdd counter12 sky130_fd_sc_hd__dfxtp_1
xcount14 cntclk14 0 0 0 vdd vdd counter14 sky130_fd_sc_hd__dfxtp_1

* estimated wire loads
cw_clk10 clk10 0 5f
cw_clk12 clk12 0 5f
cw_clk14 clk14 0 5f
cw_divclk10 divclk10 0 5f
cw_divclk12 divclk12 0 5f
cw_divclk14 divclk14 0 5f

* Start each divider running, its select latched and its ring in a loop that a plain
* Johnson ring never leaves: stages 1 to 8 at 10101010 for N = 10 and 14 (two-cycle loop)
* and 11001100 for N = 12 (four-cycle loop). A ring stage's state node is its inverse.
.ic v(xdut10.en_mid)={vdd} v(xdut10.en_midb)=0 v(xdut10.s_started)=0
+ v(xdut10.sel0_held)=0 v(xdut10.sel1_held)=0 v(xdut10.sel2_held)=0
+ v(xdut10.sel0_heldb)={vdd} v(xdut10.sel1_heldb)={vdd} v(xdut10.sel2_heldb)={vdd}
+ v(xdut10.state1)=0 v(xdut10.state2)={vdd} v(xdut10.state3)=0 v(xdut10.state4)={vdd}
+ v(xdut10.state5)=0 v(xdut10.state6)={vdd} v(xdut10.state7)=0 v(xdut10.state8)={vdd}
.ic v(xdut12.en_mid)={vdd} v(xdut12.en_midb)=0 v(xdut12.s_started)=0
+ v(xdut12.sel0_held)=0 v(xdut12.sel1_held)={vdd} v(xdut12.sel2_held)=0
+ v(xdut12.sel0_heldb)={vdd} v(xdut12.sel1_heldb)=0 v(xdut12.sel2_heldb)={vdd}
+ v(xdut12.state1)=0 v(xdut12.state2)=0 v(xdut12.state3)={vdd} v(xdut12.state4)={vdd}
+ v(xdut12.state5)=0 v(xdut12.state6)=0 v(xdut12.state7)={vdd} v(xdut12.state8)={vdd}
.ic v(xdut14.en_mid)={vdd} v(xdut14.en_midb)=0 v(xdut14.s_started)=0
+ v(xdut14.sel0_held)=0 v(xdut14.sel1_held)=0 v(xdut14.sel2_held)={vdd}
+ v(xdut14.sel0_heldb)={vdd} v(xdut14.sel1_heldb)={vdd} v(xdut14.sel2_heldb)=0
+ v(xdut14.state1)=0 v(xdut14.state2)={vdd} v(xdut14.state3)=0 v(xdut14.state4)={vdd}
+ v(xdut14.state5)=0 v(xdut14.state6)={vdd} v(xdut14.state7)=0 v(xdut14.state8)={vdd}

.csparam vhalf={vdd/2}
.csparam fin={fin}
.csparam stop_time={stop_time}

.control
set num_threads=1
let failures = 0
echo "running three dividers from illegal ring states"
tran 10p $&stop_time 0 20p

* Count the output edges, then read the last three full periods of each divider in input
* cycles. A ring left in its illegal loop gives periods of 1 to 7 input cycles.
foreach ratio 10 12 14
  let count = 0
  let searching = 1
  let times = vector(200) * 0
  while searching = 1
    let at = -1
    let k = count + 1
    meas tran at when v(divclk$ratio)=$&vhalf rise=$&k
    if at < 0
      let searching = 0
    else
      let times[count] = at
      let count = count + 1
      if count >= 200
        let searching = 0
      end
    end
  end
  echo "divclk edges at N = $ratio: $&count"
  if count < 4
    echo "too few divided edges at N = $ratio"
    let failures = failures + 1
  else
    let errors = 0
    let j = count - 3
    while j < count
      let cycles = (times[j] - times[j - 1]) * fin
      echo "period ending at edge $&j: $&cycles input cycles"
      if abs(cycles - $ratio) > 0.25
        let errors = errors + 1
      end
      let j = j + 1
    end
    let last_period = (times[count - 1] - times[count - 2]) * fin
    let first_good = 0
    let j = count - 1
    while j > 0
      if abs((times[j] - times[j - 1]) * fin - $ratio) > 0.25
        let first_good = times[j]
        let j = 0
      end
      let j = j - 1
    end
    let settled_ns = first_good * 1e9
    echo "period_n$ratio = $&last_period"
    echo "errors_n$ratio = $&errors"
    echo "settled_ns_n$ratio = $&settled_ns"
    let failures = failures + errors
  end
end

shell sh $ROOT/benches/cpu_seconds.sh divider_illegal_cpu_s
echo "ratio_errors = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
