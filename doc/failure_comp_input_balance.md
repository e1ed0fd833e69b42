# Unequal input capacitance gave a systematic comparator offset

## Failure
With 6 pF on the replica input and only a 0.5 pF pad on ZQ, the offset bisection of benches/comparator.sp at
typical found 10 uV with no deliberate mismatch at all. The auto-zero switches' charge and the step itself
settle differently on the two inputs. With both inputs loaded equally the same bisection gave -0.6 uV.

## Fix
comp_preamp holds a 6 pF cap_cmim from INN to VSS, equal to the replica's capacitor on REP_IN. Note that this
also loads ZQ, whose step now settles with about the same 1.4 ns time constant as REP_IN.
