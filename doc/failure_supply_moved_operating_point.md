# Supply bench at moved supplies

## Failure
At slow_cold the supply bench failed at code 0 and 2.25 V, and with the HBTs isothermal at code 16 and 2.625 V: the
operating point at a moved supply converged only as a transient operating point, or not at all ("Transient op
failed, timestep too small"). Reading the lines at the end of a 2 us transient instead left them moving by 0.23 %
(filter bypass open) and 0.058 % (bypass closed) over its last 0.5 us, above the bench's own 0.05 % row.

## Cause
The operating point of the whole circuit at -40 C does not converge from the node voltages of a nearby supply. After
DONE the lines settle through the gate-line filter, and a 2 us run is too short for them.

## Fix
The bench reads the lines at the moved supplies at the end of a transient that holds each supply 3.5 us after its
move, with the filter bypass closed (it carries no DC current), and prints the largest movement over the last 0.5 us
of each hold as settle_pct under the own row supply_settle. One such run a code now walks through every supply. The
HBTs run isothermal in this bench. In the CI run of commit 901cad1 settle_pct was at most 0.0026 %, and
bias_change_pct at typ was 0.1203, 0.1793 and 0.2526 %, against 0.1202, 0.1790 and 0.2521 % from operating points
with self-heating on. When code 31 started its operating point from the supply ramp into code 16, with the four
differing code bits left free, it converged only as a transient operating point at slow_cold in a trial run of this bench,
so code 31 ramps itself and only code 0 starts from code 16's ramp.
