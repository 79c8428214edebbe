# Tail current kicked by the ring enable

`benches/tail_startup.sp` first read the ring's tail current at the start of the first count window (1.36 us, 80 ns after osc_en rises) against its value at 4 us, with hold asserted from reset. It was 0.96 % high at tt, 1.15 % at ss_hot and 0.74 % at ff_cold. The filtered gate of the fixed mirror sat 1.4 mV low at that moment at tt, because the output enable switching the mirror's drain couples into the gate through the gate-drain capacitance of the wide mirror device. The gate then recovers through the shorted filter resistor and the bias diode in about 100 ns, and the current is settled by 2 us.

The band decision follows the count, which integrates the frequency over the whole 64-cycle window, so the row `tail_start_error` now takes the tail current averaged over the window (1.36 to 2.64 us). It reads 0.037 % at tt, 0.041 % at ss_hot and 0.025 % at ff_cold, against a count step of 1.6 %.
