# Loop model and measurements

This folder holds the C++ code that turns the transistor loop's waveforms into the loop's figures. The tool `slarix-measure` reads a waveform file written by ngspice `wrdata` and prints the lock error, static phase error, reference spur and supply power as `name = number` lines. The library behind it (`slarix_measure`) is in `measure/`, and its tests are in `tests/`.

## Building and testing

You build with CMake and test with ctest. Run these from the top of the repository:

```
cmake -S model -B build/model
cmake --build build/model -j2
ctest --test-dir build/model --output-on-failure
```

The build is C++17 with no host-specific tuning, and it refuses flags that tune for the build host. The tool lands in `build/model/slarix-measure`, where the loop bench expects it. Each test prints one line per check as it runs, and ctest closes with its usual count of passed and failed tests.

## Writing the waveforms

The bench writes one transient record with every vector that it needs:

```
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata loop.dat v(refclk) v(xtop.divclk_b) v(ph0) v(vdd_pump) vsup_pump#branch
```

By default `wrdata` writes a time column beside every vector (`time v1 time v2 ...`). With `set wr_singlescale` it writes one time column and then the values, and `slarix-measure` reads that layout too. With `set wr_vecnames` the first line names the columns. The tool then takes the layout from that line and lets you name vectors as they appear there (`v(ph0)`, `vsup_pump#branch`, case ignored). Without it, you must give `--singlescale` for the single-scale layout and name vectors by their position from 1.

Note that `wrdata` prints nine significant digits unless `numdgt` is raised. At 20 us into a run that resolves time only to 0.1 ps, so set `numdgt=12` in loop benches.

## Running slarix-measure

```
slarix-measure --vdd 1.8 --singlescale --ref 'v(refclk)' --div 'v(xtop.divclk_b)' --clock 'v(ph0)' \
    --supply pump:'v(vdd_pump)':'vsup_pump#branch' loop.dat
```

| Option | Meaning |
|---|---|
| `--vdd V` | Supply of the corner. Edges are taken at V/2. Required |
| `--ref VEC` | Reference clock at the PFD's ref input. Required |
| `--div VEC` | Divided clock at the PFD's div input. Turns on the edge offsets |
| `--clock VEC` | Phase 0 at its spine load. Turns on the spur |
| `--supply NAME:V:I` | A supply source and its branch current as ngspice gives it (negative while it delivers power). Repeatable |
| `--sense NAME:V:I` | A 0 V sense source with its positive node toward the supply, so that its current is positive into the block. Repeatable |
| `--cycles K` | Reference cycles for the offsets and power, 20 by default |
| `--spur-cycles M` | Reference cycles for the spur, 20 by default |
| `--hysteresis V` | Hysteresis below V/2 for edge detection, vdd/10 by default |
| `--singlescale`, `--layout pairs\|single` | Layout of a file without a header line |

The tool prints these figures on stdout, and its progress on stderr:

| Figure | Unit | Meaning |
|---|---|---|
| `mean_offset_ps` | ps | Mean offset of the divided edge from the reference edge, positive when div is late |
| `static_phase_error_ps` | ps | Magnitude of `mean_offset_ps` |
| `lock_error_ps` | ps | Largest magnitude of a single offset in the window |
| `spur_dbc` | dBc | Reference spur on each sideband of phase 0 |
| `spur_beta_rad` | rad | Peak phase deviation of phase 0 at the reference frequency |
| `spur_ratio` | | Phase-0 edges per reference cycle |
| `power_NAME_mw` | mW | Mean power that one named supply delivers |
| `power_mw` | mW | Sum over every named supply |

## Method

An edge is a rising crossing of V/2, placed by linear interpolation between the two samples around it. After each edge the trace must fall below V/2 less the hysteresis before the next edge counts, so ringing near the threshold adds no edge.

Each reference edge is paired with the nearest divided edge. Only reference edges with half a reference period of record on both sides are used, because a late divided edge that falls past the end of the record would otherwise be paired with the one a whole period earlier. The offsets are taken over the last K such reference edges.

The spur window is the last M reference cycles in the record, so the bench must run long enough that they are settled. It is read from the N M edges of phase 0 that follow its first reference edge, where N is the rounded ratio of output to reference frequency, and the output must be within 1 % of N times the reference. A straight line fitted to the edge times gives the ideal edges, and the phase deviation is 2 pi times the edge's departure from the line, divided by the fitted period. Its DFT is read at bin M, which is the reference frequency exactly because the window holds whole reference cycles. The peak deviation beta is twice the bin's magnitude divided by N M, and the spur is 20 log10(beta / 2), the narrow-band phase-modulation sideband. This holds for beta well below 1 radian. The method ignores amplitude modulation, and the line fit takes up at most 6 / (pi M)^2 of beta (0.013 dB at M = 20). Edge interpolation sets a floor, which the spur test holds below -60 dBc for a clean synthetic clock at 50 samples a cycle.

Power is the mean of V times I, integrated by the trapezoidal rule from the reference edge K cycles before the last one to the last one. A supply whose mean power comes out negative stops the tool, because that shows a wrong column or sign.

## Errors

Nothing is printed on stdout unless every figure asked for was measured. The tool exits with status 1 and a message on stderr for a file that cannot be opened, holds no rows, has a row with the wrong number of fields, a field that is not a number, a NaN or infinite value, a time column that does not strictly increase or a last line without a line end. It does the same for a vector that is not in the file, too few edges for a window, a clock not locked to the reference and a supply that delivers no power. A wrong or missing option gives status 2 and the usage text.

## Tests

The tests build synthetic clocks with known answers and write them as `wrdata` files in both layouts. They check a divided clock 37 ps late and 37 ps early, the worst offset first and last in the window, an 800 MHz clock phase-modulated at 50 MHz against 20 log10(beta / 2), twice that beta against 6 dB more, and a supply whose V times I differs from the product of the means. Every sampled clock has falling edges that would give another answer, so a swapped edge fails. Missing, truncated and garbled files must make the tool exit non-zero. The ngspice files in `tests/cases/measure/` check the real `wrdata` format and are generated by the deck beside them.
