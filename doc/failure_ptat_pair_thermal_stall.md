# PTAT pair thermal stall

## Failure
In the CI run of commit f6ab99e, the S-parameter run's operating point failed at the cal bench's slow_cold corner and
at six mismatch samples ("Transient op failed, timestep too small", trouble with a PTAT pair device of the extracted
core). In the same run the loop bench's start-up ramp stopped at 0.2 ns at slow_hot (trouble with node TNG).

## Cause
The thermal nodes of the kit's npn13G2 stall Newton at -40 C and near zero current. The PTAT pair runs at 10 uA or
less a device, where its self-heating is negligible, but its thermal nodes are still solved. The loop bench's ramp
started with uic from an inconsistent state.

## Fix
The PTAT pair runs isothermal (selft=0) in every bench, which moved R_in by 0.06 % on two typ samples, and every
ramp that only gives a start runs isothermal throughout. The loop bench's ramp starts from the operating point at
zero supply. After the fix the cal bench passed at all four corners, but 6 of 120 mismatch samples still printed no
R_in in the CI run of commit 901cad1 (four at slow_cold in the S-parameter run, one at slow_hot in the replica
search, one at typ in its ramp). They stand on the pending list.
