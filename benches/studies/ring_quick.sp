Ring frequency at a few bands and control voltages

.include ../ring_setup.spice

ikick p4 p0 pulse(0 50u 0 5p 5p 20p 1)
.option method=trap klu trtol=20 abstol=1e-10 vntol=1e-5

.control
set num_threads=1
op
let supply_op = v(vdd)
set supply_value = $&supply_op
setplot const
let supply = $supply_value
let vmid_level = 0.47*supply
echo "ring quick at vdd = $&supply V, vmid = $&vmid_level V"

* points: band and control voltage, 0 for vmid
compose bands values 31 16 0 31 0 16 16 31 30
compose controls values 1.30 0 0 0 0.40 1.30 0.40 0.40 0
let count = length(bands)
let index = 0
while index < count
  let band = bands[index]
  let control = controls[index]
  if control eq 0
    let control = vmid_level
  end
  alter vcontrol dc = $&control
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
  let stop_time = 8e-9
  set stop_value = $&stop_time
  save v(p0) v(p4) i(vring) v(xring.xcell0.tail) @m.xring.xmaster.msky130_fd_pr__nfet_01v8[id]
  stop when time > $stop_value
  tran 20p 2e-6 0 20p
  let last = -1
  let first = -1
  while last < 0
    meas tran first when v(p0)=v(p4) cross=12
    meas tran last when v(p0)=v(p4) cross=16
    if last < 0
      let stop_time = 2*stop_time
      if stop_time > 400e-9
        echo "ring quick: no oscillation at band $&band"
        quit 1
      end
      set stop_value = $&stop_time
      delete all
      stop when time > $stop_value
      resume
    end
  end
  let period = (last - first)/2
  let frequency = 1e-6/period
  meas tran supply_current avg i(vring) from=$&first to=$&last
  meas tran tail_node avg v(xring.xcell0.tail) from=$&first to=$&last
  meas tran high_level max v(p0) from=$&first to=$&last
  meas tran low_level min v(p0) from=$&first to=$&last
  meas tran master avg @m.xring.xmaster.msky130_fd_pr__nfet_01v8[id] from=$&first to=$&last
  echo "ring quick: band $&band vctrl $&control f $&frequency MHz ring $&supply_current A tail $&tail_node V swing $&high_level $&low_level master $&master"
  destroy all
  let index = index + 1
end
quit 0
.endc
.end
