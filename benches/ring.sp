Slarix ring bench

* supplies, ring and converter on their own for their power
vsup vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vconv vdd_conv 0 {vdd}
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
xconverter vdd_conv 0 vctrl ibias hold en itail v2i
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

* divider input stand-in on buffer 0's tap
xclkn clkb tap0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xclkp clkb tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* Start the ring off its balanced point. The operating point holds these two
* nodes apart and the transient releases them.
.ic v(p0)=1.6 v(p4)=1.0

.option method=trap

.control
set num_threads=1

* read the supply and set the control points
op
let supply_op = v(vdd)
set supply_value = $&supply_op
setplot const
let supply = $supply_value
let vmid = 0.47*supply
let vlow = 0.40
let vhigh = 1.30
let nbands = 32
let f_low = vector(32)*0
let f_mid = vector(32)*0
let f_high = vector(32)*0
let index = vector(32)
let failed = 0
echo "ring bench at vdd = $&supply V, vmid = $&vmid V"

* Sweep the bands from the fastest down. Each point runs about 21 periods of a
* bound taken from the band above, measures rises 8 to 18, and runs once more at
* twice the length if the ring is slower than the bound.
let band = 31
let period_bound = 1/300e6
while band >= 0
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

  let point = 0
  while point < 3
    setplot const
    if point eq 0
      let control = vlow
      let bound = period_bound*1.15
    end
    if point eq 1
      let control = vmid
      let bound = period_low*1.05
    end
    if point eq 2
      let control = vhigh
      let bound = period_low*1.05
    end
    alter vcontrol dc = $&control

    * simulate, and again at twice the length if the ring is slower than the bound
    let attempt = 0
    let found = 0
    set found_value = 0
    set frequency_value = 0
    while attempt < 2
      setplot const
      let stop_time = 21*bound*(1 + attempt)
      let step_time = bound/50
      tran $&step_time $&stop_time 0 $&step_time
      let t_start = -1
      let t_end = -1
      meas tran t_start when v(p0)=v(p4) rise=8
      meas tran t_end when v(p0)=v(p4) rise=18
      if t_end > t_start
        if t_start > 0
          let frequency = 10/(t_end - t_start)
          set frequency_value = $&frequency
          set found_value = 1
        end
      end
      setplot const
      let found = $found_value
      let frequency = $frequency_value
      if found eq 1
        let attempt = 2
      else
        let attempt = attempt + 1
      end
    end
    setplot const
    if found eq 0
      echo "no oscillation measured in band $&band at vctrl = $&control V"
      let failed = 1
      let frequency = 0
    end
    if point eq 0
      let period_low = 1/frequency
      let period_bound = 1/frequency
      let f_low = f_low + (index eq band)*frequency/1e6
    end
    if point eq 1
      let f_mid = f_mid + (index eq band)*frequency/1e6
    end
    if point eq 2
      let f_high = f_high + (index eq band)*frequency/1e6
    end
    let point = point + 1
  end
  let shown_low = f_low[band]
  let shown_mid = f_mid[band]
  let shown_high = f_high[band]
  echo "band $&band at 0.40, vmid and 1.30 V: $&shown_low $&shown_mid $&shown_high MHz"
  let band = band - 1
end

* widest stretch of 500 to 800 MHz that no band reaches
setplot const
let gap = 0
let edge = 500
while edge < 800
  let reach = maximum((f_low le edge)*f_high)
  if reach > edge
    let edge = reach
  else
    let next = minimum(f_low + (f_low le edge)*1e9)
    if next > 800
      let next = 800
    end
    if next - edge > gap
      let gap = next - edge
    end
    let edge = next
  end
end

