# Front loop deck's operating point on the real bias chain

## Failure
With the front's loops on three copies of the real bias chain (benches/loops_front.sp), every .op and every .ac run's own operating point went through gmin stepping, at 13 to 40 s each, and the deck took 112 to 333 s of ngspice CPU at typ. Two causes were found with `signoff sim signoff/pulsebias.toml loops --corner typ` and op-only copies of the deck in the run folder:

- The idle replica after DONE, held at the 1 uA keep-alive, sent the kit HBT's thermal limiting to NaN on the first Newton step ("The temperature limiting function received NaN").
- From the ramp's state the operating point needs about 300 Newton steps, and ngspice gives up after 100.

An operating point solved at another code than the ramp's fell back to a transient operating point at slow_cold and gave a line of 1.08 mA where 1.98 mA was expected.

## Fix
Resistors stand in for the idle replica, which lies outside the channels' loops. The deck's cells run isothermal and only the break copies keep their self-heating, the deck allows 500 Newton steps (`.option itl1=500`), and the ramp runs at the code that the deck then solves. The bench now fails on a transient operating point. At typ the deck then took 24 s with no gmin stepping and printed 165.1, 96.2 and 88.3 degrees for the channel, auto-zero and compare loops.

At slow_hot the deck still went through gmin stepping in every analysis (531 s at commit 6772fe9), and at fast_cold (commit b685141) its operating point fell back to a transient, which the bench refuses. Both are open.

## Status
This deck was not taken into the loops bench. The bench now solves the front's loops inside the whole top from one
supply ramp a corner, as the note Front loops on the whole top describes, and no longer uses stand-ins.
