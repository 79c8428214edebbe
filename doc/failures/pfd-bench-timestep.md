# PFD bench stopped on a time step too small

During the lock-window bisection in benches/pfd.sp at tt, some phase errors (for example 1.475 ns and 2.0625 ns) stopped the transient with "Timestep too small" at a reference breakpoint (27, 37 or 47 ns), naming a source branch (vdiv, vpfd). Other tolerance settings (reltol, abstol, chgtol, xmu, gear integration) and other edge times did not cure it, and a 10 fF wire load on the buffer inputs cured only one of the cases.

The kit standard-cell netlists carry no junction areas, so nodes inside the cells have almost no capacitance and the matrix turns stiff at an edge. The bench now sets `.options cshunt=1e-17`, a 0.01 fF capacitor on every node, and both failing cases then ran to the end.
