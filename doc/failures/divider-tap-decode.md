# Divider tap decode inverted

The first transistor-level run of the divider (a short deck at 800 MHz, tt, select 0) gave no divclk edge at all. Ring stage 1 went high after the start and stayed high once the ones reached tap 5.

The NOR gates of the select decode compute the one-hot selects, but their outputs had been wired as the complements. Every tap pass gate was therefore off, both tap nodes floated near ground, and the feedback NOR never saw the ring.

The NOR outputs now drive the pass gates' NMOS side and their inverters the PMOS side. The same deck then gave 10 input cycles per output cycle.
