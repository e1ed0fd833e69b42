# Replica search lost its operating point at -40 C

## Failure
The frozen-code search of the replica first solved two operating points per code, one with the test current at
-20 uA and one at +20 uA. At slow_cold the second one failed at code 16 with "Transient op failed, timestep too small"
in the PTAT pair, after gmin and source stepping had both failed and the kit HBT's temperature limiting had received
NaN. A fresh operating point of the high state failed the same way, and a DC sweep of the step control failed where
the level shifter's latch snaps over.

## Fix
The high state is now reached by a 1.5 us transient from the low state's operating point, as the sequencer reaches
it. The search reads the difference at the end and fails when it still moves by more than 3 uV over the last 0.5 us.
A shunt of 1 GOhm on every node also made the operating points converge, but it moved the line current by 2.3 %, so
it was not kept.
