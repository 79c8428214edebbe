# Main job stopped on an unmeasured row

`make loop` ran `signoff sim signoff/slarix.toml loop` and then the plot. `signoff sim` exits with status 1 whenever a row of the bench gives no value, and the loop bench's row `model_agreement` stays unmeasured until the loop model exists, so make stopped before the plot even when every run of the bench had passed. A scratch configuration with one measured and one unmeasured row showed the same exit status.

The loop targets now let `signoff sim` finish whatever its status, then require the bench's own log to exist and to hold no "slarix_bench: FAILED" line before they plot. The sign-off verdict itself still comes only from `signoff run` in `make test`.
