# Divider

The divider divides the tap of phase buffer 0 by N = 10 + sel and gives the PFD its divided clock. Every stage runs on the one input clock, so nothing ripples. The ratio comes from a Johnson ring of eight true-single-phase-clock (TSPC) flip-flops. Stage 1 takes the NOR of two ring taps, tap a and tap b, chosen by pass gates from stages 5 to 8 and buffered by one inverter each. An even ratio selects the same tap twice (N = 2 x tap) and an odd ratio two neighbouring taps (N = 2 x tap a - 1). A ninth flip-flop copies stage 1 and drives divclk, so divclk is one TSPC stage and two inverters from the clock. A separate fixed divide-by-8 of three TSPC toggle stages gives monclk, and a kit multiplexer (sky130_fd_sc_hd__mux2_1) passes divclk or monclk to cntclk. The block is in `blocks/divider.spice`. No layout exists yet, so every figure here is from the schematic.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| clk | input | full-swing input clock, the tap of phase buffer 0 |
| sel0, sel1, sel2 | input | ratio select, N = 10 + sel |
| en | input | low holds the divider in reset, high lets it count |
| cnt_sel | input | low gives cntclk = divclk, high gives cntclk = monclk |
| divclk | output | divided clock, rising edge active |
| cntclk | output | clock of the logic's edge counter |

## Ratios

| sel | N | tap a | tap b | high time in input cycles |
|---|---|---|---|---|
| 0 | 10 | 5 | 5 | 5 |
| 1 | 11 | 6 | 5 | 5 |
| 2 | 12 | 6 | 6 | 6 |
| 3 | 13 | 7 | 6 | 6 |
| 4 | 14 | 7 | 7 | 7 |
| 5 | 15 | 8 | 7 | 7 |
| 6 | 16 | 8 | 8 | 8 |

A select of 7 decodes to taps 8 and 8 and gives 16, which is not part of the specification.

## Start from reset

While en is low, every ring stage, the output flip-flop and a started flag are held low by transistors on their output nodes, so the hold does not need a running clock. Two static latches sample en on a falling edge of clk, and the hold is released in the low half of the clock that follows, while no TSPC output stage is evaluating. Call the next rising clk edge edge 1. The ring starts at edge 1, and divclk rises a fixed delay after edge N + 1, which is N input cycles after edge 1.

The ring alone would put an output edge at edge 1 as well. The started flag keeps the output flip-flop low until ring stage 8 has gone high once, after edge 8, so the first divclk edge is the one at edge N + 1. Seen from en, divclk rises N + 1 rising clk edges later when en arrives in the high half of clk, and N + 2 edges later when it arrives in the low half. The bench covers only the first case. The en input must rise while clk runs. A clock that starts later, stopped high, would release the hold with the output stages evaluating.

## Illegal ring states

A plain Johnson ring keeps whatever state it is put in. Besides its legal cycle, the ring of this divider has loops of two input cycles at N = 10 and 14, of four at N = 12, and at every ratio loops of N cycles that carry two or three output edges. Reset clears the ring, but a supply or clock disturbance while it runs could leave it in one of those loops for good.

Two stages therefore filter the ring. Stage 3 goes high only while stages 1 and 2 are both high (its input is q2 (q3 + q1)), and stage 5 goes low only while stages 4 and 1 are both low (its input is q4 + q5 q1). Every legal state obeys both rules, so the count, the start from reset and the select window are unchanged. A cycle-level model of the ring (a short script run once, not kept in the project) reaches the legal cycle within 13 input cycles from every one of its 256 states at every ratio. The two stages use TSPC input stages of OAI21 and AOI21 form with the pull-up of the NOR stage and the pull-down of the NAND stage, and every other stage keeps its inverter input.

## Changing the ratio

The select passes through three static latches. They are open all through reset and for the third input cycle of every output cycle (ring stage 3 high and stage 4 low). In that cycle taps 5 to 8 are low for every ratio, and the ones front of the new cycle has not yet reached tap 5. A new tap choice therefore cannot corrupt the ring, and it sets the length of the output cycle that started at the last divclk edge. A select that changes at any other time waits for the next such window. Each output period is therefore the old or the new ratio, never a third value.

