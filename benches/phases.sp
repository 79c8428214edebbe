Slarix phase spacing bench

* supplies, buffers on their own for their power
vsup vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vbuf vdd_buf 0 {vdd}

* bias, its pump output into a diode as the pump's input stage
xbias vdd 0 bias_en ib_pump ibias vmid bias
xpump_diode ib_pump ib_pump vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=1 m=2 ad={6.5*0.29} as={6.5*0.29} pd={2*(6.5+0.29)} ps={2*(6.5+0.29)}

* band word, enables and hold through 100 ohm and logic buffers
vband0 band0_source 0 dc 0
vband1 band1_source 0 dc 0
vband2 band2_source 0 dc 0
vband3 band3_source 0 dc 0
vband4 band4_source 0 dc 0
ven en_source 0 dc {vdd}
vbias_en bias_en_source 0 dc {vdd}
vhold hold_source 0 dc 0
rband0 band0_source band0_in 100
rband1 band1_source band1_in 100
rband2 band2_source band2_in 100
rband3 band3_source band3_in 100
rband4 band4_source band4_in 100
ren en_source en_in 100
rbias_en bias_en_source bias_en_in 100
rhold hold_source hold_in 100
xband0_buffer band0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xband1_buffer band1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xband2_buffer band2_in 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xband3_buffer band3_in 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2
xband4_buffer band4_in 0 0 vdd vdd band4 sky130_fd_sc_hd__buf_2
xen_buffer en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias_en_buffer bias_en_in 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xhold_buffer hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* control voltage from a source
vcontrol vctrl 0 dc 0.8

* converter and ring
xconverter vdd 0 vctrl ibias hold en itail v2i
xring vdd_ring 0 itail band0 band1 band2 band3 band4 p0 p1 p2 p3 p4 p5 p6 p7 ring

* phase buffers, buffer k takes nodes k and k+4
xpb0 vdd_buf 0 p0 p4 out0 tap0 phasebuf
xpb1 vdd_buf 0 p1 p5 out1 tap1 phasebuf
xpb2 vdd_buf 0 p2 p6 out2 tap2 phasebuf
xpb3 vdd_buf 0 p3 p7 out3 tap3 phasebuf
xpb4 vdd_buf 0 p4 p0 out4 tap4 phasebuf
xpb5 vdd_buf 0 p5 p1 out5 tap5 phasebuf
xpb6 vdd_buf 0 p6 p2 out6 tap6 phasebuf
xpb7 vdd_buf 0 p7 p3 out7 tap7 phasebuf

* spine load of 200 ohm and 60 fF in four sections
.subckt spine near
rseg1 near s1 sky130_fd_pr__res_generic_m3 w=0.3 l=299
rseg2 s1 s2 sky130_fd_pr__res_generic_m3 w=0.3 l=299
rseg3 s2 s3 sky130_fd_pr__res_generic_m3 w=0.3 l=299
rseg4 s3 s4 sky130_fd_pr__res_generic_m3 w=0.3 l=299
cw_s1 s1 0 15f
cw_s2 s2 0 15f
cw_s3 s3 0 15f
cw_s4 s4 0 15f
.ends spine
xspine0 out0 spine
xspine1 out1 spine
xspine2 out2 spine
xspine3 out3 spine
xspine4 out4 spine
xspine5 out5 spine
xspine6 out6 spine
xspine7 out7 spine

* divider clock input stand-in on buffer 0's tap
xclkn clkb tap0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xclkp clkb tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
cw_clkb clkb 0 1f

* Start the ring off its balanced point. The operating point holds these two
* nodes apart and the transient releases them.
.ic v(p0)=1.6 v(p4)=1.0

.option method=trap

.control
set num_threads=1

* read the supply
op
let supply_op = v(vdd)
set supply_value = $&supply_op
setplot const
let supply = $supply_value
let half = supply/2
let target = 800e6
echo "phases: bench at vdd = $&supply V, target $&target Hz"

* Find the band by bisection at vmid, as the band search does, then tune the
* control voltage by secant steps. Each trial runs 24 ns from the kicked start.
let band = 16
let step = 8
let control = 0.47*supply
let tries = 0
let tuned = 0
let best_error = 1
let best_control = control
let gain = 5e8
let last_frequency = 0
let last_control = 0
while tries < 11
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8) - 2*floor(band/16)
  let bit4 = floor(band/16)
  let level0 = bit0*supply
  let level1 = bit1*supply
  let level2 = bit2*supply
  let level3 = bit3*supply
  let level4 = bit4*supply
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  alter vband4 dc = $&level4
  alter vcontrol dc = $&control
  tran 20p 24n 0 20p
  let t_start = -1
  let t_end = -1
  meas tran t_start when v(p0)=v(p4) rise=5
  meas tran t_end when v(p0)=v(p4) rise=13
  set frequency_value = 0
  if t_start > 0
    if t_end > t_start
      let frequency = 8/(t_end - t_start)
      set frequency_value = $&frequency
    end
  end
  setplot const
  let frequency = $frequency_value
  echo "phases: band $&band, vctrl $&control V, ring at $&frequency Hz"
  if step >= 1
    if frequency < target
      let band = band + step
    else
      let band = band - step
    end
    let step = floor(step/2)
    if step < 1
      let step = 0
    end
  else
    let error = abs(frequency - target)/target
    if error < best_error
      let best_error = error
      let best_control = control
    end
    if error < 0.002
      let tries = 11
    else
      if last_frequency > 0
        if abs(control - last_control) > 1e-4
          let slope = (frequency - last_frequency)/(control - last_control)
          if slope > 1e7
            let gain = slope
          end
        end
      end
      let last_frequency = frequency
      let last_control = control
      let control = control + (target - frequency)/gain
      if control > 1.4
        let control = 1.4
      end
      if control < 0.35
        let control = 0.35
      end
    end
  end
  let tries = tries + 1
