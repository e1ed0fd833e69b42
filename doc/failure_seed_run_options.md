# Looser options on the seed runs

## Failure
The supply ramps that only give an operating point its start cost 10 to 18 s of CPU each, two per mismatch sample.
Run at reltol 1e-3, or with gmin 1e-10 and trapezoidal integration added, they took 6 to 11 s and the operating
points that followed converged in 15 to 21 Newton iterations with the same figures. But over 16 match samples
(signoff sim with --samples 4 at each corner) two ramps stopped with "Timestep too small" at a PTAT pair device,
slow_cold sample 2 at 1.13 us and fast_cold sample 4 at 1.55 us. The ramp of typ sample 14 stops the same way at the
header's own options (0.60 us), and passes at several looser ones.

## Cause
The stall depends on where the time steps fall during the PTAT core's start-up, so any change of options moves it
to other samples. No setting tried passed every ramp.

## Fix
The seed runs keep the header's options, which stalled one ramp in 240 in the CI runs of commits 901cad1 and 10e218e.
typ sample 14 stayed a listed miss of the match bench's rows until the DAC was re-centred. In the CI run of commit
54f7a03 it printed, and typ sample 27 and fast_cold sample 27 stopped instead.

## A second way for a stopped seed
On the re-centred DAC (commit 85bcd97) the match bench at fast_cold lost three samples: the supply ramps into the
S-parameter runs of samples 18 and 23 stopped at 0.64 and 0.57 us on a PTAT pair device, and sample 27's code switch
into code 11 stopped 4.5 ns after its edge on the replica's diode. A second way was tried for each (the same ramp
over 3 us, and the nearest code's solved state with the changed bits' paths set). With it the three samples printed
codes 10, 9 and 10 and R_in of 15.46 to 15.61, 15.31 to 15.41 and 14.87 to 14.99 Ohm. It was removed again, because
a command bench must exit non-zero when a simulation in it fails, so signoff voided those samples all the same. In the CI run of
commit 54f7a03, with the resized comparator as well, samples 18 and 23 printed and sample 27 stopped again.
