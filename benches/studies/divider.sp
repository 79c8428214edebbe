Slarix divider bench

.param fin=800e6
.param period={1/fin}
.param edge=60p
.param periods_per_segment=5
.param first_edge=2n
.param en_time={first_edge+20.25*period}
* Select steps 0 to 6, each held for a fixed number of output periods, then the monitor.
.param bound1={en_time+(periods_per_segment+1)*10*period+0.3*period}
.param bound2={bound1+periods_per_segment*11*period}
.param bound3={bound2+periods_per_segment*12*period}
.param bound4={bound3+periods_per_segment*13*period}
.param bound5={bound4+periods_per_segment*14*period}
.param bound6={bound5+periods_per_segment*15*period}
.param bound7={bound6+periods_per_segment*16*period}
.param stop_time={bound7+60*period}

* supplies
vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}

* input clock through 100 ohm and two kit inverters, as the phase buffer's tap
vclock clock_source 0 pulse(0 {vdd} {first_edge} {edge} {edge} {period/2-edge} {period})
rclock clock_source clock_in 100
xclock1 clock_in 0 0 vdd vdd clock_mid sky130_fd_sc_hd__inv_1
xclock2 clock_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* control inputs through kit buffers, as from the logic
ven en_source 0 pwl(0 0 {en_time} 0 {en_time+100p} {vdd})
vsel0 sel0_source 0 pwl(0 0 {bound1} 0 {bound1+100p} {vdd} {bound2} {vdd} {bound2+100p} 0 {bound3} 0 {bound3+100p} {vdd}
+ {bound4} {vdd} {bound4+100p} 0 {bound5} 0 {bound5+100p} {vdd} {bound6} {vdd} {bound6+100p} 0)
vsel1 sel1_source 0 pwl(0 0 {bound2} 0 {bound2+100p} {vdd} {bound4} {vdd} {bound4+100p} 0 {bound6} 0 {bound6+100p} {vdd})
vsel2 sel2_source 0 pwl(0 0 {bound4} 0 {bound4+100p} {vdd})
vcount count_source 0 pwl(0 0 {bound7} 0 {bound7+100p} {vdd})
xen_drive en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xsel0_drive sel0_source 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
xsel1_drive sel1_source 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
xsel2_drive sel2_source 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
xcount_drive count_source 0 0 vdd vdd cnt_sel sky130_fd_sc_hd__buf_2

xdut vdd_div 0 clk sel0 sel1 sel2 en cnt_sel divclk cntclk divider

* reference-buffer stand-in on divclk, counter flip-flop on cntclk
xdivclk_load divclk 0 0 vdd vdd divclk_buffered sky130_fd_sc_hd__clkbuf_2
xcntclk_load cntclk 0 0 0 vdd vdd counter_bit sky130_fd_sc_hd__dfxtp_1

* estimated wire loads
cw_clk clk 0 5f
cw_divclk divclk 0 5f
cw_cntclk cntclk 0 5f

.csparam vsupply={vdd}

.control
set num_threads=1
let failures = 0
let fmax = 0
let sweep_open = 1
let vh = vsupply / 2
let ratio_of_sel = vector(7) * 0
let ratios = vector(7) + 10

