# Crossing corners

The four locked corners move process, supply, temperature and passives together. The crossing record pulls them
apart, so that a fault hidden by a lucky pairing shows. With the three locked corners that sit at the extremes, its
seven corners cover every combination of slow and fast process, 2.25 and 2.75 V and -40 and 125 C (passives and HBT
at the process's own side), and the two pairings of passives against transistors. Each corner runs the cal, ramp,
startup, supply, loops, match and model benches on the extracted core, with the same rows as CI. The matching and
sample R_in rows hold at every crossing (30 mismatch samples each), where CI holds matching at typ and the sample rows at the four locked corners. You can repeat the record with
`make crossings`, which runs `records/crossings.toml` outside CI.

| corner | process | VDDA | temp | passives and HBT | why |
|---|---|---|---|---|---|
| slow_high_cold | ss | 2.75 V | -40 C | wcs | slow transistors with the most supply, the largest V_CE at cold |
| slow_high_hot | ss | 2.75 V | 125 C | wcs | slow transistors, most supply, hot |
| fast_low_cold | ff | 2.25 V | -40 C | bcs | fast transistors with the least supply at cold |
| fast_low_hot | ff | 2.25 V | 125 C | bcs | fast transistors with the least headroom at the lowest V_BE |
| fast_high_hot | ff | 2.75 V | 125 C | bcs | fast transistors, most supply, hot |
| fast_wcs_passives | ff | 2.5 V | 27 C | wcs | fast transistors against high resistors and capacitors |
| slow_bcs_passives | ss | 2.5 V | 27 C | bcs | slow transistors against low resistors and capacitors |

## Results

| figure | limit | slow_high_cold | slow_high_hot | fast_low_cold | fast_low_hot | fast_high_hot | fast_wcs_passives | slow_bcs_passives |
|---|---|---|---|---|---|---|---|---|
| R_in of the eight channels at 100 MHz (Ohm) | 13.5 to 16.5 | 15.00 to 15.06 | 15.04 to 15.10 | 15.06 to 15.13 | 15.41 to 15.48 | 15.22 to 15.29 | 15.00 to 15.06 | 15.30 to 15.37 |
| phase of channel 0 at 100 MHz (deg) | | -0.45 | -0.35 | -0.13 | -0.02 | -0.10 | -0.43 | -0.08 |
| code found | | 21 | 23 | 8 | 9 | 9 | 21 | 8 |
| DONE after the 10 us ramp (us) | at most 10 | 8.454 | 8.454 | 8.454 | 8.454 | 8.454 | 8.454 | 8.455 |
| steady power, lines excluded, logic estimate included (mW) | | 0.459 | 0.876 | 0.392 | 0.630 | 0.779 | 0.554 | 0.535 |
| PTAT core settling after the ramp (us) | at most 5 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| line current change from 2.25 to 2.75 V (%) | at most 2 | 0.188 to 0.381 | 0.359 to 0.717 | 0.060 to 0.131 | 0.181 to 0.364 | 0.182 to 0.365 | 0.050 to 0.103 | 0.477 to 0.898 |
| largest line movement at the end of a hold (%) | at most 0.05 | 0.0029 | 0.0084 | 0.0000 | 0.0003 | 0.0006 | 0.0001 | 0.0168 |
| largest V_CE of any npn13G2, 2 us and 50 us ramps (V) | at most 1.6 | 1.348 | 1.169 | 1.356 | 1.083 | 1.084 | 1.276 | 1.294 |
| largest V_CB of any npn13G2, 2 us and 50 us ramps (V) | at most 5.1 | 0.925 | 1.022 | 0.804 | 0.858 | 0.854 | 0.782 | 1.070 |
| smallest phase margin of every loop (deg) | at least 45 | 73.0 | 75.5 | 62.7 | 71.1 | 71.1 | 73.9 | 67.7 |
| largest error of the model's R_in against the transistors (%) | at most 3 | 0.20 | no figure | 2.13 | 2.53 | 1.57 | 0.28 | 2.06 |
| matching, sigma of channel 0 against the mean over 30 samples (%) | at most 1 | 0.174 | not run | not run | not run | not run | not run | not run |
| R_in of the 30 mismatch samples (Ohm) | 13.5 to 16.5 | 14.515 to 15.447 | not run | not run | not run | not run | not run | not run |

Every figure that printed meets its row, and every channel also lies inside the 5 % stretch (14.25 to 15.75 Ohm).
The largest V_CE over all crossings is 1.356 V (the CTAT cascode xctat.xqk on the 2 us ramp at fast_low_cold), 0.244
V below vce_max. The power row binds typical alone; at slow_high_hot the idle power is 0.876 mW, mostly the
keep-alive and the cascode base currents at 125 C and 2.75 V. The loops bench solves its loops at code 16 at the
crossings, where it has no nominal code of its own. The mismatch samples at slow_high_cold found codes 17 to 26.

Two parts are missing, and both stand in the pending list:

- The model bench printed no figure at slow_high_hot. The operating point of code 23's low state, solved from
  scratch as every operating point above 100 C is, failed through gmin and source stepping and then as a transient
  operating point.
- The match bench ran at slow_high_cold alone. A sampled row that names no corners holds at the first corner only,
  so this run's record did so; the record now names all seven crossings for the matching and sample R_in rows, and
  the other six (180 samples, about 44 CPU minutes each at slow_high_cold's pace) have not been run.

The figures come from `make crossings JOBS=8` on commit 647fa6a, run on 2026-12-24 from 09:16 to 09:32 on 8 cores.
Its ngspice CPU time was 118.0 minutes over 655 runs: ramp 1653 s, cal 1053 s, loops 737 s, match 2623 s (30
samples), model 555 s, supply 435 s and startup 25 s. It ended with make's error, because the model bench failed at
one crossing, so make did not print the CPU table; `.ci/cputime.py build/crossings_cpu.log` printed it.

## Earlier runs

On commit 687fef9 the cal, ramp, startup, supply and loops benches met every row at the seven crossings, with the same
figures as above except the power, which did not yet include the logic estimate (0.438 mW at slow_high_cold). That
run did not run the match and model benches.

On commit 8cd6f7f the ramp bench overstressed the channels' devices at slow_high_cold (1.631 V) and at
fast_high_hot (1.676 V), and the cal bench stopped during its ramp at slow_high_cold. The note Line currents ahead of
the channels at power-up gives the causes and the fixes. On commit a65e57c the supply bench's operating point went to
NaN at fast_low_cold with KLU (note KLU on the frozen decks), and on commit bb5ff20, with the front's loops on the
whole top, the loops bench's operating point after DONE did the same there without KLU (note Front loops on the whole
top).
