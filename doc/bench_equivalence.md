# Bench equivalence

The cal, match, supply and drift benches take their figures from DC operating points and short runs, where the
first cut waited for long transients to settle. This note shows how each state is solved and what each shortcut
was checked against. Every check below was run once at typical and once at slow_cold, the corner where operating
points are hardest to find. If you change a bench's method, repeat the check that covers it.

## How a state is solved

Every figure is read from an operating point with the HBT self-heating on, or from a small-signal run about one.
An operating point of the frozen top solved from scratch fails at some codes at -40 C, so each one starts from a
.nodeset that a short run leaves:

| state | reached by | then |
|---|---|---|
| first code of a replica search, step low | supply ramp with the controls held (2 us ramp, 6 us run, steps of 10 ns at most) | operating point |
| later code, step low | the code bits switched over 50 ns from the nearest code already solved (300 ns, steps of 1 ns at most); above 100 C the nearest code's solved state, with the changed bits' drivers and level shifters set for their new levels | operating point |
| step high | the solved low state, with the step's driver and level shifter set as for the high level | operating point |
| after DONE (lines, R_in) | supply ramp as above, with the filter bypass held closed | S-parameter run |
| after DONE, cal bench | the calibration transient's own end at 22 us, its nodes renamed for the frozen top | S-parameter run |
| after DONE at the other supplies (supply bench) | one transient from the operating point at the corner's supply, VDDA moved in 100 ns to each supply in turn | the end of each supply's 3.5 us hold, with the filter bypass closed, steps of 50 ns at most |

The filter bypass carries no DC current, so holding it closed during the ramp only settles the lines faster. The
.nodeset then gives the bypass's driver and level shifter the values of another control that is low in the same
state, because every control's path is the same circuit. Left without a value, that path sent the first Newton
step astray (see the note on control paths left free in a .nodeset). From a .nodeset at or below 100 C, Newton may
take up to 500 iterations where ngspice's default is 100, before ngspice turns to gmin and source stepping. The loops
bench starts its state after DONE and its auto-zero state each from a supply ramp of its own. The .nodeset files also leave out the thermal nodes of the HBTs and resistors (see the note on operating
points at -40 C). A run that ngspice can finish only as a transient operating point fails the bench, and no run is repeated
with other settings.

The supply bench runs its HBTs isothermal (selft=0 on every npn13G2 instance), and it reads the lines at the other
supplies from a transient, not from operating points. Each code takes one run. Its first point is the operating point
at the corner's supply, which gives that supply's figures. The filter bypass then closes, because it carries no DC
current and lets the lines settle, and VDDA walks through the other supplies from the end nearest the corner's own.
Each supply is held 3.5 us after its 100 ns move and read at the end of the hold. Operating points at the moved
supplies failed at slow_cold from every start tried, with self-heating on and off. The bench prints the largest
movement of any line over the last 0.5 us of each hold as settle_pct, which its own row holds under 0.05 %. The
line currents are set by the PMOS mirror, and the HBTs' heating reaches them only through the cascodes' output
resistance. Each code starts its operating point from its own supply ramp. Started from code 16's ramp, code 31's operating
point converged only as a transient operating point at slow_cold, and after the DAC was re-centred code 0's failed there
too.

The core's PTAT pair runs isothermal in every bench (selft=0 on its 36 npn13G2), because its thermal nodes stalled
the operating point of the S-parameter run at slow_cold and in 6 of 120 mismatch samples of the CI run of commit
f6ab99e. Each pair device carries 10 uA or less. Against the same samples with the pair's self-heating on, the
crossing moves by 0.04 codes and R_in by 0.06 % (table below). Every supply ramp that only gives a start runs
isothermal throughout, because its figures are never read.

The step difference at a code is the replica's step less the resistor's, each taken as the difference of the two
operating points. The search starts near the corner's nominal code and picks each next code from a line through the
two codes nearest zero. It stops when two adjacent codes bracket zero and reports the same code and crossing as a
bisection would; the unit tests check this for targets across the range and for any first guess.

