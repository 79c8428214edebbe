# Pump bench printed empty figures

The first run of `benches/studies/pump.sp` printed no value for `mismatch_pct` or `i_off_na`. Two things went wrong in its control block. A `let const.name = ...` does not create a new vector in the constants plot, so the currents saved from the first sweep were gone when the second sweep's plot was current. And a `let` with `<` inside its expression was read as an input redirection.

The bench now creates every vector that it carries between analyses in the constants plot before the first analysis, and compares with `lt`, `ge` and `ne`. A measure that fails still adds to `measure_failures`, and the deck then exits with status 1.
