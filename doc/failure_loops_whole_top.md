# Front loops on the whole top

The loops bench measures the channel's loop and the replica's loop in both comparator phases inside pulsebias_analog,
with every block and the eight channels in place. Channel 0 and the replica are replaced by their break copies, with
Tian's injection pair between the input node and the input devices' bases. Channel 1 is a second break copy with its
strip disconnected, for the open-input margin. The corner's nominal code is held, as the match bench starts its search
there.

| loop | state | controls |
|---|---|---|
| channel, open input | after DONE | HALF high, BYP, REN, AZ, STEP, STROBE low |
| replica, auto-zero | calibration at -20 uA | BYP, REN, AZ high, HALF, STEP, STROBE low |
| replica, compare | calibration at +20 uA | BYP, REN, STEP high, HALF, AZ, STROBE low |

## Failures

Three problems were met with `signoff sim signoff/pulsebias.toml loops` at the four corners.

- Each state's loop runs started from the node voltages of that state's own solved operating point, with the
  self-heating nodes left at ambient. The first Newton step then went to NaN in the kit HBT's temperature limiting,
  and ngspice fell back to gmin stepping. At typ this cost about 3 s an operating point, and at slow_cold the
  operating point of the closed-cell run fell back to a transient one.
- Solved straight from the supply ramp with the changed controls' paths set, the auto-zero state at slow_cold and
  the compare state at fast_cold printed no unity-gain crossing, so the circuit had settled elsewhere.
- The first check of the break copy compared channel 0's copy with channel 1's cell and read 0.135 %. The drawn
  core's lines differ by up to 0.4 % in |Z_in| at 100 MHz (15.015 to 15.079 Ohm at typ).

## Fix

At or below 100 C the state after DONE is solved from one supply ramp, auto-zero from it and compare from auto-zero,
each with the changed controls' paths set. Every loop run then starts from all node voltages of its own state, the
self-heating nodes included, and converges without gmin stepping. Only the auto-zero operating point still goes through
gmin stepping, and it converges at every corner.

Above 100 C every operating point goes through gmin stepping from any start, which discards the start. At slow_hot the
three loops printed the same margins to six digits when solved from nothing as when solved from the ramp's state, in
about half the CPU time (41 s against 82 s), so no ramp is run there.

These runs solved with KLU at or below 100 C. Without it, the operating point after DONE went to NaN on its first
Newton step at the crossing ff, 2.25 V, -40 C (bcs), where KLU solves it through gmin stepping, so the bench's decks
keep KLU at or below 100 C and the default solver above.

The copy check now puts the copy and the cell on the same line (channel 0) in two runs and reads 0 % at every corner.
The bench fails above 0.01 %.

## Results

Margins in degrees at the corners' nominal codes, and the bench's ngspice CPU time (the PTAT deck and its ramp
included):

| corner | code | channel | auto-zero | compare | open input | CPU (s) |
|---|---|---|---|---|---|---|
| typ | 15 | 166.2 | 89.6 | 88.4 | 73.2 | 34.6 |
| slow_cold | 22 | 167.5 | 89.0 | 87.9 | 72.9 | 40.5 |
| slow_hot | 24 | 164.6 | 88.4 | 90.9 | 71.6 | 80.9 |
| fast_cold | 8 | 167.6 | 92.4 | 87.1 | 74.5 | 37.0 |

The open-input margin is printed as pm_open_deg and is not judged by the stability row.