R_in comes from one S-parameter run at 100 MHz. Each channel's source is a port of 15 Ohm, so that run drives every
channel alone with the others terminated as their strips terminate them. The channel's input impedance is the port
impedance less that of the 1 nF coupling capacitor. The run's own operating point gives the line currents.

The calibration transient keeps the supply ramp and the sequencer. Its clock starts at 9.05 us, 0.95 us before reset
is released and at the phase that it would have had from 50 ns, and the run stops at 22 us. Idle power is averaged
over 21 to 22 us. The frozen-code search for the best code runs at typical alone, where the code row judges it.

## Sequencer transients

The cal bench's transient and the ramp bench's two runs hold the sequencer in d_cosim, and most of their time steps
follow the bench clock. Each edge drives the 10 fF load on the clock pin, and at ngspice's default chgtol of 1e-14
the step falls to about 1 ps at the start and at the end of every edge and takes some 30 steps to grow back. A
clock cycle with no other activity cost about 120 time points, against about 200 in a cycle of the search. Both benches therefore set
chgtol=1e-12. In the ramp bench that alone let the steps between edges grow to 20 ns, which moved the largest V_CE
of the 2 us run by about 2 mV at typical and the largest V_CB of the 50 us run by 3 mV at fast_cold against steps of
10 ns. Both runs therefore hold the step to 10 ns. After the DAC was re-centred and the comparator resized, the
cal bench's fast_cold run stalled during the supply ramp (at 3.7 us with chgtol=1e-12, 2e-12, or steps up to 50 ns,
and at 5.1 us with 5e-13), so the cal bench now sets chgtol=3e-13. Its run then took 104 s at fast_cold, against 180 s
at the default. In the cal bench the clock stops after 100 cycles, at 19 us,
which is 0.55 us after DONE. The sequencer does nothing in its done state, and the clock pin draws nothing from
either supply, so the idle window sees the same circuit.

The S-parameter run of the cal bench starts its operating point from the node voltages at the end of the
calibration transient, in place of a supply ramp of its own. The sequencer's outputs become the frozen top's
control nodes, and the clock, reset and read-back nodes are dropped. At typical the line currents and every R_in
printed the same as from the ramp.

Looser settings were tried on the 2 us ramp run at typical and kept only where the largest V_CE and V_CB stayed
within 1 mV. The CPU times were taken on a shared machine and vary by up to a quarter.

| setting of the 2 us ramp run | largest V_CE (V) | largest V_CB (V) | DONE after the ramp (us) | CPU (s) |
|---|---|---|---|---|
| chgtol=1e-15 (reference) | 1.47907 | 1.08277 | 8.45439 | 220 |
| chgtol=1e-14, steps up to 20 ns (the setting of the CI run of 901cad1) | 1.47924 | 1.08309 | 8.45456 | 148 |
| chgtol=3e-14 | 1.47964 | 1.08371 | 8.45430 | 115 |
| chgtol=1e-13 | 1.48051 | 1.08454 | 8.45435 | 89 |
| chgtol=1e-12 | 1.48111 | 1.08530 | 8.45438 | 56 |
| chgtol=1e-12, steps up to 10 ns (this bench) | 1.47927 | 1.08333 | 8.45438 | 68 |

The replica's own transistors, whose largest V_CE and V_CB come from the test steps, move by up to 3.4 mV against
the CI setting, which itself lies 3.2 mV from the reference there. At typical they stay 0.45 V below the worst device.
DONE moves by up to 0.2 ns with the time steps near the clock edge, and the tight reference lies as far from the CI
setting.

Both benches were then run at all four corners and compared with the CI run of commit 901cad1:

