# TSPC row of the delay table never toggled

The first run of `sizing/make_tables.py` at tt stopped with "TSPC divider output did not follow the clock edge". The nine-transistor divide-by-two had its data input fed from `q`, the output inverter. That node carries the sampled data itself, so the stage held its state and never toggled. The data input now takes `qb`, the third stage's node, and the divider toggles on every rising clock edge at all three corners.
