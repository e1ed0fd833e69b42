# Operating points of the frozen top and their starts

## Failure
The CI run of commit e56db4a, the first with the idle replica's keep-alive and the V_BE multiplier's diode, printed no
figure at 6 of 120 mismatch samples and stopped the supply bench at typ:

| run | what stopped |
|---|---|
| slow_cold samples 22, 23, 27 | S-parameter run's operating point after DONE, NaN on the first Newton step |
| slow_hot samples 6, 21 | operating point after DONE, and the first code's low state, through gmin stepping |
| fast_cold sample 27 | code switch into code 11, timestep too small at the replica's diode 4.5 ns after the edge |
| supply bench at typ, code 31 | supply ramp into its state, timestep too small at 0.6 us |

Each of these runs started from the state of a supply ramp or of a code switch, as every operating point of the
frozen top had done, with the thermal nodes of the HBTs at ambient.

The decks of that run were solved again by hand. From scratch, with no .nodeset, the 47 operating points after DONE
and the 127 low states at typ and slow_hot all converged, including the two that had stopped, with the same node
voltages and line currents to eight digits as from the ramps. At fast_cold all 109 converged. At slow_cold 7 of 30
operating points after DONE and 21 of 82 low states failed from scratch, and an isothermal solve from scratch failed
too. From the ramp's state, an isothermal operating point first and then the self-heating one from its node voltages
solved every slow_cold deck that had failed either way. The code switch of fast_cold sample 27 ran through when
isothermal.

## Fix
At and above 0 C the frozen top's operating points are solved from scratch, and the supply bench's walk starts from
such an operating point. Below 0 C a search's first low state and the state after DONE start from a supply ramp, a
later code's low state from an isothermal code switch, and each is solved isothermal first and then with
self-heating from that state. The high state of the test step is still solved from the low one. Every operating
point still runs with self-heating on, so no figure depends on a start. Ten samples run by hand on commit 687fef9
(the six that had stopped, slow_cold samples 11 and 16 and typ samples 1 and 27) all printed, and the four that had
printed before gave the same figures to the printed digit.
