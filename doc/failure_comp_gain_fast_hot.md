# Preamplifier gain below 200 at fast process, 125 C and 2.25 V

## Failure
A crossing run of benches/comparator.sp outside the four sign-off corners (ff, bcs resistors, 125 C,
VDDA 2.25 V, VDDD 1.08 V, IBIAS held at 10 uA) printed a gain of 145. The bcs resistors shrink the load drop, and at
125 C the input pairs' gm/ID falls to about 17. The cascodes also pushed the input pairs to 0.14 V of drain-source
voltage. Raising the cascode bias from 0.25 V to 0.4 V above VB only brought the gain to 159.

## Fix
A PMOS source mirrored from IBIAS now supplies half of each side's current, so the load resistors are 1.5 times
larger for a smaller drop. The same crossing now prints a gain of 342 (624 at typical) with no added supply current.
