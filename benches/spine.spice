* Spine load

* 200 ohm and 60 fF in four sections of metal 3, the far end open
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
