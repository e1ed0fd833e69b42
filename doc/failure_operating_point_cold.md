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
Every chain of states now starts where the chip starts, from a supply ramp with the controls held at the first
state's levels (2 us ramp, 6 us run, steps of 10 ns at most). In the state after DONE the filter bypass is held
closed throughout the ramp, and the .nodeset leaves out its driver and level shifter. With the bypass open the
lines were still settling through the filter at the end of the ramp, and the operating point that followed failed
at the nominal slow_cold corner. Opening the bypass 0.5 us before the end instead stopped the ramp at that edge
("timestep too small" in a channel's cascode, typ, sample 2), as longer steps across a control edge do. Each
later state of the replica search is reached by a short transient from a solved one, as the sequencer reaches it:
the code bits switch from the nearest code already solved, and the step edge moves the low state to the high one
(300 ns, steps of 1 ns at most). The end of the ramp or of the transient is the .nodeset of the state's own
operating point with self-heating, so every figure still comes from an exact DC solution. The .nodeset files leave
the thermal nodes out.

A DC sweep of the temperature from an operating point at 27 C was tried as the first step as well. It carried the
state after DONE to -40 C at the nominal slow_cold corner and for sample 2, but the operating point at 27 C of the
search's first state failed for sample 1 at code 23, so it was not kept.

The supply bench first carried the state after DONE from 2.25 to 2.75 V by a DC sweep of VDDA. At slow_cold,
code 16, the sweep lost its operating point between supplies with steps of 125 mV and of 25 mV alike. A ramp
straight to each supply then stopped with "timestep too small" in a channel's cascode at typ, 2.75 V, so every
other supply is now reached by moving VDDA in 100 ns from the solved state at the corner's supply. A run that ngspice can only finish as a transient operating point fails the bench.