| figure | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| largest V_CE, CI run (V) | 1.4792 | 1.5809 | 1.3717 | 1.5773 |
| largest V_CE, this bench (V) | 1.4793 | 1.5805 | 1.3710 | 1.5779 |
| largest V_CB, CI run (V) | 1.0831 | 1.0004 | 1.0476 | 1.0800 |
| largest V_CB, this bench (V) | 1.0833 | 1.0004 | 1.0477 | 1.0808 |
| done_us, CI run | 8.4545 | 8.4553 | 8.4552 | 8.4538 |
| done_us, this bench | 8.4543 | 8.4551 | 8.4552 | 8.4538 |
| code, CI run and this bench | 17 | 24 | 27 | 10 |
| R_in, CI run (Ohm) | 15.07 to 15.13 | 15.07 to 15.13 | 15.00 to 15.06 | 14.91 to 14.97 |
| R_in, this bench (Ohm) | 15.072 to 15.131 | 15.071 to 15.125 | 15.003 to 15.057 | 14.909 to 14.971 |
| power_mw, CI run | 0.387 | 0.257 | 0.552 | 0.343 |
| power_mw, this bench | 0.38708 | 0.25673 | 0.55243 | 0.34316 |

At typical the earlier bench printed power_mw = 0.38709, the same replica X, R_in and phases as this one, and line
currents at DONE 0.01 uA higher. The best-code search found code 17 with an error of 0 LSB in both.

## Checks

| figure | long or first-cut run | this bench | corner |
|---|---|---|---|
| step difference at codes 16 and 17 (uV) | 118.6 and -26.2 (1.3 us after the step) | 118.507 and -26.264 | typ, nominal |
| best crossing, best code | 16.819, 16 | 16.819, 16 | typ, nominal |
| high step state at code 13 (REP_IN, ZQ) | 0.8338212 V, 1.004369 V (end of a 6 us transient) | 0.8338212 V, 1.0043695 V | slow_cold, sample 1 |
| crossing and code, sample 1 | 15.703, 15 | 15.701, 15 | typ |
| crossing and code, sample 2 | 16.122, 16 | 16.124, 16 | typ |
| step difference at codes 22 and 23, sample 2 (uV) | 66.284 and -46.971 (isothermal start) | 66.286 and -46.969 | slow_cold |
| line 0 current, sample 2 (mA) | 2.51193 (end of a 3.5 us transient) | 2.51194 | typ |
| ch_dev_pct, sample 2 | 0.0236 | 0.0236 | typ |
| R_in of channel 0, sample 2 (Ohm) | 15.24879 (.ac, channel 0 driven alone) | 15.24879 | typ |
| R_in, nominal (Ohm) | 15.1587 (.ac sweep, 40 points a decade) | 15.1587 | typ |
| R_in, nominal (Ohm) | 15.0283 (.ac sweep, 40 points a decade) | 15.0283 | slow_cold |
| line current after DONE, nominal (mA) | 2.0880 (operating point from a settled transient) | 2.0880 | slow_cold |
| done_us, code, err | 8.4542, 16, 0 (clock from 50 ns, 30 us run) | 8.4542, 16, 0 | typ |
| done_us, code, err | 8.4549, 23, 0 | 8.4552, 23, 0 | slow_cold |
| replica X, low and high step state (V) | 1.4762 and 1.3532 | 1.4762 and 1.3532 | typ |
| power_mw (21 to 22 us against 25 to 30 us) | 0.35723 | 0.35735 | typ |
| power_mw | 0.23835 | 0.23843 | slow_cold |
| crossing and R_in of channel 0, sample 1 | 15.424, 15.2663 Ohm (PTAT pair self-heating on, CI run of f6ab99e) | 15.379, 15.2567 Ohm | typ |
| crossing and R_in of channel 0, sample 2 | 17.480, 15.2891 Ohm (PTAT pair self-heating on, CI run of f6ab99e) | 17.438, 15.2798 Ohm | typ |
| supply bench, bias_change_pct at codes 0, 16 and 31 | 0.1202, 0.1790 and 0.2521 (self-heating on, operating points at every supply) | 0.1203, 0.1793 and 0.2526 (CI run of commit 901cad1) | typ |

The idle power over 21 to 22 us lies 0.03 % above that over 25 to 30 us at both corners, because the lines are still
settling through their filter after DONE. DONE at slow_cold moved by 0.3 ns with the later clock start, which is the
time step near the edge.

## Supply bench in one run a code

