# Latch kickback reversed the decision

## Failure
With 0.5 pF output storage capacitors and a set-reset latch driven directly from one latch node, the
typical-corner run of benches/comparator.sp decided 0 for +75 uV although the preamplifier delivered +18 mV
at the latch inputs. When CLK rose, the latch input pair pulled both inputs down by about 0.3 V and the
differential input reversed before the latch regenerated.

## Fix
The output storage capacitors were raised to 2 pF, so the same kickback charge moves the inputs about four
times less. Both latch nodes now drive identical inverters ahead of a NOR set-reset latch, so the load on the
two nodes no longer depends on the stored state.
