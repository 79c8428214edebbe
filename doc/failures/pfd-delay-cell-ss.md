# PFD delay cell rejected by the ss models

The first delay characterisation of kit cells instantiated sky130_fd_sc_hd__dlygate4sd3_1 beside the other delay cells. At tt and ff_cold it ran (about 430 ps at tt). At ss_hot ngspice stopped before the transient with a fatal BSIM4 parameter check (Dsub and Pclm negative) on model bin 46 of the high-Vt PFET, which this cell uses at W 0.42 um and L 0.5 um.

The cause is in the kit's ss corner parameters for that bin, not in the circuit. The PFD therefore uses sky130_fd_sc_hd__clkdlybuf4s50_1 and sky130_fd_sc_hd__clkdlybuf4s15_1, which ran at all three corners. Any block that uses dlygate4sd3_1 will fail the same way at ss.