* The first frequency is the full run. The rest are the coarse sweep, which
* stops at the first frequency where any ratio is wrong. It ends at 2 GHz,
* twice the fastest ring, because the fast corner's run at 2.5 GHz stopped on
* a time step too small.
foreach fmhz 800 300 1000 1250 1500 1750 2000
  if $fmhz = 800
    let full = 1
  else
    let full = 0
  end
  if (full = 0) & (sweep_open = 0)
    continue
  end
  echo "running $fmhz MHz"
  let fhz = $fmhz * 1e6
  alterparam fin = $&fhz
  if full = 1
    alterparam periods_per_segment = 5
  else
    alterparam periods_per_segment = 3
  end
  reset
  let fin = $fmhz * 1e6
  let period = 1 / fin
  let step = period / 50
  let pps = 5
  if full = 0
    let pps = 3
  end
  let en_time = 2n + 20.25 * period
  let bounds = vector(8)
  let bounds[0] = en_time
  let bounds[1] = en_time + (pps + 1) * 10 * period + 0.3 * period
  let j = 2
  while j < 8
    let bounds[j] = bounds[j - 1] + pps * (9 + j) * period
    let j = j + 1
  end
  let stop_time = bounds[7] + 60 * period
  if full = 0
    let stop_time = bounds[7] + period
  end
  tran $&step $&stop_time 0 $&step

  * a run that stopped early counts as a failure, not as a wrong ratio
  let end_time = time[length(time) - 1]
  if end_time < stop_time - step
    echo "the $fmhz MHz run stopped at $&end_time s"
    let failures = failures + 1
    let sweep_open = 0
    continue
  end

  * clock rising samples at the divider input
  let npts = length(time)
  let clock_high = v(clk) gt vh
  let clock_rise = clock_high[1, npts - 1] gt clock_high[0, npts - 2]
  let sample_time = time[1, npts - 1]

  * divclk rising edges, until the monitor takes over
  let edges = vector(80) * 0
  let nedges = 0
  let k = 1
  let searching = 1
  while searching = 1
    let edge_time = -1
    meas tran edge_time when v(divclk)=$&vh rise=$&k
    if (edge_time < 0) | (edge_time > bounds[7])
      let searching = 0
    else
      let edges[nedges] = edge_time
      let nedges = nedges + 1
      let k = k + 1
      if nedges >= 80
        let searching = 0
      end
    end
  end
  if nedges < 7 * pps - 1
    echo "only $&nedges divclk edges at $fmhz MHz"
    let errors = 7
  else

    * input edges in every full output period of each select segment, first one skipped
    let errors = 0
    let seg = 0
    while seg < 7
      let seen = 0
      let kk = 0
      while kk < nedges - 1
        if (edges[kk] > bounds[seg]) & (edges[kk + 1] <= bounds[seg + 1])
          let seen = seen + 1
          if seen > 1
            let window = (sample_time gt edges[kk]) and (sample_time le edges[kk + 1])
            let counted = mean(clock_rise * window) * length(clock_rise)
            let ratio_of_sel[seg] = counted
            if abs(counted - 10 - seg) > 0.5
              let errors = errors + 1
              echo "select $&seg gave a period of $&counted input cycles"
            end
          end
        end
        let kk = kk + 1
      end
      if seen < 2
        echo "no full period for select $&seg at $fmhz MHz"
        let errors = errors + 1
      end
      let seg = seg + 1
    end
  end
  echo "errors at $fmhz MHz: $&errors"

  if full = 1
    let failures = failures + errors
    let ratio_10 = ratio_of_sel[0]
    let ratio_11 = ratio_of_sel[1]
    let ratio_12 = ratio_of_sel[2]
    let ratio_13 = ratio_of_sel[3]
    let ratio_14 = ratio_of_sel[4]
    let ratio_15 = ratio_of_sel[5]
    let ratio_16 = ratio_of_sel[6]
    print ratio_10
    print ratio_11
    print ratio_12
    print ratio_13
    print ratio_14
    print ratio_15
    print ratio_16
    let ratio_errors_800mhz = errors
    print ratio_errors_800mhz

    * latency from en to the first divclk edge
    let en_cross = -1
    meas tran en_cross when v(en)=$&vh rise=1
    let window = (sample_time gt en_cross) and (sample_time le edges[0])
    let latency_edges = mean(clock_rise * window) * length(clock_rise)
    let latency_ns = (edges[0] - en_cross) * 1e9
    print latency_ns
    print latency_edges

    * launching clock edge to divclk
    let launch = -1
    let launch_edge = latency_edges
    meas tran launch when v(clk)=$&vh rise=$&launch_edge td=$&en_cross
    let clock_to_divclk_ps = (edges[0] - launch) * 1e12
    print clock_to_divclk_ps

    * duty cycle in the last full period of each select
    let duty_min_pct = 100
    let duty_max_pct = 0
    let kk = 0
    while kk < nedges - 1
      let seg = 0
      while seg < 7
        if (edges[kk] > bounds[seg]) & (edges[kk + 1] <= bounds[seg + 1])
          let fall_time = -1
          let from_time = edges[kk]
          meas tran fall_time when v(divclk)=$&vh fall=1 td=$&from_time
          let duty = 100 * (fall_time - edges[kk]) / (edges[kk + 1] - edges[kk])
          if duty < duty_min_pct
            let duty_min_pct = duty
          end
          if duty > duty_max_pct
            let duty_max_pct = duty
          end
        end
        let seg = seg + 1
      end
      let kk = kk + 1
    end
    print duty_min_pct
    print duty_max_pct

    * cntclk follows divclk with cnt_sel low
    let cnt_first = -1
    let cnt_second = -1
    let from_time = edges[3] - period / 2
    meas tran cnt_first when v(cntclk)=$&vh rise=1 td=$&from_time
    meas tran cnt_second when v(cntclk)=$&vh rise=2 td=$&from_time
    let window = (sample_time gt cnt_first) and (sample_time le cnt_second)
    let cnt_ratio = mean(clock_rise * window) * length(clock_rise)
    print cnt_ratio

    * monitor prescaler through cntclk
    let mon_first = -1
    let mon_last = -1
    let from_time = bounds[7] + 12 * period
    meas tran mon_first when v(cntclk)=$&vh rise=1 td=$&from_time
    meas tran mon_last when v(cntclk)=$&vh rise=4 td=$&from_time
    let window = (sample_time gt mon_first) and (sample_time le mon_last)
    let mon_ratio = mean(clock_rise * window) * length(clock_rise) / 3
    print mon_ratio

    * divider supply power with select 0
    let divider_power = -vsupply * i(vdiv)
    let p_from = edges[0]
    let p_to = bounds[1]
    meas tran power_w avg divider_power from=$&p_from to=$&p_to
    let divider_power_mw = power_w * 1e3
    print divider_power_mw

    if (en_cross < 0) | (launch < 0) | (cnt_first < 0) | (cnt_second < 0) | (mon_first < 0) | (mon_last < 0)
      echo "a measurement failed in the 800 MHz run"
      let failures = failures + 1
    end
  else
    if errors = 0
      let fmax = fin / 1e6
    else
      let sweep_open = 0
    end
    if ($fmhz = 300) & (errors > 0)
      let sweep_open = 0
      let fmax = 0
    end
    if $fmhz = 300
      let ratio_errors_300mhz = errors
      print ratio_errors_300mhz
    end
  end
end

let f_max_mhz = fmax
print f_max_mhz
if sweep_open = 1
  echo "the sweep ended without a failure, so f_max_mhz is only a lower bound"
end
print failures
.endc

.end
