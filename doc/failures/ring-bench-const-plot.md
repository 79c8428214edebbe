# Ring bench lost its results between transients

The first version of `benches/ring.sp` stored each figure with `let const.name = ...` from inside a transient's plot. ngspice 45 reported the vectors as missing when the constants plot was read back, so every later expression failed and no figure was printed. Each result now leaves its transient's plot through a control-language variable (`set name = $&vector`) and is rebuilt in the constants plot, where the band tables are kept.