end

* accept the best trial within 2 % of the target
if best_error > 0.02
  echo "phases: the ring came no nearer than $&best_error of the target, no figures printed"
  quit 1
end
let control = best_control
alter vcontrol dc = $&control
echo "phases: running at band $&band, vctrl $&control V"

* run long enough for the input coupling to settle
set half_value = $&half
tran 6.25p 46n 0 6.25p

* take ten cycles of out0 after start-up
let half = $half_value
let first = 24
let cycles = 10
let spacing = vector(8)*0
let high = vector(8)*0
let missing = 0

let j = 0
while j < cycles
  let rank = first + j
  let tz = -1
  meas tran tz when v(out0)=$&half rise=$&rank
  if j = 0
    let tstart = tz
  end
  let tprev = tz
  let idx = 0
  foreach k 0 1 2 3 4 5 6 7
    let tf = -1
    meas tran tf when v(out$k)=$&half fall=1 td=$&tprev
    if tf <= tprev
      let missing = missing + 1
    end
    let high[idx] = high[idx] + tf - tprev
    let tn = -1
    if idx < 7
      let next = idx + 1
    else
      let next = 0
    end
    meas tran tn when v(out$&next)=$&half rise=1 td=$&tprev
    if tn <= tprev
      let missing = missing + 1
    end
    let spacing[idx] = spacing[idx] + tn - tprev
    let tprev = tn
    let idx = idx + 1
  end
  let j = j + 1
end
* same spacings at the ring nodes, from the crossings of each pair
let ring_spacing = vector(8)*0
let tprev = tstart
let j = 0
while j < cycles
  let idx = 0
  foreach k 1 2 3 4 5 6 7 0
    let other = idx + 5
    if other > 7
      let other = other - 8
    end
    let tn = -1
    meas tran tn when v(p$k)=v(p$&other) rise=1 td=$&tprev
    if tn <= tprev
      let missing = missing + 1
    end
    if j > 0
      let ring_spacing[idx] = ring_spacing[idx] + tn - tprev
    end
    if idx = 7
      if j = 0
        let tring = tn
      end
    end
    let tprev = tn
    let idx = idx + 1
  end
  let j = j + 1
end
let tring_end = tprev

let rank = first + cycles
let tz = -1
meas tran tz when v(out0)=$&half rise=$&rank
if tz <= tstart
  let missing = missing + 1
end

* figures
if missing > 0
  echo "phases: $&missing crossings not found, no figures printed"
  quit 1
end
let period_ps = (tz - tstart)/cycles*1e12
let spacing_ps = spacing/cycles*1e12
let duty = 100*high/cycles*1e12/period_ps
let spacing_error_ps = vecmax(abs(spacing_ps - period_ps/8))
let ring_period_ps = (tring_end - tring)/(cycles - 1)*1e12
let ring_spacing_error_ps = vecmax(abs(ring_spacing/(cycles - 1)*1e12 - ring_period_ps/8))
let duty_pct = 50 + vecmax(duty - 50)
if vecmax(50 - duty) > vecmax(duty - 50)
  let duty_pct = 50 - vecmax(50 - duty)
end
meas tran ibuf avg i(vbuf) from=$&tstart to=$&tz
let phasebuf_power_mw = -ibuf*half*2/8*1e3
let frequency_mhz = 1e6/period_ps
let spacing0_ps = spacing_ps[0]
let spacing1_ps = spacing_ps[1]
let spacing2_ps = spacing_ps[2]
let spacing3_ps = spacing_ps[3]
let spacing4_ps = spacing_ps[4]
let spacing5_ps = spacing_ps[5]
let spacing6_ps = spacing_ps[6]
let spacing7_ps = spacing_ps[7]
print frequency_mhz period_ps
print spacing0_ps
print spacing1_ps
print spacing2_ps
print spacing3_ps
print spacing4_ps
print spacing5_ps
print spacing6_ps
print spacing7_ps
print spacing_error_ps ring_spacing_error_ps duty_pct phasebuf_power_mw
.endc

.end
