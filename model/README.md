# Loop model and measurements

This folder holds the C++ code that turns the transistor loop's waveforms into the loop's figures. The tool `slarix-measure` reads a waveform file written by ngspice `wrdata` and prints the lock error, static phase error, reference spur and supply power as `name = number` lines. It also judges a short segment in which the loop corrects a phase step. The library behind it (`slarix_measure`) is in `measure/`, and its tests are in `tests/`.

The event-driven loop model around the Verilated control logic is in `loop/`, with its tool `slarix-model` and its tests (`tests/test_model_*.cpp`). Its equations, file formats, tool and API are in the Loop model guide among the project's documents.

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

A segment run must also write the oscillator's control voltage (`v(vctrl)`).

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
| `--clock VEC` | Phase 0 at its spine load. Turns on the spur, except with `--segment-from`, where it gives the ring edges for the segment ratio |
| `--clock-events FILE` | Instead of `--clock`: the clock's rising edges from an ngspice `eprint` listing of a digital node (a time and a state such as `0s` or `1s` on each line; other lines are skipped). The settling run passes its fitted oscillator's node this way, so no analog copy is interpolated |
| `--supply NAME:V:I` | A supply source and its branch current as ngspice gives it (negative while it delivers power). Repeatable |
| `--sense NAME:V:I` | A 0 V sense source with its positive node toward the supply, so that its current is positive into the block. Repeatable |
| `--cycles K` | Reference cycles for the offsets and power, 20 by default |
| `--spur-cycles M` | Reference cycles for the spur, 20 by default |
| `--settle-cycles K` | Reference cycles in each of the two settling windows. Turns on the settling judgement and needs `--div` |
| `--settle-tolerance-ps T` | Largest drift in ps between the two settling windows that still counts as settled, 10 by default. Needs `--settle-cycles` |
| `--power-window T0:T1` | Power window in seconds, in place of the last K reference cycles. Needs `--supply` or `--sense` |
| `--segment-from T` | Start of the phase-step segment in seconds. Turns on the segment judgement and needs `--div`, `--clock` and `--control` |
| `--control VEC` | Control voltage of the oscillator. Needs `--segment-from` |
| `--expect-ratio N` | Ring edges that every divided period of the segment must hold. Needs `--segment-from` |
| `--min-step-ps S` | Smallest magnitude in ps of the segment's first offset, 100 by default. Needs `--segment-from` |
| `--hysteresis V` | Hysteresis below V/2 for edge detection, vdd/10 by default |
| `--singlescale`, `--layout pairs\|single` | Layout of a file without a header line |

The tool prints these figures on stdout, and its progress on stderr:

| Figure | Unit | Meaning |
|---|---|---|
| `mean_offset_ps` | ps | Mean offset of the divided edge from the reference edge, positive when div is late |
| `static_phase_error_ps` | ps | Magnitude of `mean_offset_ps` |
| `lock_error_ps` | ps | Largest magnitude of a single offset in the window |
| `settle_drift_ps` | ps | Mean offset over the last K settling cycles less the mean over the K cycles before them |
| `spur_dbc` | dBc | Reference spur on each sideband of phase 0 |
| `spur_beta_rad` | rad | Peak phase deviation of phase 0 at the reference frequency |
| `spur_ratio` | | Phase-0 edges per reference cycle |
| `power_NAME_mw` | mW | Mean power that one named supply delivers |
| `power_mw` | mW | Sum over every named supply |
| `segment_cycles` | | Usable reference edges at or after the segment start |
| `segment_first_offset_ps` | ps | Offset at the first segment reference edge, positive when div is late |
| `segment_last_offset_ps` | ps | Offset at the last segment reference edge |
| `segment_ratio_min` | | Fewest ring edges between two successive paired divided edges |
| `segment_ratio_max` | | Most ring edges between two successive paired divided edges |
| `segment_control_change_mv` | mV | Control voltage at the last segment reference edge less that at the first |

