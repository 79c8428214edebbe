# Crossings

The three corners of CI move process, supply, temperature and passives together. The crossings put them against each other, and you run them with `make crossings` outside CI. The target runs each block's shortest bench once, with mismatch off, at four extra corners that `benches/crossings.toml` adds to the sign-off configuration:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_passives_low | ss | 1.71 V | 125 C | low |
| ff_passives_high | ff | 1.89 V | -40 C | high |

The benches are pfd, closure, bias_hold, tail_startup, ring, phases (mismatch off) and model. `benches/crossings_table.py` writes the rows and the model's crossover, margin, lock time and jitter to `doc/crossings_results.md`, beside sign-off's own table of the run.

## Results on the re-biased ring

The run of 2026-12-22 at commit f889e2f, on schematic netlists with 7 of the 8 cores (38.7 CPU-minutes, 6.5 minutes), met every row at all four crossings. Its table is `doc/crossings_results.md`.

| Bench | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| pfd, closure, bias_hold, tail_startup | every row met | every row met | every row met | every row met |
| ring | every row met (band 31 at vmid 1085 MHz, least tuning 3.11 steps) | every row met (band 0 at vmid 431.4 MHz) | every row met (band 0 at vmid 435.5 MHz) | every row met |
| phases, mismatch off | 0.51 ps at 799.8 MHz | 0.16 ps | 0.16 ps | 0.71 ps |
| model | crossover 1.08 MHz, margin 62.0 degrees, lock 10.91 us, jitter 9.66 ps | 3.86 MHz, 53.4 degrees, 10.21 us, 6.32 ps | 2.04 MHz, 54.4 degrees, 10.41 us, 8.81 ps | 2.85 MHz, 58.4 degrees, 10.89 us, 8.53 ps |

Both crossings that broke the first design now work: band 0 at vmid at ff_hot_low is 431.4 MHz against 492 MHz, and at ss_cold the ring reaches 1237 MHz and every bench finished. The phase margin stays above the 45 degrees that the crossings need. The crossover leaves the 1.8 to 3.3 MHz of the three CI corners at two crossings: 1.08 MHz at ss_cold, where the ring's gain at the lock point is lowest and the beta multiplier gives the pump its least current, and 3.86 MHz at ff_hot_low. The first run of this design, at commit 8d5343e, stopped the model bench at ff_passives_high because the converter's bias settled over about 1.5 us (failure note "Converter's bias followed vmid's slow settling").

## Results of the first run

The first run was made on the blocks of the commit that added the target, with the pump at 75 uA and the filter at 12 kOhm, 30 pF and 0.8 pF, on schematic netlists with 6 of the 8 cores while other runs shared the machine. Its table is `doc/crossings_results.md`.

| Bench | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| pfd, closure, bias_hold, tail_startup | every row met | every row met | every row met | every row met |
| ring | not finished in 30 minutes | band 0 at vmid 520.2 MHz, above the 492 MHz of row ring_band0_vmid; the other rows met | every row met (band 0 at vmid 389.8 MHz, band 31 at vmid 1138.9 MHz) | not finished in 30 minutes |
| phases, mismatch off | the ring did not run at band 16, so no figure | 0.085 ps at 800 MHz | the vctrl search did not converge | 0.092 ps |
| model | the ring table's run at band 31 held one ring edge in 13 ns | lock from reset fails at N = 10: band 0 counts fast and the search sets cal_fail | crossover 3.22 MHz, margin 52.1 degrees, lock 10.25 us; the noise step failed because its ring run held too few edges | crossover 3.66 MHz, margin 51.9 degrees, lock 10.97 us; no jitter figure in the table |

Two crossings broke that design, and both stood in `signoff/pending` until the ring's re-bias mended them:
- At ff_hot_low the ring's lowest band runs at 520 MHz at vmid, so the band search cannot reach a 500 MHz target at N = 10. The bank needs more range at the bottom (more capacitance per unit, or a sixth bit) before the ring is drawn.
- At ss_cold the ring ran at every point, but far below its range: band 31 gave 586 MHz at vmid and 791 MHz at 1.30 V on short decks. Each bench's window assumed the CI corners' speed, so the phases bench saw one edge at band 16 (206 MHz), the model's probe saw one edge after those it skips, and the ring bench ran past its 30 minutes. The bias gives 30 % less current there, because the crossing has both cold and high resistors, and the ring is 27 % slower at the same current, because the standard pfet loads reach a 0.92 V threshold at ss and -40 C. Low-threshold loads met every ring row at ss_cold on a copy of the ring, but they are not in the ring yet (see the note on the ring's speed at ss_cold).

At the two crossings where the model ran, the phase margin was 52.1 and 51.9 degrees against the 45 degrees that the crossings need. The crossover was 3.22 and 3.66 MHz, so ff_passives_high (fast transistors with high resistance) sits above the 1.8 to 3.3 MHz that the three corners hold. The ring runs at the two cold crossings did not finish within sign-off's 30 minutes on the shared machine, so their range rows are missing.
