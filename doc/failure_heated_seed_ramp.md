# Self-heating on the S-parameter run's seed ramp

## Failure
In the CI run of commit 71c2fe9 the S-parameter run of typ sample 21 found no operating point. Its seed ramp runs
every npn13G2 isothermal, so the .nodeset that it gives leaves the channels' thermal nodes at ambient, and the
operating point with self-heating went through dynamic gmin, true gmin and source stepping and failed after 187 s.

## Attempt
The seed ramp was run with self-heating on (the PTAT pair still isothermal) and its thermal nodes were kept in the
.nodeset. On typ sample 21 of that run's tree the ramp took 14.9 s against 13.5 s, and the operating point
converged through dynamic gmin stepping in 27 s. Over the 30 slow_cold samples (signoff sim of the match bench at
slow_cold on the tree of commit 405dab2 with this change) the ramp of sample 26 stopped with "Timestep too small" at
1.16 us on a channel's cascode device, and the 29 others took 1632 s of CPU against 1335 s in the CI run, with other runs sharing the machine.

## Outcome
Undone. It mends one sample at typ and breaks another at slow_cold, at more CPU. After the DAC was re-centred and
the comparator resized, typ sample 21 printed its R_in in the CI run of commit 54f7a03, and typ sample 27 stopped
in its seed ramp instead.
