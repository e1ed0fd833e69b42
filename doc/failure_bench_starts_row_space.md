# Bench starts after the TopMetal2 row change

## Failure
With the VDDA rows of TopMetal2 5 um apart (note Space between the VDDA rows of TopMetal2), 44 extracted
capacitances of the core moved by 0.06 % at most, and the CI run of commit 85c0f3e ended SIGNOFF FAIL on three runs
that had passed on the same benches before:

| run | what stopped |
|---|---|
| loops bench, slow_cold | auto-zero operating point, started from the state after DONE with four controls' paths set: NaN in the kit HBT's temperature limiting on the first Newton step, then gmin, source and transient stepping failed |
| match bench, slow_cold sample 23 | isothermal operating point after DONE, started from a supply ramp: gmin and source stepping failed, and it converged only as a transient operating point |
| match bench, fast_cold sample 17 | switch from code 8 to code 9, bit D0 moved over 10 ns: timestep too small 4.5 ns after the edge, in D0's driver |

Each start came from a transient (a supply ramp or a code switch), which the capacitances reach. Nothing else in
these runs had changed.

## Cause
Sample 23's operating point needed 106 Newton iterations from the ramp's state, and ngspice gives up the direct
solve after 100 (itl1) and turns to gmin and source stepping, which failed. The other two were not traced further.

## Fix
- An operating point started from a .nodeset at or below 100 C may take up to 500 Newton iterations. Sample 23's
  converged at once, to the state that a 12 us ramp and a ramp with the bypass open also reached. Slow_cold
  samples 11 and 27, whose operating points had needed gmin stepping in the same CI run, converged at once too.
- The loops bench starts auto-zero from a supply ramp of its own, as it starts the state after DONE. Auto-zero then
  converged at once. Raising the Newton limit did not help it, and with every node set, the thermal ones included,
  it needed gmin stepping.
- A code switch moves its bits over 50 ns. Sample 17's switch then ran through, as it did with steps of 0.5 ns at
  most or with trapezoidal integration. Raising the iterations per time step to 50 did not help it.

Two other changes were tried on the CI run's decks and dropped. Ramps with the filter bypass at its own level,
open after DONE, passed all 60 slow_cold and fast_cold match samples, but the model bench's ramp at fast_cold in
the planted channel_feedback_cap fault stopped at 0.72 us on the CTAT reference's HBT (CI run of commit 0f99492).
Leaving the comparator's internal nodes out of the .nodeset after DONE, where it carries no bias, solved sample 23
but stopped slow_cold sample 11 the same way.

`signoff sim` of the match, supply and loops benches at slow_cold and fast_cold and of the loops and drift benches
at typ, on 0f99492 with the bench code of this fix, printed every figure. The 64 runs that had printed in the CI run
of 85c0f3e printed the same figures to the printed digit, and the three above printed too. The planted
channel_feedback_cap fault's model bench ran at all four corners and printed its errors.
