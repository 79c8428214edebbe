# Ring oscillator and V-to-I converter

The oscillator is a ring of four differential cells with one crossed pair, so its eight nodes step by 45 degrees and node k is the complement of node k + 4. Each cell has an NMOS input pair over an NMOS tail, and PMOS loads made of a diode beside a cross-coupled pair. The tails mirror a diode-connected master NFET at `itail`, four to one, and the V-to-I converter sources the master's current. The frequency is tuned by that current, and a 5-bit switched-capacitor bank on every node sets the band.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| ring | vdd, vss | supply | 1.8 V supply and ground |
| ring | itail | input | master current, sourced by the converter |
| ring | band0 to band4 | input | band word, CMOS levels, band4 the most significant bit |
| ring | p0 to p7 | output | ring nodes, 45 degrees apart |
| v2i | vdd, vss | supply | 1.8 V supply and ground |
| v2i | vctrl | input | control voltage from the loop filter |
| v2i | ibias | input | 20 uA sunk by the bias block |
| v2i | hold | input | high shorts the gate filter's resistor |
| v2i | en | input | low turns the tail current off |
| v2i | itail | output | master current for the ring |

## Band bank

Every node carries MIM units of 7.6 fF at tt in groups of 1, 2, 4, 8 and 16, each group switched to ground by its own NFET. The ring inverts the band bits, so a set bit opens its switches and removes its units. Band 31 has every unit removed and runs fastest. The bank spans about four to one at tt, much more than the 500 to 800 MHz range, because the fast corner runs the ring about 1.6 times faster than the slow corner for the same current.

## Converter

The tail current has two parts. A fixed minimum mirrors the bias's 20 uA eight to one through an RC-filtered gate (about 225 kohm of res_high_po and 9 pF of PMOS gate), so bias noise reaches the tails only below the filter's pole. An AC run of the converter with the bias block put that pole at 79.6 kHz at tt, 71.3 kHz at ss_hot and 89.0 kHz at ff_cold. While `hold` is high, a switch shorts the filter's resistor so that the gate can settle before the band search. That settling has not been simulated yet. The tuned part comes from an NMOS over a res_high_po degeneration resistor with vctrl on its gate, mirrored four to one. It starts near vctrl = 0.6 V and grows almost linearly up to 1.3 V, so the oscillator gain rises across the control window.

## Ring bench

`benches/ring.sp` loads the ring with the eight phase buffers and their spine loads, feeds it from the converter and the bias block, and drives the band word, the enables and hold through logic buffers. For each band, from 31 down to 0, it runs transients at vctrl = 0.40 V, vmid (0.47 vdd) and 1.30 V and takes the frequency from rises 8 to 18 of the differential node pair p0 and p4. Each run lasts about 21 periods of a bound taken from the band above and is repeated once at twice the length if the ring turns out slower. It then measures the band nearest 800 MHz at vmid and 0.1 V either side for the gain, and the supply power of the ring and the converter at vmid.

| Figure | Meaning |
|---|---|
| f_low_mhz, f_high_mhz | lowest and highest frequency any band reaches in the window |
| gap_mhz | widest part of 500 to 800 MHz that no band reaches |
| tuning_steps | least tuning range of any band, in steps to its upper neighbour at vmid (band 31 to band 30) |
| reach_above_steps, reach_below_steps | least reach of any band above and below its vmid frequency, in steps to the neighbour on that side |
| f_band0_vmid_mhz, f_band31_vmid_mhz | the end bands at vmid |
| preset_band | band whose vmid frequency is nearest 800 MHz |
| preset_f_low_mhz, preset_f_vmid_mhz, preset_f_high_mhz | that band at 0.40 V, vmid and 1.30 V |
| kvco_mhz_per_v | that band's gain from vmid - 0.1 V to vmid + 0.1 V |
| ring_power_mw, converter_power_mw | supply power of the ring and of the converter, that band at vmid |

## Results

These figures come from the schematic (no layout exists yet), from `benches/ring.sp` with the bias block, run in ngspice outside signoff with the corner's model header. The ff_cold run was stopped after band 17 because it ran too long on the shared machine, so its summary figures are missing. Band 0 at ff_cold comes from a shorter deck with the same ring, converter and phase buffers, an ideal 20 uA sink at `ibias` and lumped 200 ohm and 60 fF spine loads.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_mhz | 259.1 | 220.7 | not run |
| f_high_mhz | 1104.9 | 955.9 | 1502.2 (band 31) |
| gap_mhz | 0 | 0 | not run |
| tuning_steps | 4.23 | 2.68 | 4.03 (bands 17 to 31) |
| reach_above_steps | 2.80 | 1.82 | 3.12 (bands 17 to 31) |
| reach_below_steps | 1.50 | 0.91 | 0.94 (bands 18 to 31) |
| f_band0_vmid_mhz | 292.9 | 239.1 | 453.7 (shorter deck) |
| f_band31_vmid_mhz | 943.6 | 850.0 | 1299.6 |
| preset_band | 28 | 30 | not run |
| preset_f_low_mhz, vmid, high | 723.2, 794.2, 934.6 | 747.0, 794.6, 895.6 | not run |
| kvco_mhz_per_v | 332 | 220 | not run |
| ring_power_mw | 5.03 | 4.56 | not run |
| converter_power_mw | 0.41 | 0.39 | not run |

The ss_hot run used a time step of one sixtieth of the period bound, and the bench now uses one fiftieth. The gain at the preset band is well above the 200 MHz/V of the loop design at tt, because the tuned part of the current has to give 2.5 steps of tuning at ss_hot, where the top bands are 7 % apart.