The supply bench first moved VDDA from the operating point to each other supply in a run of its own, with steps of
1 ns at most, and ramped each code from zero. That cost 385 to 607 s of ngspice CPU a corner in the CI run of commit
901cad1. It now takes one run a code through all four other supplies, with steps of 50 ns at most, and code 0 starts
from the supply ramp into code 16. That costs 54 to 98 s a corner on a machine loaded with other runs.

The step was checked on the same deck at typ (10 and 20 ns) and slow_cold (20 and 50 ns). Every reading agreed to
the seven digits that meas prints. The first supply of each run is reached exactly as in the CI run and read the same
at every corner (2.496541 mA at typ, code 16, 2.25 V, in both). A later supply is now reached from its neighbour, not
from the corner's supply, 125 mV away in place of up to 500 mV. Where the CI run's lines were still moving at their
end, the new reading lies nearer the settled value. A move from 2.25 to 2.75 V run on to 10 us, with the CI run's deck
and steps of 50 ns, shows this:

| line 0 at 2.75 V | CI run, 3.5 us after the move | same move, 6.5 to 10 us after it | this bench |
|---|---|---|---|
| slow_hot, code 0 (mA) | 2.179410 | 2.179380 | 2.179381 |
| slow_cold, code 31 (mA) | 2.240576 | 2.240564 | 2.240565 |

A figure of this bench may therefore differ from the CI run's by up to the CI run's own settle_pct at that corner and
code, which is how far its readings were still moving. Every figure lies within that. The one exception is fast_cold
at code 16, where the 2.25 V reading differs by 1 nA, the last digit that meas prints, and moves the rounded figure
by one in its last place (0.093473 against 0.093430 before rounding).

| corner | bias_change_pct at codes 0, 16 and 31, CI run | this bench | settle_pct, CI run | this bench | CPU s, CI run | this bench |
|---|---|---|---|---|---|---|
| typ | 0.1203, 0.1793, 0.2526 | 0.1203, 0.1793, 0.2526 | 0.00060, 0.00056, 0.00064 | 0.00060, 0.00052, 0.00064 | 569 | 98 |
| slow_cold | 0.1608, 0.2411, 0.3253 | 0.1605, 0.2407, 0.3248 | 0.00077, 0.00078, 0.00098 | 0.00077, 0.00078, 0.00098 | 444 | 80 |
| slow_hot | 0.3222, 0.4732, 0.6337 | 0.3209, 0.4722, 0.6328 | 0.00262, 0.00216, 0.00229 | 0.00234, 0.00206, 0.00226 | 607 | 94 |
| fast_cold | 0.0633, 0.0935, 0.1337 | 0.0633, 0.0934, 0.1337 | 0.00005, 0.00004, 0.00004 | 0.00000, 0.00004, 0.00000 | 385 | 54 |

The line currents at 2.5 V (line0_code*_ma) agree to the printed 0.01 uA at typ and fast_cold, where 2.5 V is the
operating point or the first supply. At slow_cold and slow_hot they lie 0.01 to 0.03 uA lower, for the reason above.
The settle_pct of a later hold is now near zero, so the figure is set by the first hold, where the bypass closes and
VDDA makes its first move.

## The test step's high state

The high state of each code was solved from the end of a 300 ns transient that stepped the test current from the
solved low state. It is now solved straight from the exact low state, with only the step's driver and level shifter
set for the high level. Both are operating points of the same circuit, so only the start differs. The match bench
of commit b5db314 was run with four samples at each corner (signoff sim with --samples 4). Its crossing, ch_dev_pct
and all eight r_in_ohm figures equal the CI run of commit 901cad1 to the printed digit at all 16 samples, except slow_cold sample 4, which printed no R_in in that CI run and now does
(14.92 to 15.02 Ohm). The low state's run lost its 300 ns transient, which was a third of a search code's CPU.

## Running the checks

You run each bench at one corner with

    signoff sim signoff/pulsebias.toml cal --corner slow_cold
    signoff sim signoff/pulsebias.toml match --corner typ --samples 2

and read the figures in the bench's run.log. To measure the ngspice CPU time, put .ci first in PATH, set CPU_LOG to a
file, and read it with .ci/cputime.py.
