# Bias bench measures were not readable from the control block

The first run of `benches/bias_hold.sp` at ss_hot printed empty figures. Its `.meas` cards ran after the `run` command of the control block, and their results were not vectors there, so every `let` that used them failed. The measures now run as `meas` commands inside the control block, after `run`. A measure that fails still leaves its vector missing, so the figure built from it fails with an ngspice error instead of printing a stale value.
