# Crossings

The three corners of CI move process, supply, temperature and passives together. The crossings put them against each other, and you run them with `make crossings` outside CI. The target runs each block's shortest bench once, with mismatch off, at four extra corners that `benches/crossings.toml` adds to the sign-off configuration:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_passives_low | ss | 1.71 V | 125 C | low |
| ff_passives_high | ff | 1.89 V | -40 C | high |

The benches are pfd, closure, bias_hold, tail_startup, ring, phases (mismatch off) and model. `benches/crossings_table.py` writes the rows and the model's crossover, margin, lock time and jitter to `doc/crossings_results.md`, beside sign-off's own table of the run.

## Results of the first run

The first run was made on the blocks of the commit that added the target, with the pump at 75 uA and the filter at 12 kOhm, 30 pF and 0.8 pF, on schematic netlists with 6 of the 8 cores while other runs shared the machine. Its table is `doc/crossings_results.md`.

| Bench | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| pfd, closure, bias_hold, tail_startup | every row met | every row met | every row met | every row met |
| ring | not finished in 30 minutes | band 0 at vmid 520.2 MHz, above the 492 MHz of row ring_band0_vmid; the other rows met | every row met (band 0 at vmid 389.8 MHz, band 31 at vmid 1138.9 MHz) | not finished in 30 minutes |
| phases, mismatch off | the ring did not run at band 16, so no figure | 0.085 ps at 800 MHz | the vctrl search did not converge | 0.092 ps |
| model | the ring table's run at band 31 held one ring edge in 13 ns | lock from reset fails at N = 10: band 0 counts fast and the search sets cal_fail | crossover 3.22 MHz, margin 52.1 degrees, lock 10.25 us; the noise step failed because its ring run held too few edges | crossover 3.66 MHz, margin 51.9 degrees, lock 10.97 us; no jitter figure in the table |

Two crossings break the design, and both stand in `signoff/pending` until they are mended:
- At ff_hot_low the ring's lowest band runs at 520 MHz at vmid, so the band search cannot reach a 500 MHz target at N = 10. The bank needs more range at the bottom (more capacitance per unit, or a sixth bit) before the ring is drawn.
- At ss_cold the ring ran at every point, but far below its range: band 31 gave 586 MHz at vmid and 791 MHz at 1.30 V on short decks. Each bench's window assumed the CI corners' speed, so the phases bench saw one edge at band 16 (206 MHz), the model's probe saw one edge after those it skips, and the ring bench ran past its 30 minutes. The bias gives 30 % less current there, because the crossing has both cold and high resistors, and the ring is 27 % slower at the same current, because the standard pfet loads reach a 0.92 V threshold at ss and -40 C. Low-threshold loads met every ring row at ss_cold on a copy of the ring, but they are not in the ring yet (see the note on the ring's speed at ss_cold).

At the two crossings where the model ran, the phase margin was 52.1 and 51.9 degrees against the 45 degrees that the crossings need. The crossover was 3.22 and 3.66 MHz, so ff_passives_high (fast transistors with high resistance) sits above the 1.8 to 3.3 MHz that the three corners hold. The ring runs at the two cold crossings did not finish within sign-off's 30 minutes on the shared machine, so their range rows are missing.
