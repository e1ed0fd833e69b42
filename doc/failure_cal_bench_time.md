# Calibration bench near its time limit

## Failure
The first calibration transient took 9.5 minutes at typical and 9.3 minutes at slow_cold on one thread, against a
limit of 10 minutes a corner, before the .ac run and the replica search were added. Most time points sat on clock
edges: each edge of the 10 MHz bench clock switched the kit buffer that received CLK, and the step size fell to about
10 fs for some 40 points on every edge, through the ramp and the idle time after DONE alike.

## Fix
The clock now goes straight to the sequencer's input bridge, with an estimated 10 fF of gate and wire load on the pin.
The bench's print step was raised from 2 ns to 20 ns. The same slow_cold transient then took 5.6 minutes, and the
typical one 3.8 minutes. KLU was tried as well and was a quarter faster, but it stopped with "timestep too small" at
slow_cold, so the bench keeps ngspice's default solver.
