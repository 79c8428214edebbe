# Detector reset pulse moved with the time step

The model bench's detector run read a reset pulse of 740, 761 and 819 ps at tt with the largest time step unset, at 50 ps and at 100 ps. The kit cells' output edges are some tens of picoseconds long, and a crossing interpolated across a step of 100 ps lands well away from the edge. With the step unset the run also took 309 s against 93 s. The run now caps the step at 25 ps, and the reset pulse agrees with the detector's own bench (0.737 ns against 0.725 ns, two inv_2 loads on every output in both).