The segment figures come last, after the others asked for.

## Method

An edge is a rising crossing of V/2, placed by linear interpolation between the two samples around it. After each edge the trace must fall below V/2 less the hysteresis before the next edge counts, so ringing near the threshold adds no edge.

Each reference edge is paired with the nearest divided edge. Only reference edges with half a reference period of record on both sides are used, because a late divided edge that falls past the end of the record would otherwise be paired with the one a whole period earlier. The offsets are taken over the last K such reference edges.

A loop run counts as settled only when the mean edge offsets of two successive 10-cycle windows lie within 10 ps of each other, so the loop bench calls the tool with `--cycles 20 --settle-cycles 10`. With `--settle-cycles K` the tool takes the last 2K usable reference edges, pairs them as above and compares the mean offset of the last K with that of the K before them. If the two means differ by more than T, you get no figures, only a message on stderr with both means and the drift, and the tool exits with status 1.

The spur window is the last M reference cycles in the record, so the bench must run long enough that they are settled. It is read from the N M edges of phase 0 that follow its first reference edge, where N is the rounded ratio of output to reference frequency, and the output must be within 1 % of N times the reference. A straight line fitted to the edge times gives the ideal edges, and the phase deviation is 2 pi times the edge's departure from the line, divided by the fitted period. Its DFT is read at bin M, which is the reference frequency exactly because the window holds whole reference cycles. The peak deviation beta is twice the bin's magnitude divided by N M, and the spur is 20 log10(beta / 2), the narrow-band phase-modulation sideband. This holds for beta well below 1 radian. The method ignores amplitude modulation, and the line fit takes up at most 6 / (pi M)^2 of beta (0.013 dB at M = 20). Edge interpolation sets a floor, which the spur test holds below -60 dBc for a clean synthetic clock at 50 samples a cycle.

The loop bench also runs a short transistor segment. The loop starts in lock, the reference edges then come 2 ns early, and the segment runs about ten reference cycles. With `--segment-from T` the tool takes the usable reference edges at or after T and pairs each with its nearest divided edge, as above. The ratio of an interval is the number of rising ring edges in [d_k, d_k+1), where d_k and d_k+1 are successive paired divided edges. The control voltage is interpolated linearly at the first and the last segment reference edge.

The segment passes only when all of these hold:

- It has at least 3 usable reference edges.
- No two reference edges pair with the same divided edge, and the divided edges from the first paired one to the last number as many as the reference edges. A dropped or an extra divided edge fails here.
- Every interval has the same ratio, and with `--expect-ratio N` that ratio is N.
- The first offset is at least S in magnitude, because a segment without an error cannot show a correction.
- The control change has the sign of the first offset, and the last offset is smaller in magnitude than the first. The oscillator's gain is positive, so a late divided clock must make the control rise and an early one fall.

The spur is not measured with `--segment-from`, because a loop that corrects a step has no steady spur to read. The offset figures are still taken over the last K usable reference edges, so give a `--cycles` that the segment's record can hold.

Power is the mean of V times I, integrated by the trapezoidal rule from the reference edge K cycles before the last one to the last one. With `--power-window T0:T1` it is integrated from T0 to T1 instead, which lets you read the power of a segment while the loop is still in lock. A supply whose mean power comes out negative stops the tool, because that shows a wrong column or sign.

## Errors

Nothing is printed on stdout unless every figure asked for was measured. The tool exits with status 1 and a message on stderr for a file that cannot be opened, holds no rows, has a row with the wrong number of fields, a field that is not a number, a NaN or infinite value, a time column that does not strictly increase or a last line without a line end. It does the same for a vector that is not in the file, too few edges for a window (2K usable reference edges for the settling windows), a run that has not settled, a clock not locked to the reference, a supply that delivers no power and a power window that runs outside the record. A segment that breaks any of its rules gives status 1 too, and the message lists each rule broken with its figures (for example `control changes by -36.000 mV after a first offset of 2000.0 ps, the wrong sign`). A wrong or missing option gives status 2 and the usage text. This includes `--segment-from` without `--div`, `--clock` (or `--clock-events`) or `--control`, `--clock` and `--clock-events` together, and a power window whose T0 is not before T1.

