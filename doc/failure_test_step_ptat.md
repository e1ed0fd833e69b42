# Test step starved the replica at slow_hot

## Failure
The test pair took both its 20 uA sources and its 40 uA sinks from I_P, so the step was PTAT. It reached +26.0 uA and -25.3 uA at slow_hot and only +15.8 uA and -15.0 uA at slow_cold. The replica's X diode carries about V(T)/R_b less the test current, and at slow_hot V(T)/R_b is close to 26 uA, so the diode starved in the high state. The frozen-code replica step at slow_hot (step_difference in benches/decks.py, operating points of both step states) gave the replica's X at 1.26 V in the low state and 0.26 to 0.28 V in the high state at codes 0, 16 and 31. The step difference stayed positive (46.4, 32.9 and 23.5 mV), so the search could not work at that corner.

## Fix
The test pair's reference is now the sum of 0.7 I_P and a V_BE/R copy from ctat_ref, about 20 uA in all. Its 40 uA sinks are fed from that sum through their own diode, while the comparator bias stays at I_P. The step is +18.3 and -17.9 uA at slow_hot, +18.1 and -17.5 uA at slow_cold, +20.0 and -19.5 uA at typ and +22.1 and -21.5 uA at fast_cold. Both parts scale with the rppd sheet resistance, so the product of the test current and R_b, which sets the diode's current in the high state, holds at every corner. The replica's X now stays between 1.08 and 1.65 V in both states at every corner, and the step difference changes sign within the code range at all four corners. The replica itself is unchanged.
