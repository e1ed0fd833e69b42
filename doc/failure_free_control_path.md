# Control paths left free in a .nodeset

## Failure
In the CI run of commit 901cad1 the S-parameter run's operating point failed at slow_cold samples 4, 20, 21 and 26
("Transient op failed, timestep too small", after dynamic gmin stepping, true gmin stepping and source stepping had
failed), and at the other slow_cold samples it took 34 s of CPU on average. The .nodeset came from a supply ramp
with the filter bypass held closed, and it left out the bypass's driver and level shifter, which the operating point
had to find with the bypass open.

## Cause
A level shifter is a latch. With its nodes left without a value, the first Newton step put both sides of the latch
far from either stable state, the currents of that step drove the HBTs' thermal limiting to NaN, and ngspice fell
back to gmin stepping, which at -40 C did not converge. The same happened to a high test-step state solved from the
low state with the step's path left free (one failure in four at slow_cold), and to a code solved from its
neighbour with the changed bits' paths left free.

## Fix
A control that differs between the state written and the run that reads it now has its driver and level shifter
set from another control of the same state that already has the new level: every control's path is the same
circuit. Rerun by hand from the CI run's own ramp states, the four failing samples converged in about 15 Newton
iterations (2.1 to 2.5 s of CPU), with line currents equal to the last printed digit where a reference exists.
The high test-step state is now solved this way from the exact low state, with no 300 ns transient between them.
In the CI run of commit 10e218e the four slow_cold samples printed their R_in, but typ sample 21's S-parameter run
failed the same way (it had converged with the bypass path left free, 12.3 s by hand from the same ramp state). It
stays a listed miss of the match bench's rows.

A code solved from its neighbour with the changed bits set the same way still failed at slow_cold sample 1 (code 23
to 22), so a code change keeps its 300 ns switching transient at -40 C and 27 C. At slow_hot every operating point
of the search goes through gmin stepping whatever its start, and the transient's own operating point cost a third
of that corner's match CPU, so above 100 C a code is solved straight from its neighbour. Eight slow_hot samples run
that way printed the same crossing, ch_dev_pct and R_in as the CI run of commit 10e218e, at 63 to 103 s of CPU a
sample against 71 to 187 s. In the CI run of commit 85ec77a one code solved this way did not converge (slow_hot sample 20,
code 31 from code 30), and that sample stays a listed miss. The change took the whole run's ngspice CPU from 156.4 to
148.6 minutes.
