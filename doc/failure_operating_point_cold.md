# Operating points of the frozen top at -40 C

## Failure
The benches first solved every state of the replica search and the state after DONE as an operating point: the
isothermal circuit from scratch (every npn13G2 at selft=0), its node voltages handed as .nodeset to the circuit
with self-heating. At slow_cold, mismatch sample 1, the isothermal operating point of the high step state failed at
codes 16 and 22, and that of the low state at code 23: gmin and source stepping failed, and ngspice ended in a
transient operating point that stopped with "timestep too small" in the PTAT pair (xana.xcore.xqa1). Solved from
scratch with self-heating, the state after DONE failed the same way at slow_cold, sample 2, code 22, and at the
nominal slow_cold corner, code 23. An operating point of one state started from the .nodeset of another (a
neighbouring code, or the other step state) failed too, or needed gmin stepping.

A .nodeset that held the HBTs' and resistors' thermal nodes made things worse with the eight channels in place: the
state after DONE at slow_cold, sample 2, failed with NaN in the kit HBT's temperature limiting, and at typ every
Newton iteration took about five times as long (25 s in place of 5 s for the same operating point).

## Fix
Every chain of states now starts at 27 C, where the operating point converges from scratch, and a DC sweep of the
temperature in steps of 3 K or less carries it to the corner's temperature. Each later state of the replica search
is reached by a short transient from a solved one, as the sequencer reaches it: the code bits switch from the
nearest code already solved, and the step edge moves the low state to the high one (300 ns, steps of 1 ns at most).
The end of the sweep or of the transient is the .nodeset of the state's own operating point with self-heating, so
every figure still comes from an exact DC solution. The .nodeset files leave the thermal nodes out. A supply ramp
into each first state also worked for the search at slow_cold, samples 1 and 2, but the state after DONE at the
nominal slow_cold corner still failed from the end of that ramp, and the ramp cost 13 to 15 s a sample. A run that
ngspice can only finish as a transient operating point fails the bench.
