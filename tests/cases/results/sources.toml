# Results page test case: bench sources
[bench.bias_hold]
source = "schematic"
runs = "bias_hold bench"

[bench.tail_startup]
source = "schematic"
runs = "tail_startup bench"

[bench.reset]
source = "logic simulation"
runs = "Icarus reset test"

[design]
title = "Block figures"
text = "Figures that no row of the case judges."

[[design.figure]]
bench = "bias_hold"
name = "vmid_v"
about = "vmid"
unit = "V"

[[design.figure]]
bench = "tail_startup"
name = "tail_final_ua"
about = "Settled ring tail current"
unit = "uA"
