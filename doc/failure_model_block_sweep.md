# Block sweep of the model bench

## Failure
The model bench first took its bias-chain figures from one DC sweep of a code source with one point a code, the DAC
bits, STEP and HALF decoded from it by behavioural sources. Where a code change flipped two or more bits, Newton's
method did not converge from the previous point and ngspice fell back to gmin stepping. At typ the sweep of 96 states
took 92 000 iterations and 103 s of CPU, against about 25 s for the whole transistor side of the bench. Two points
a code took as long (83 000 iterations).

## Fix
Each control is now a piecewise-linear function of the sweep variable, so between two states of the path the bits,
STEP and HALF move linearly, and the sweep takes sixteen points a code. The path rises through the codes with the test
current low, raises STEP at code 31, falls through the codes with STEP high, and at code 0 lowers STEP as HALF rises.
At typ, with eight points a code, the 65 states took 4100 iterations and 4.5 s, but at fast_cold eight points
still left 82 gmin steppings and 134 s, where sixteen took 9.5 s. Only the points at whole states are read, and each of them is
an exact DC solution of that state.

The bench's file shares its name with the model package, and match.py puts benches/ at the head of the import path
when it is imported. The bench therefore imports the package before any bench module.

## Failure at -40 C
At slow_cold and fast_cold the sweep's first point failed with NaN in the kit HBT's temperature limiting, and gmin
and source stepping failed after it. A supply ramp and an isothermal operating point ahead of the sweep, as the
frozen-top benches start, did not help, because ngspice solves a DC sweep's first point from scratch and loads no
.nodeset there (an `op` before the `dc` in the same session changed nothing). An isothermal sweep from scratch failed
at slow_cold as well and took 95 s at fast_cold through gmin stepping at many points. Ramping VDDA within the
sweep path failed at 0.3 of the supply.

## Fix
Below 0 C the first point of the sweep is left to ngspice's transient operating point, and every later point is
solved by Newton's method from the one before. The transient operating point does load a .nodeset, and started from
scratch it stopped on its time step at both cold corners, so it starts from the state of a supply ramp and an
isothermal operating point, as the frozen-top benches do. The project's other
decks refuse a transient operating point because it can leave a latch anywhere. The block sweep holds no latch, so it
alone accepts one, prints a note when it was used, and fails when the DAC draws under 10 uA at code 0, which would
mean that the PTAT core sits in its off state.
