# Loop deck with the transistor PFD ran too slowly for 20 us

The first deck with the filter, bias, pump, reference buffers and PFD as transistors ran to 20 us like the behavioural loop deck. At tt it reached 3.3 us of simulated time after about 6.5 minutes of wall time on one thread, a pace that would have needed about 40 minutes of CPU for the whole run. The deck with only the filter, bias and pump as transistors ran its 20 us in 386 s, so the extra cost comes with the two reference buffers and the PFD. Which of their cells holds the time step down was not isolated.

The lock flag rises about 10.2 us after reset release in the decks that finished, so `benches/studies/swaps/cumulative_pfd.sp` now stops at 13 us and takes the settled vctrl over 11 to 12.9 us.

The 13 us run took 1650 s of CPU at tt.
