# PFD lock window closed at zero phase error

The first PFD delayed the reference and the divided clock by three clkdlybuf4s50_1 cells (about 1.2 ns at tt) before the window flip-flops. In benches/pfd.sp at tt, inwin read low even at zero phase error.

The sample came about 0.1 ns after up and dn fell at the end of the 0.72 ns reset pulse, which is inside the setup time of dfxtp_1, so the flip-flop still took the reset pulse as a phase error. The delay was raised to five cells (about 2 ns at tt), which leaves a window of roughly 0.7 ns either side at tt.
