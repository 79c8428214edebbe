# Reference buffers that did not match

The reference buffer and the divided-clock buffer are the same cell so that both detector inputs see the same delay. The synthesised logic's clock input hangs on refclk, but nothing stood for it on the divided side, and the top netlist left it out altogether. With a clkbuf_16 input and 10 fF of wire as the estimate of that load, `benches/studies/refbuf.sp` at tt gave the reference path 25.2 ps more delay than the divided path, which the loop would see as a static phase error.

The top netlist now carries the logic's clock input (xlogic_clock on refclk) and a copy of it on divclk_b (xmatch_clock), each with the same wire load. The two buffer delays then agree to within 1 ps at tt in the same bench. The clkbuf_16 stands until the flow's netlist names the logic's clock root.
