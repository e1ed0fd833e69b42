# Logic testbench judged a finished search against the next target

## Failure
The first run of the sequencer's Verilator testbench counted 141 mismatches on the unchanged RTL. Every search of the
target sweep after the first reported DONE at cycle 106 and the code of the search before it, with ERR, CODE and the
DAC bus wrong on the first checked cycle.

## Cause
The testbench set the new target and cleared its DONE record before it asserted reset for the next search. Reset is
asserted in the middle of a high phase, so the rising edge of that cycle still belonged to the finished search. That
cycle was checked against the new target, and the DONE still held by the old search was taken as the new DONE, 106
cycles after the old release.

## Fix
A search now asserts reset first and only then takes its new target and clears its records. The sweep, the three
resets in the middle of the search and the clock stops all print DONE at cycle 85, the target's own code and no
mismatch.