## Results

The figures come from `benches/studies/divider.sp` on the schematic. The bench drives clk from a pulse source through 100 ohm and two kit inverters (inv_1, inv_2), the select and en through kit buffers, loads divclk with a clkbuf_2 in place of the reference buffer and cntclk with the clock of a kit flip-flop. It steps the select from 0 to 6 in one transient at 800 MHz and counts the input edges in each full output period, skipping the first period after each change. A coarse sweep then repeats the select steps at 300 MHz and from 1 GHz upward and stops at the first frequency where any ratio is wrong.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ratio_10 to ratio_16 at 800 MHz | 10 to 16 | 10 to 16 | 10 to 16 |
| ratio errors at 800 MHz | 0 | 0 | 0 |
| ratio errors at 300 MHz | 0 | 0 | 0 |
| f_max_mhz | 2000 or more | 1500 | 2000 or more |
| latency_ns, en to first divclk edge | 13.77 | 13.87 | 13.69 |
| latency_edges, for N = 10 | 11 | 11 | 11 |
| clock_to_divclk_ps | 367 | 475 | 290 |
| duty over all ratios (%) | 46.0 to 50.6 | 46.2 to 50.8 | 45.9 to 50.5 |
| cnt_ratio, cnt_sel low | 10 | 10 | 10 |
| mon_ratio, cnt_sel high | 8 | 8 | 8 |
| divider_power_mw at 800 MHz | 0.54 | 0.49 | 0.58 |

The power is the divider's own supply, averaged over the select 0 segment at 800 MHz, and includes the monitor prescaler and the multiplexer.

The sweep steps through 1000, 1250, 1500, 1750 and 2000 MHz and stops at 2 GHz, so a corner that passed every step reports 2000 as a lower bound. At ss_hot the 1750 MHz step gave three wrong periods. The bench takes about 12 minutes at tt, 11 at ss_hot and 18 at ff_cold on one thread.

`benches/studies/divider_illegal.sp` starts three dividers at N = 10, 12 and 14 in the two-cycle and four-cycle loops, running, with their select latched by initial conditions, and reads the last three output periods of a 75 ns run at 800 MHz. The figures are from the schematic through `signoff sim` with the bench added to a scratch copy of the configuration. The ff_cold run shared its core with another simulation, which inflates its CPU time.

| Figure | plain ring, tt | filtered ring, tt | filtered ring, ss_hot | filtered ring, ff_cold |
|---|---|---|---|---|
| Last three periods at N = 10, 12, 14 (input cycles) | 2, 4, 2 | 10, 12, 14 | 10, 12, 14 | 10, 12, 14 |
| End of the last wrong period at N = 10, 12 and 14 (ns) | never settled | none, 10.2, 9.0 | none, 10.4, 9.1 | 5.1, 10.1, 8.9 |
| CPU time (s) | 135 | 152 | 134 | 243 |

The table of results above was made before the ring's filter. A run of `benches/studies/divider.sp` at tt with the filtered ring, through `signoff sim` with the bench added to a scratch copy of the configuration, gave every ratio from 10 to 16 right at 800 MHz and at 300 MHz, a latency of 13.77 ns (11 edges), 369 ps from clock to divclk, a duty of 46.0 to 50.6 %, cnt_ratio 10, mon_ratio 8 and 0.545 mW. The coarse sweep found no wrong ratio up to 2 GHz, so f_max_mhz read 2000 as a lower bound. The other corners were not run with the filtered ring.

The crossings were run once with short decks outside the project, with a fixed select and en from a plain source, not with this bench. At ss, -40 C and 1.71 V, and at ff, 125 C and 1.71 V, select 0 gave 10 at 300 and 800 MHz and the monitor gave 8. Select 3 gave 13 at 2 GHz at ff and 125 C. At ss and -40 C it gave 13 at 1.5 GHz and 16 at 2 GHz, so the fast limit of that crossing lies between the two.

## Running the benches

Neither bench is part of sign-off. You run them one corner at a time with `signoff sim benches/studies/studies.toml divider --corner CORNER`, and the same with `divider_illegal`. Each prints its figures as `name = number` lines, and the divider bench's `failures` must be 0.
