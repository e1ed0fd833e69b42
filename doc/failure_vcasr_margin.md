# Replica cascode buffer had too little phase margin

## Failure
The VCASR buffer runs its pass device at about 5 uA, because the replica's cascode draws little base current. Its output pole sat close to the crossover, and the right-half-plane zero of the 0.6 pF Miller capacitor added lag. The first typical-corner run of benches/loops_ptat.sp gave 37.8 degrees at 5.2 MHz. Raising the Miller capacitor to 1.84 pF and the output cmim to 3 pF only reached 45 to 50 degrees at the four corners.

## Fix
A 20 kOhm rppd in series with the Miller capacitor moves its zero into the left half plane. The VCAS buffer got the same compensation. benches/loops_ptat.sp now gives 69 to 74 degrees for VCASR and 83 to 100 degrees for VCAS at the four corners.
