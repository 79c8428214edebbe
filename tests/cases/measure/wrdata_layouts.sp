Waveform files in the three wrdata layouts for the measurement tests
* Regenerate the .txt files beside this deck with: ngspice -b wrdata_layouts.sp
* The divided clock is 37 ps late on the reference and the supply draws 2 mA at 1.8 V.
vref ref 0 pulse(0 1.8 2n 100p 100p 5n 20n)
vdiv div 0 pulse(0 1.8 2.037n 100p 100p 9n 20n)
vsupply vdd 0 1.8
rload vdd 0 900
.control
set num_threads=1
tran 2n 116n
wrdata ref_div_plain.txt v(ref) v(div) v(vdd) i(vsupply)
set wr_vecnames
wrdata ref_div_pairs.txt v(ref) v(div) v(vdd) i(vsupply)
set wr_singlescale
wrdata ref_div_single.txt v(ref) v(div) v(vdd) i(vsupply)
.endc
.end
