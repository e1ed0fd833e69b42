# Cascode bias shared with the reset level moved the stored offset

## Failure
The cascode gates of both preamplifier stages first hung on VCM, the node to which the auto-zero switches
return the latch inputs. That string also holds VB, which charges 22 pF of gate nodes and is still creeping
3 us after the bias turns on. When the switches opened, VB and VCM jumped by several millivolts, the cascodes
moved the drains of the input pairs, and the stage offset stored during auto-zero no longer matched. With the
deliberate three-sigma pair offsets, the bisection of benches/comparator.sp at slow_hot found 53 uV, and 74 uV
with a longer input pair.

## Fix
The cascodes take their gate voltage (VCAS) from a separate 10 uA copy of the VCM string that no switch
touches. The same bisection now gives 15 uV at typical and at slow_hot.
