# Operating point after DONE failed at -40 C

## Failure
The .ac run of the cal bench solves the state that the sequencer leaves: code held, replica, comparator and test
pair off. At slow_cold (code 23) that operating point failed gmin and source stepping, with NaN in the kit HBT's
temperature limiting, and the transient fallback ran for more than six minutes. The replica's HBTs sit at zero
current in that state, and the PTAT pair (xcore.xqa1) was named as the device in trouble. A DC sweep of VDDA in the
supply bench stopped the same way at 2.3 V.

## Fix
The idle replica gets about 1 uA from a long PMOS in dist_mirror (XPK) that conducts only while REN is low. The
benches no longer solve that state from scratch: a 1.5 us transient from the calibration state (REN high, whose
operating point converges) walks REN low, and its end state is handed to the .ac run as .nodeset lines. The supply
bench solves each of five supplies the same way, and every short transient limits its step to 1 ns, because longer
steps across a control edge gave NaN in the HBT self-heating node. With these changes the slow_cold .ac run at code 23
takes 17 s with no convergence aid.
