# Comparator preamplifier too slow for the 50 ns compare window

## Failure
The first preamplifier sized its input pairs for a current density ten times too low (600 um wide at 40 uA).
Their drain and gate capacitance put the -3 dB point near 8 MHz. The replica input (240 Ohm with 6 pF) steps
more slowly than the ZQ input, and the preamplifier was still recovering from that transient when the latch
clock arrived 50 ns after the step. In the typical-corner transient of benches/comparator.sp the +75 uV
decision came out 0, because the recovering transient was worth about 80 uV at the input.

## Fix
The pairs were resized from the gm/ID sweep to 0.4 uA/um (gm/ID near 21), and both stages got an NMOS cascode,
so the second stage no longer loads the first through its Miller capacitance. A 6 pF capacitor on INN now
matches the replica's 6 pF, so the two inputs step alike (see failure_comp_input_balance.md). The preamplifier
reaches 16 MHz at typical, and every corner decides +75 uV and -75 uV correctly.
