# Line currents of a mismatch sample lost their operating point

## Failure
The match bench first took the line currents from an operating point started at the settled state's node voltages.
In CI, mismatch sample 4 at slow_cold (code 27, 2.25 V) failed that operating point with NaN in the kit HBT's
temperature limiting and "Transient op failed", although the transient that walked REN low had run cleanly. One failed
sample voids the matching row.

## Fix
The line currents are now read at the end of that transient, run to 3.5 us with the filter bypass closed, and
accepted when they moved by less than 0.05 % over its last microsecond. Where the transient had to start from a supply
ramp and the lines are still settling, a run three times as long follows, and the operating point is only the last
fallback. Sample 4 then gave its line currents in 38 s from the first transient. Sample 11 at slow_cold (code 31) needed
the ramp, was still settling at 3.5 us, and its operating point failed as well, which is why the longer run was added.
