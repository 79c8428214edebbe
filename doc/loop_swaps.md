# Loop with transistor blocks

The behavioural closed loop (`benches/behav_loop.sp`) runs the compiled control logic around behavioural blocks and shows the five-decision band search, the closure of the loop and the lock flag. The decks in `benches/studies/swaps/` start from that deck and put transistor schematics from `blocks/` in place of behavioural blocks, first the filter and bias on their own and then the pump, reference buffers and PFD cumulatively. The oscillator stays behavioural in every deck, because the transistor ring is far too slow for a transient of many microseconds. No layout exists yet, so every figure here is from the schematic at tt.

Where a swapped block takes a logic output (hold, pump_en, bias_en), the logic level passes through a kit sky130_fd_sc_hd__buf_2 as it does in the top netlist. When the pump is a transistor block and the detector is not, the behavioural detector states drive the pump through the same inv_2 and inv_1 chains that the PFD uses, so upb and dnb lead up and dn as the pump expects. The bias block's ib_v2i output is loaded by a diode-connected PFET of the size of the pump's input diode in place of the converter. The decks are written by `benches/studies/swaps/make_decks.py`, so change the writer and rerun it rather than edit a deck.

## Running a deck

Each deck includes `corner.spice` and `kit_cells.spice` from the folder it runs in, and the blocks from `blocks/` relative to its own location. The model header must set `.temp` and the parameter `vdd`. Build the logic's library and run from a fresh folder, for example:

```
make cosim BUILD=build
mkdir -p build/swaps && cd build/swaps
ln -s <model header of the corner> corner.spice
ln -s $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice kit_cells.spice
LD_LIBRARY_PATH=../cosim ngspice -b ../../benches/studies/swaps/swap_filter_bias.sp
```

A deck prints the lock flag time and the closing time from reset release, the final band, the mean and peak-to-peak vctrl over the last 1.9 us of the run, vmid at the end and cal_fail, and writes its waveforms to a CSV file.

## Results

Every row is from the schematic at tt (1.8 V, 27 C) with the oscillator behavioural. Times are counted from reset release at 100 ns. The loop closes when pump_en rises. CPU time is the user time of the ngspice process on one thread.

| Blocks as transistors | Deck | Final band | Lock flag | Loop closed | vctrl settled | vctrl ripple (p-p) | CPU time | Notes |
|---|---|---|---|---|---|---|---|---|
| none | `benches/behav_loop.sp` | 30 | 10.06 us | 8.78 us | 0.839 V | 1.1 mV | not measured alone | settled figures read from its CSV, 18 to 19.9 us |
| filter, bias | `benches/studies/swaps/swap_filter_bias.sp` | 29 | 10.16 us | 8.76 us | 0.904 V | 0.3 mV | 75 s | vmid 0.846 V |
| filter, bias, pump | `benches/studies/swaps/cumulative_pump.sp` | 29 | 10.18 us | 8.76 us | 0.904 V | 4.9 mV | 386 s | vmid 0.846 V |
| filter, bias, pump, refbuf, PFD | `benches/studies/swaps/cumulative_pfd.sp` | 29 | 10.22 us | 8.76 us | 0.904 V | 4.1 mV | 1650 s | run to 13 us, settled figures over 11 to 12.9 us |

The search decides the same way in every deck for the first three decisions. At decision 4 the count at band 30 is 64 in the behavioural deck and 65 in the swap decks. Band 30 runs at 801.5 MHz at vmid, where the expected count is 64.1, and the logic calls a count above 64 fast, so one count of quantisation decides that step. vctrl during the search is held within 5 uV of its behavioural value, which moves the count by far less than one. The loop then closes on band 29 instead of band 30, and vctrl settles 58 mV above vmid instead of 7 mV below it. Both settled values are within 0.1 mV of what the oscillator model (1.64 % a band, a gain of 0.25 of the frequency per volt) needs for 800 MHz, 0.904 V on band 29 and 0.839 V on band 30. cal_fail stays low in every run.

With the transistor pump the peak-to-peak vctrl over the settled window rises from 0.3 mV to 4.9 mV (4.1 mV with the PFD as well), while the mean is unchanged to 0.1 mV. These decks do not split that ripple into the pump's switching charge and its up/down mismatch.

## Not run

The following runs were not made, and no figure here stands for them.

| Run | Reason |
|---|---|
| Pump alone, with the behavioural filter and a bias stand-in | time, the cumulative decks took the CPU first |
| Reference buffers and PFD alone, with the behavioural pump | time, and the PFD deck runs at about 0.5 us of simulated time a CPU minute |
| Divider as transistors behind a full-swing 800 MHz clock | a 20 us run was estimated at well over the 15 minute limit, since the PFD deck needed 1650 s of CPU for 13 us before the divider's 800 MHz edges are added |
| ss_hot and ff_cold | time, every row is at tt only |
| Behavioural deck CPU time on its own | the build and the run were timed together (23 s of user time for both) |
