# Charge pump

The pump is a current-steering design. A PMOS source of 9 units and an NMOS sink of 9 units, each unit carrying 5 uA (45 uA, set with the loop filter from the ring's gain at the lock point), run all the time, and minimum-length switch pairs steer each current either into vctrl or into a steering node. The steering node is held at vctrl by three rail-to-rail folded-cascode amplifiers in parallel, with a 30 x 30 um cap_mim_m3_1 on it, so a source that is switched away keeps its drain voltage and delivers the same current when it is switched back. A replica branch, a copy of the pump with its switches held on, sets the sink gate through a fourth amplifier so that the replica node sits at vctrl. The replica then carries equal up and down currents at the pump's own drain voltages, which matches the two currents over the control window.

Each switch pair is driven from the detector output that leads, so both pairs break before they make only at the end of a pulse and their switching errors cancel when up and dn overlap in lock. While en is low both pairs steer into the steering node, and the bias and all four amplifiers stay settled.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| up, upb | input | Pump up command from the detector and its complement |
| dn, dnb | input | Pump down command from the detector and its complement |
| vctrl | output | Loop filter node |
| ibias | input | 20 uA sunk by the bias block from the pump's input diode |
| en | input | Low steers both currents away from vctrl |

## Results

The figures come from `benches/studies/pump.sp` on the schematic (no layout exists), run through `signoff sim` with the bench added to a scratch copy of the configuration. The bias is a 20 uA NMOS mirror standing in for the bias block, and up, upb, dn and dnb come from active-low sources through 100 ohm and the detector's own driver cells. vctrl is held by a source whose current is the pump's output.

The static currents come from DC sweeps of vctrl from 0.40 to 1.30 V with up or dn held. The charges are integrated over the tenth 20 ns cycle of a transient, so that the steering node has reached its periodic state. The overlap cases put up and dn on together for the detector's own reset pulse, which the bench first measures on a copy of the detector at the same corner (each output loaded by one inv_2). The lead cases add 1 ns of up ahead of that overlap, so their ideal charge is 1 ns of the up current.

Only ss_hot was run with this version of the bench, because it takes about 10 minutes of CPU a corner. The figures come from the pump of the first loop, with 20 units (about 99 uA). The bench has not been run on the 15-unit or the present 9-unit pump, whose currents the model bench reads at every corner (`icp_up_vmid_ua`, 74.7 uA at tt with 15 units).

| Figure | ss_hot |
|---|---|
| Up current at vctrl = 0.40, 0.85, 1.30 V (uA) | 98.85, 98.73, 97.71 |
| Down current at vctrl = 0.40, 0.85, 1.30 V (uA) | 98.85, 98.73, 97.71 |
| Largest up/down difference over 0.40 to 1.30 V, no mismatch (%) | 0.006 |
| vctrl current with the pump disabled (nA) | 0.08 |
| Detector reset pulse used as the overlap (ns) | 1.048 |
| Lone 1 ns up and dn pulse at 0.85 V (fC) | 103.1, -103.9 |
| Overlap alone at 0.85 V (fC) | -0.61 |
| 1 ns lead ending in the overlap at 0.85 V (fC) | 95.8 |
| Overlap alone at 1.30 V (fC) | 5.03 |
| 1 ns lead ending in the overlap at 1.30 V (fC) | 98.5 |
| Pump power in the overlap case (mW) | 0.575 |
| First up pulse after en rises, against a settled one (%) | -1.6 |
| CPU time of the bench (s) | 614 |

At the top of the control window the overlap leaves about 5 fC on vctrl in every cycle where it leaves -0.6 fC at 0.85 V. The loop cancels that with a static phase offset of about Q / Icp, near 50 ps, which the static phase error row (at most 120 ps) absorbs. An operating point of the pump alone at ss_hot (`benches/studies/pump_op.sp`, schematic, run by hand through `signoff sim --schematic`) puts the PMOS output cascode of the steering amplifiers at 0.150 V across its drain and source against a saturation voltage of 0.137 V at vctrl = 1.30 V, and 0.592 V at 0.85 V. It stays in saturation by 13 mV, and the steering node sits 1.0 mV below vctrl there against 0.2 mV at 0.85 V. Because the cascode is still saturated, the source of the extra charge is not settled. The overlap cases were not run at 0.40 V.

The mismatch over 0.40 to 1.30 V with 16 mismatch seeds was 1.09 % at tt and 1.02 % at ss_hot and ff_cold in an earlier run of the DC part of the bench, and was not repeated here.

## Testbench

`benches/studies/pump.sp` is a plain ngspice deck that expects the corner's models, the kit standard cells, `blocks/pump.spice` and `blocks/pfd.spice`. You run it through `signoff sim benches/studies/studies.toml pump --corner CORNER`, which supplies all four, and you read the operating point of the steering amplifiers with `signoff sim benches/studies/studies.toml pump_op --corner CORNER --schematic`. The bench prints these figures as `name = number` lines.

| Figure | Meaning |
|---|---|
| i_up_ua_V, i_dn_ua_V | up and down current at vctrl = 0.4, 0.85 and 1.3 V |
| mismatch_pct | largest difference of the two currents over 0.40 to 1.30 V, in percent of their mean |
| i_off_na | vctrl current with en low and one switch asserted |
| overlap_ns | the detector's reset pulse at this corner, used as the overlap |
| q_up_fc, q_dn_fc | charge of a lone 1 ns up or dn pulse at vctrl = 0.85 V |
| q_both_fc, q_both_1p3_fc, q_both_0p4_fc | charge of the overlap alone at 0.85, 1.30 and 0.40 V, ideally zero |
| q_lead_fc, q_lead_1p3_fc, q_lead_0p4_fc | charge of a 1 ns lead ending in the overlap at 0.85, 1.30 and 0.40 V |
| pump_power_mw | pump supply power in the overlap case at 0.85 V |
| enable_error_pct | first up pulse after en rises, against a settled one |
| pump_cpu_s | CPU time of the run |
| measure_failures | count of measurements that failed, which must be 0 |
