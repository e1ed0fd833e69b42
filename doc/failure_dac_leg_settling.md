# DAC leg settling

## Failure
With the trim DAC's switched legs at four times their area (1.92u/10u a unit, half legs 1.91u/20u), the cal bench failed at two crossing corners, ss at 2.75 V and -40 C and ff with wcs passives at 2.5 V and 27 C. At 0.2 us after DONE the line currents were still 1.07 % below the operating point of the .ac run (channel 0: 2.066 mA against 2.0885 mA at slow_high_cold), so the bench refused to measure R_in. The run was `signoff sim records/crossings.toml cal` on commit 4e93b26.

## Cause
The longer legs carry more drain and gate capacitance on the summing node, so a code step (and the half-unit leg that turns on after the last decision) settles about ten times slower. The review of the changed plan had found 9 ns growing to 116 ns with an eighth of the channels' gate load. The larger legs also left the line-to-replica ratio where it was (1.16 % against 1.15 % sigma), because the fixed 47 units and the references set it.

## Fix
The legs are back at 1u/5u a unit and 1u/10u for the half leg, the size of one unit of the reference diode.
