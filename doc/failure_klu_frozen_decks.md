# KLU on the frozen decks

## Failure
The cal and ramp benches solve their sequencer transients with KLU. To save CPU time in the match bench, KLU was also
given to every deck of the frozen top (supply ramps, operating points, code switches and the S-parameter runs). On
two typ mismatch samples it halved the S-parameter run's operating point (14.5 to 8.3 s) and gave the same
S-parameters to seven digits. It then failed in two ways. At slow_hot the gmin stepping that every operating point
above 100 C needs failed with KLU (dc_code22_low, sample 1). At ff, 2.25 V and -40 C, a crossing, the supply bench's
operating point at code 16 went to NaN on its first step, where the default solver solved the same deck in 9 s.
Restricted to 100 C and below, the saving over the default solver was within the spread of repeated runs once the
idle replica had its keep-alive, because the S-parameter run's operating point no longer needed gmin stepping.

## Fix
The frozen decks of the match, supply, drift and cal benches keep ngspice's default solver. KLU stays on the
sequencer transients, where it has run at every corner and crossing, and on the loops bench's decks at or below
100 C, whose operating point after DONE needs it at ff, 2.25 V and -40 C (note Front loops on the whole top).
