# Results page test case: short rows of the bias_hold, tail_startup and reset benches
# The run in run/ is signoff run --only spec,faults of this configuration on a copy of the project
# with the fault patch precharge_offset.patch, its logs cut to their figure lines.
kind = "models"
kit = "sky130"
name = "slarix"

[models]
no_liberty = "the test case judges rows of the project's own benches only"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[library]
cells = ["bias", "filter", "v2i", "ring", "pump", "phasebuf", "divider", "refbuf", "pfd"]
schematic = "blocks/{cell}.spice"

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "reset"
command = "make -s reset-figures"
no_corners = "logic simulation has no process corner"

[[bench]]
name = "bias_hold"
deck = "benches/bias_hold.sp"
as_printed = ["vctrl_err_mv"]

[[bench]]
name = "tail_startup"
deck = "benches/tail_startup.sp"

[[spec]]
name = "precharge_error"
figure = "bias_hold.vctrl_err_mv"
max = 10
unit = "mV"
about = "distance of vctrl from vmid when the first count window starts, from 0 V"

[[spec]]
name = "precharge_samples"
figure = "bias_hold.vctrl_err_mv"
max = 10
unit = "mV"
samples = 2
corners = ["tt"]
reason = "two mismatch samples at tt keep the case short"

[[spec]]
name = "precharge_stretch"
figure = "bias_hold.vctrl_err_mv"
max = 0.001
unit = "mV"
stretch = true

[[spec]]
name = "precharge_cold"
figure = "bias_hold.vctrl_err_mv"
max = 10
unit = "mV"
corners = ["ss_hot"]
at = {temp = [-40]}
reason = "a moved temperature, as the ring's extremes use"

[[spec]]
name = "tail_start_error"
figure = "tail_startup.tail_start_error_pct"
max = 0.5
unit = "%"

[[spec]]
name = "tail_start_tight"
figure = "tail_startup.tail_start_error_pct"
max = 0.01
unit = "%"

[[spec]]
name = "tail_start_band"
figure = "tail_startup.tail_start_error_pct"
min = 0.001
max = 0.5
unit = "%"
about = "a row with both limits"

[[spec]]
name = "reset_unknowns"
figure = "reset.unknown_bits"
max = 0
corners = ["tt"]
reason = "logic simulation has no process corner"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "a row whose bench is not built"

[[fault]]
patch = "tests/cases/results/precharge_offset.patch"
fails = "spec:precharge_error"
