# Loop bench lost its operating point at slow_cold

## Failure
At slow_cold the operating point of benches/loops_ptat.sp did not converge. ngspice gave up on the PTAT pair's npn (xcore.xqa1, "Timestep too small" at frequency 0) after about four minutes, every .ac run that followed was empty, and the bench stopped with "meas ac ugf_ptat_hz when mag=1 fall=1 failed". The hand-written .nodeset in the deck (PG, V1, PA and PB) was not enough to steer it. The run was `signoff sim signoff/pulsebias.toml loops --corner slow_cold` on commit c21e500, 258 s of CPU time.

## Fix
benches/loops.py now ramps VDDA over 10 us in a transient of the same circuit (30 us in all, with the loops closed), writes the node voltages with wrnodev and passes them to the loop deck as .nodeset lines, in place of the hand-written ones. The same command then converged at slow_cold in 9 s of CPU time. On the final netlist it printed 75.8 degrees for the PTAT loop, 87.6 for the VCAS buffer and 72.5 for the VCASR buffer. The deck also prints pm_deg_ptat, pm_deg_vcas and pm_deg_vcasr by name.