## Tests

The tests build synthetic clocks with known answers and write them as `wrdata` files in both layouts. They check a divided clock 37 ps late and 37 ps early, the worst offset first and last in the window, a constant offset that is settled and one still decaying as 300 ps exp(-k/8) that is not, drifts of 9.9 ps and 10.1 ps in both directions, a record whose settling verdict changes with the window length, an 800 MHz clock phase-modulated at 50 MHz against 20 log10(beta / 2), twice that beta against 6 dB more, and a supply whose V times I differs from the product of the means, read over a power window that gives another answer than the last K cycles. The segment tests step a 50 MHz reference 2 ns early against a ring of exactly 16 edges a divided period, with an offset that decays from +2000 ps by 0.7 a cycle while the control ramps up. That segment passes, and so does its mirror image with an early divided clock and a falling control. Each of these defects alone must fail it: a falling control, a growing offset, a dropped or an extra divided edge, one period of 15 ring edges, 15 edges in every period against `--expect-ratio 16`, a first offset of 50 ps and a segment of 2 edges. A start on edge 5, just after it and on edge 4 gives first offsets of 2000, 1400 and 0 ps, so a window off by one edge fails. Every sampled clock has falling edges that would give another answer, so a swapped edge fails. Missing, truncated and garbled files must make the tool exit non-zero. The ngspice files in `tests/cases/measure/` check the real `wrdata` format and are generated by the deck beside them.

## Running slarix-isf

`slarix-isf` reads the ring transient of the noise bench, in which current pulses of equal charge are injected into one ring node, and prints the ring's impulse sensitivity. Each kick gives one `isf_point KICK THETA SHIFT GAMMA` line (phase in rad after the rising crossing of positive minus negative, edge shift in s with later positive, and the sensitivity), followed by `isf_rms`, `isf_dc`, `isf_qmax_c`, `isf_node_c`, `isf_swing_v`, `isf_period_s` and `isf_fit_residual_s`. The noise page of the model guide gives the arithmetic.

```
slarix-isf --positive 'v(p0)' --negative 'v(p4)' --layout single --kicks 1.6e-08,2.36e-08,... \
           --kick-width 8e-12 --kick-charge 4e-15 isf.dat
```

| Option | Meaning |
|---|---|
| `--positive VEC`, `--negative VEC` | The kicked node and its complement. Required |
| `--kicks T1,T2,...` | Start of each kick in s, rising, at least 20. Required |
| `--kick-width S`, `--kick-charge C` | Length and charge of every kick. Required |
| `--settle-periods P` | Periods after each kick's start whose edges the fit leaves out, 3.5 by default |
| `--lead-periods P` | Periods of edges before the first kick that set the baseline, 4 by default |
| `--drift-order M` | Order of the drift polynomial, 9 by default |
| `--layout pairs\|single` | wrdata layout when the file has no header line |

It exits with 1 and a message when the file or a trace is missing or garbled, when the kicks are too few, too close or leave more than an eighth of the cycle without a kick, or when the fit's residual exceeds a quarter of the rms shift.

Its tests kick a differential sine whose phase drifts slowly, with a known sensitivity of 0.3 + 0.5 cos(theta) + 0.2 sin(2 theta) and a node of 150 fF, and check the rms, the dc, every point, the node capacitance and qmax. The same sensitivity with its sign flipped must give a dc of -0.3. Twelve kicks, kicks three periods apart, traces on two time axes, kicks over half the cycle, a missing trace, a garbled file, a missing file and a garbled kick list must all fail.
