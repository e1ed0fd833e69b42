# Bench stalls after the DAC re-centring and comparator resizing

## Failure
The CI run of commit dbd4130, the first with the re-centred DAC and the resized comparator, ended SIGNOFF FAIL on two
runs that had passed before:

- The cal bench's transient at fast_cold stopped at 3.70 us with "Timestep too small" on channel 7's cascode HBT,
  during the 10 us supply ramp, so r_in and cal_time had no fast_cold figure.
- The supply bench's operating point of code 0 at slow_cold, started from code 16's supply ramp with bit D4's driver
  and level shifter set, failed through gmin, source and transient stepping.

## Cause
Neither was traced to a fault in the circuit. The cal run's supply current shows short bursts of up to 48 uA near
3.5 to 3.7 us, at about 1 V of VDDA, where the bias blocks start up, and the kit HBT's model stops converging there at
the bench's loose charge tolerance. It stopped at the same place with chgtol=1e-12 and 2e-12 and with steps held to
50 ns, and at 5.1 us with 5e-13. The supply bench's start from another code's ramp was one more case of the failures
that had already made code 31 ramp itself.

## Fix
The cal bench runs at chgtol=3e-13. The fast_cold run then passed in 104 s of CPU (180 s at the default chgtol), and
the four corners passed in `signoff sim` of the cal bench. Every code of the supply bench starts from its own supply
ramp. Both passed in the CI run of commit 54f7a03.
