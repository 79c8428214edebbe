| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| distance of vctrl from vmid when the first count window starts, from 0 V | at most 10 | 0.7403 | mV | ss_hot | 0.0071 | 0.7403 | met on the schematic |
| precharge_samples | at most 10 | 0.1435 | mV | tt sample 2 | 0.1306 | 0.1435 | met on the schematic |
| precharge_stretch | at most 0.001 | 0.7403 | mV | ss_hot | 0.0071 | 0.7403 | missed on the schematic (stretch) |
| precharge_cold | at most 10 | 1.2966 | mV | ss_hot temp=-40 | 1.2966 | 1.2966 | met on the schematic |
| tail_start_error | at most 0.5 | 0.078878 | % | ss_hot | 0.019602 | 0.078878 | met on the schematic |
| tail_start_tight | at most 0.01 | 0.078878 | % | ss_hot | 0.019602 | 0.078878 | missed on the schematic |
| a row with both limits | at least 0.001, at most 0.5 | 0.019602 | % | tt | 0.019602 | 0.078878 | met on the schematic |
| reset_unknowns | at most 0 | 0 |  | tt | 0 | 0 | met |
| flow_setup | at least 0 |  | ns |  |  |  | not measured |