* tuning of each band in steps to its upper neighbour, band 31 to its lower
let tuning = 1e9
let above = 1e9
let below = 1e9
let band = 0
while band < 32
  if band < 31
    let step_up = f_mid[band + 1] - f_mid[band]
  else
    let step_up = f_mid[31] - f_mid[30]
  end
  if band > 0
    let step_down = f_mid[band] - f_mid[band - 1]
  else
    let step_down = f_mid[1] - f_mid[0]
  end
  let range = (f_high[band] - f_low[band])/step_up
  if range < tuning
    let tuning = range
  end
  let reach_up = (f_high[band] - f_mid[band])/step_up
  if reach_up < above
    let above = reach_up
  end
  let reach_down = (f_mid[band] - f_low[band])/step_down
  if reach_down < below
    let below = reach_down
  end
  let band = band + 1
end

* band nearest 800 MHz at vmid
let nearest = minimum(abs(f_mid - 800))
let preset = 0
let band = 0
while band < 32
  if abs(f_mid[band] - 800) eq nearest
    let preset = band
  end
  let band = band + 1
end
let bit0 = preset - 2*floor(preset/2)
let bit1 = floor(preset/2) - 2*floor(preset/4)
let bit2 = floor(preset/4) - 2*floor(preset/8)
let bit3 = floor(preset/8) - 2*floor(preset/16)
let bit4 = floor(preset/16)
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
echo "measuring the gain of band $&preset"

* frequency 0.1 V either side of vmid, and the power at vmid
let bound = 1.05e-6/f_low[preset]
let stop_time = 21*bound
let step_time = bound/50
let f_minus = 0
let f_plus = 0
let point = 0
while point < 3
  setplot const
  let control = vmid + 0.1*(point - 1)
  alter vcontrol dc = $&control
  tran $&step_time $&stop_time 0 $&step_time
  let t_start = -1
  let t_end = -1
  meas tran t_start when v(p0)=v(p4) rise=8
  meas tran t_end when v(p0)=v(p4) rise=18
  set frequency_value = 0
  set ring_value = 0
  set conv_value = 0
  if t_start > 0
    if t_end > t_start
      let frequency = 10/(t_end - t_start)
      set frequency_value = $&frequency
      meas tran ring_supply avg i(vring) from=$&t_start to=$&t_end
      meas tran conv_supply avg i(vconv) from=$&t_start to=$&t_end
      let ring_mw = -ring_supply*$supply_value*1e3
      let conv_mw = -conv_supply*$supply_value*1e3
      set ring_value = $&ring_mw
      set conv_value = $&conv_mw
    end
  end
  setplot const
  let frequency = $frequency_value
  let ring_mw = $ring_value
  let conv_mw = $conv_value
  if point eq 0
    let f_minus = frequency/1e6
  end
  if point eq 1
    let ring_power = ring_mw
    let conv_power = conv_mw
  end
  if point eq 2
    let f_plus = frequency/1e6
  end
  let point = point + 1
end
if f_minus eq 0
  let failed = 1
end
if f_plus eq 0
  let failed = 1
end
let kvco = (f_plus - f_minus)/0.2

* figures
let f_low_mhz = minimum(f_low)
let f_high_mhz = maximum(f_high)
let f_band0_vmid_mhz = f_mid[0]
let f_band31_vmid_mhz = f_mid[31]
let preset_low = f_low[preset]
let preset_mid = f_mid[preset]
let preset_high = f_high[preset]
if failed eq 0
  echo "f_low_mhz = $&f_low_mhz"
  echo "f_high_mhz = $&f_high_mhz"
  echo "gap_mhz = $&gap"
  echo "tuning_steps = $&tuning"
  echo "reach_above_steps = $&above"
  echo "reach_below_steps = $&below"
  echo "f_band0_vmid_mhz = $&f_band0_vmid_mhz"
  echo "f_band31_vmid_mhz = $&f_band31_vmid_mhz"
  echo "preset_band = $&preset"
  echo "preset_f_low_mhz = $&preset_low"
  echo "preset_f_vmid_mhz = $&preset_mid"
  echo "preset_f_high_mhz = $&preset_high"
  echo "kvco_mhz_per_v = $&kvco"
  echo "ring_power_mw = $&ring_power"
  echo "converter_power_mw = $&conv_power"
else
  echo "ring bench failed, no figures printed"
end
quit
.endc

.end
