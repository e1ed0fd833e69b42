# Bench starts after the TopMetal2 row change

## Failure
With the VDDA rows of TopMetal2 5 um apart (note Space between the VDDA rows of TopMetal2), 44 extracted
capacitances of the core moved by 0.06 % at most, and the CI run of commit 85c0f3e ended SIGNOFF FAIL on three runs
that had passed on the same benches before:

| run | what stopped |
|---|---|
| loops bench, slow_cold | auto-zero operating point, started from the state after DONE with four controls' paths set: NaN in the kit HBT's temperature limiting on the first Newton step, then gmin, source and transient stepping failed |
| match bench, slow_cold sample 23 | isothermal operating point after DONE, started from a supply ramp with the filter bypass held closed: it converged only as a transient operating point |
| match bench, fast_cold sample 17 | switch from code 8 to code 9, bit D0 moved over 10 ns: timestep too small 4.5 ns after the edge, in D0's driver |

Each start came from a transient (a supply ramp or a code switch), which the capacitances reach. Nothing else in
these runs had changed.

## Fix
Each was run again by hand from the CI run's decks. The three changes below each solved the run that had stopped,
and are now the benches' method:

- The loops bench starts auto-zero from a supply ramp of its own, as it starts the state after DONE. Auto-zero then
  converged at once. Started from the state after DONE with every node set, the thermal nodes included, it needed
  gmin stepping.
- Every supply ramp holds each control at the state's own level, the filter bypass too, so the .nodeset sets no
  control's path. Sample 23's operating point then converged at once. Leaving the bypass's path as the ramp left it
  took gmin stepping, which landed the comparator's decision latch in the other state.
- A code switch moves its bits over 50 ns. Sample 17's switch then ran through, as it did with steps of 0.5 ns at
  most or with trapezoidal integration.

`signoff sim` of the match, supply and loops benches at slow_cold and fast_cold and of the loops and drift benches
at typ, on 85c0f3e with these changes, printed every figure. Every run that had printed in the CI run of 85c0f3e
printed the same figures to the printed digit (61 runs), and the three above printed too. The loops bench's extra
ramp cost 11 s of CPU at fast_cold and 22 s at typ in that run.
