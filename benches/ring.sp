Slarix ring bench

* supplies, ring and converter on their own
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
vhold hold_source 0 dc {vdd}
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

* Hold the converter, which shorts its gate-filter resistor. The fixed tail current then
* settles in nanoseconds, where the 80 kHz filter would take microseconds.
xconverter vdd_conv 0 vctrl ibias hold en itail v2i
xring vdd_ring 0 itail band0 band1 band2 band3 band4 p0 p1 p2 p3 p4 p5 p6 p7 ring

* phase buffers, buffer k takes nodes k and k+4
xpb0 vdd_buf 0 p0 p4 out0 tap0 en phasebuf
xpb1 vdd_buf 0 p1 p5 out1 tap1 en phasebuf
xpb2 vdd_buf 0 p2 p6 out2 tap2 en phasebuf
xpb3 vdd_buf 0 p3 p7 out3 tap3 en phasebuf
xpb4 vdd_buf 0 p4 p0 out4 tap4 en phasebuf
xpb5 vdd_buf 0 p5 p1 out5 tap5 en phasebuf
xpb6 vdd_buf 0 p6 p2 out6 tap6 en phasebuf
xpb7 vdd_buf 0 p7 p3 out7 tap7 en phasebuf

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

* temperature, read by the control section for the step cap
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

* Start the ring off its balanced point. The operating point holds these two
* nodes apart and the transient releases them.
.ic v(p0)=1.6 v(p4)=1.0

* Loosen abstol and vntol from 1 pA and 1 uV to 100 pA and 10 uV. At ff_cold that cut a
* band's CPU time by a quarter and moved its frequencies by under 0.01 %.
.option method=trap klu trtol=20 abstol=1e-10 vntol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* read the supply and temperature
op
let supply_op = v(vdd)
let temperature_op = v(temperature)
set supply_value = $&supply_op
set temperature_value = $&temperature_op
setplot const
let supply = $supply_value
let celsius = $temperature_value
let vmid = 0.47*supply
echo "ring bench at vdd = $&supply V, $&celsius C, vmid = $&vmid V"

* keep only the vectors that the figures use
save v(p0) v(p4) i(vring) v(xring.xcell0.tail) @m.xring.xmaster.msky130_fd_pr__nfet_01v8[id]

* A point's step is its period bound over step_periods, at most step_cap. Below 0 C
* the bound is over 130: with the bound over 50 and a 15 ps cap the ff_cold run read
* band 31 up to 0.36 % low against a run with 5 ps steps, and with the bound over 130
* it read every frequency within 0.031 %. The cap was 10 ps while the phase buffers'
* L 0.15 nfets failed Newton on longer steps at -40 C. With their nfets at L 0.18 a
* 20 ps cap read every figure within 0.03 % of the 10 ps cap at ff_cold and took 735 s
* of CPU against 832 s; the bound over 50 with 20 ps took 632 s and read band 31
* 0.3 % low (signoff sim, schematic, 2026-12-21).
let step_cap = 1
let step_periods = 50
if celsius < 0
  let step_cap = 20e-12
  let step_periods = 130
end

* Sweep the bands from the fastest down and, in each band, vctrl from 1.30 V down
* to 0.40 V. A point runs 8.5 periods of a bound taken from the point before it,
* stretched by 1.3 after the 1.30 V point and by 1.15 after vmid, and is repeated
* at twice the length, up to twice, until the waveform holds seven rising
* crossings. Every point starts from its own operating point, because the
* converter's mirror takes tens of nanoseconds to follow a step of vctrl.
* slarix-ring takes the frequencies from the written waveforms.
let band = 31
let period_bound = 1/1.3e9
let failed = 0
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

  let point = 2
  while point >= 0
    setplot const
    let control = 0.40
    if point eq 1
      let control = vmid
    end
    if point eq 2
      let control = 1.30
    end
    alter vcontrol dc = $&control

    let attempt = 0
    set seventh_value = -1
    while attempt < 3
      setplot const
      let stop_time = 8.5*period_bound*2^attempt
      let step_time = period_bound/step_periods
      if step_time > step_cap
        let step_time = step_cap
      end
      tran $&step_time $&stop_time 0 $&step_time
      let t_seventh = -1
      let t_second = -1
      meas tran t_second when v(p0)=v(p4) rise=2
      meas tran t_seventh when v(p0)=v(p4) rise=7
      if t_seventh > 0
        let band_file = band
        let point_file = point
        set data_name = ring_{$&band_file}_{$&point_file}.dat
        wrdata $data_name v(p0) v(p4) i(vring) v(xring.xcell0.tail) @m.xring.xmaster.msky130_fd_pr__nfet_01v8[id]
        let bound_next = (t_seventh - t_second)/5
        set bound_value = $&bound_next
        set seventh_value = $&t_seventh
        let attempt = 3
      else
        setplot const
        let attempt = attempt + 1
      end
      destroy all
    end
    setplot const
    if $seventh_value < 0
      echo "no oscillation found in band $&band at vctrl = $&control V"
      let failed = failed + 1
    else
      let period_bound = $bound_value
      if point eq 2
        let period_bound = 1.3*$bound_value
      end
      if point eq 1
        let period_bound = 1.15*$bound_value
      end
    end
    let point = point - 1
  end
  echo "band $&band done"
  let band = band - 1
end

setplot const
echo "ring bench points without oscillation: $&failed"
rusage netloadtime
rusage netpreptime
rusage netparsetime
rusage time
quit
.endc

.end
