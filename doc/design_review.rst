Design review
=============

The plan was reviewed before design work, by hand calculation from the kit's model cards, and again later for three
more cases found by reading the plan. Each finding below names the failing case, how serious it is, what was changed,
and the bench or run that shows the change working. Figures quoted here come from the schematic runs named in the
last column, at the typical corner unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With sixteen emitters a channel loses 6 % of g_m to high injection and 1.8 Ohm to emitter resistance, so
       15 Ohm needs code 31 or more and the search pins at the top with R_in near 17 Ohm.
     - serious
     - The channel's input device has 64 emitters (eight npn13G2 of Nx=8) and the replica four single emitters, at
       31 uA an emitter. R_F was trimmed to 143 Ohm so the corners land between codes 8 and 24.
     - cal bench at every corner (``r_in_ohm``, ``code``, ``code_error_lsb``); match bench (``cal_code``)
   * - 2
     - The +-20 uA test step swings a resistive replica load by +-0.4 V, which leaves the line source without headroom
       at slow_cold and forward-biases the cascode at slow_hot.
     - serious
     - The replica's R_a is replaced by a diode of four npn13G2 (Nx=8), and the replica has its own cascode bias
       VCASR from its own buffer.
     - cal bench prints ``rep_x_low_v`` and ``rep_x_high_v`` (the replica's X in both step states) at every corner
   * - 3
     - The replica sees a large-signal chord of its input and warms during the step, while the channels work
       isothermally at 100 MHz, so DC matching leaves the channels 3 to 4 % off.
     - serious
     - Four emitters in the replica keep the heating near 1 % and of opposite sign to the chord. R_in is judged as the
       channel's impedance magnitude at 100 MHz from an .ac run at the calibrated operating point.
     - cal bench (``r_in_ohm`` at 100 MHz); model row (not built yet, listed as pending)
   * - 4
     - The channels' 2 us gate-line filter drew its charge from the replica's reference, so each trial code reached the
       replica late and the channels lagged the search by several codes at DONE.
     - serious
     - The replica has its own reference diode on a copy of the DAC current. A bypass switch across the filter
       resistor is closed from reset until DONE. DONE comes 10 cycles after the last decision.
     - cal bench (``done_us``, ``code``, ``r_in_ohm``, and the line currents at DONE and at 30 us)
   * - 5
     - Once the auto-zero switches open, the replica's input sees only 0.7 pF and the test source, and its loop keeps
       25 to 32 degrees of margin.
     - serious
     - A 6 pF cap_cmim from REP_IN to VSS sits in the replica.
     - loops bench, replica in the auto-zero and the compare phase, every corner (``pm_deg``)
   * - 6
     - With one preamplifier stage and output offset storage, the latch offset divided by a gain of 30 is 1.5 codes,
       and kT/C noise at 125 C nearly fills the noise budget.
     - serious
     - Two capacitively coupled stages, each with output offset storage, with a combined gain above 200, and 8 pF
       input capacitors per side.
     - comparator bench (``offset_uv``, ``noise_uv``, labelled as an estimate from .noise with kT/C added)
   * - 7
     - The search keeps the largest code whose R_in is still high, so the result is 0 to 1.6 % high and never low.
     - minor
     - A half-unit DAC leg turns on with the last decision, so the channels run at code + 0.5.
     - cal bench (``code_error_lsb`` against the frozen-code search)
   * - 8
     - The power table counted the reference branch twice and left out the cascode base currents.
     - minor
     - Table corrected; the figure is taken from the transient after DONE.
     - cal bench (``power_mw``)
   * - 9
     - A common-centroid mirror of 64-unit outputs extracts as more than 1,000 MOS devices and slows the cal bench.
     - minor
     - Each channel output is drawn as four multi-finger devices, and ``make layout`` joins the extracted fingers
       back into the schematic's 84 devices before simulation.
     - every bench of the circuit, which simulates the joined extraction
   * - 10
     - With R_a in the load, a capacitor C_F across R_F cancels C_X only for R_a = 0, so Z_in turns inductive near
       100 MHz and a larger C_X fails the r_in row.
     - serious
     - C_F is connected from X to the input base in the channel and the replica, so C_F = R_b C_X / R_F holds for any
       R_a. The cal bench prints the phase at 100 and 200 MHz.
     - cal bench (``r_inN_phase_deg``, ``r_inN_200mhz_ohm``)
   * - 11
     - The .ac run solves its own operating point with the DAC set by the bench, so a sequencer that dropped the DAC
       bus after DONE would still print a good R_in.
     - serious
     - The DAC bus holds the result after DONE, and the cal bench compares all eight line currents at DONE and at
       30 us with the operating point of the .ac run. It fails when any differs by more than 1 %.
     - cal bench (``lineN_ma_done``, ``lineN_ma_end``, ``lineN_ma_op``); the logic bench checks that the DAC bus holds the
       code after DONE (``logic.failures``)
   * - 12
     - The r_in row is judged on the schematic core, while the specification binds it on the extracted core, where
       unshared source metal in the mirror could move R_in by several percent.
     - serious
     - The core is drawn with the references' sources on a TopMetal plane that one entry feeds through a balanced
       tree (findings R4 and R10 below), and every bench of the circuit simulates its extraction.
     - cal bench at all four corners on the extracted core (``r_in_ohm``)

Review of the first cut's netlists and CI run
---------------------------------------------

A review of the first cut's netlists and of its CI run found six cases (R1 to R6). Each is fixed at its cause, with
no limit eased. Figures come from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At fast_cold, with VDDA and VDDD ramped in 2 us and the controls as reset leaves them, VCAS peaked at 2.39 V
       and the channel input device's collector reached 1.88 V while it conducted 0.7 mA (the kit's vce_max is
       1.6 V). The replica's cascode reached 1.88 V as well, because the VCASR buffer was switched off by REN
       during the ramp.
     - serious
     - The VCASR buffer stays on in reset and after DONE (the REN foot switches XME and XMLE and the pull-downs XPRF
       and XMF are removed), which took the replica's V_CB from 1.91 to 1.36 V. The channel's 1.88 V came from VCAS
       overshooting to 2.35 V about 1 us after the ramp, because XPO's gate was held low through the Miller capacitor
       and a 2 uA tail pulled it back too slowly. The tail XNT is now 6 uA and the hold capacitor XCL 85 um square
       (about 11 pF). Holding XPO off until NB was up let a CTAT device reach 2.34 V and was dropped.
     - ramp bench at every corner, 2 us and 50 us ramps into the calibration, rows ``ramp_vce`` (1.6 V) and
       ``ramp_vcb`` (5.1 V). In the CI run of commit 687fef9, after R7 below, the largest V_CE over both ramps is 1.360 V and the largest V_CB 1.030 V.
   * - R2
     - The channels follow the replica through XMR, XMQ, the two DAC arrays and XMQO. Over 30 samples at typ the
       line current at each sample's exact crossing spread by 0.99 % sigma, common to a chip's eight channels, and
       no bench printed a sample's R_in.
     - serious
     - XMR and XMQ are each four 30u/1u units, two in series and two in parallel, drawn interleaved in the middle
       column of the mirror array, where both references, XMQO and every channel's outputs share one centroid. The
       match bench prints every channel's R_in at each sample's own code, from an S-parameter run that gave the
       same figure as the .ac run (15.24879 Ohm both, typ sample 2).
     - match bench, every sample at every corner: ``r_in_ohm`` under the own rows ``sample_r_in`` (13.5 to
       16.5 Ohm) and ``sample_r_in_5pct`` (stretch). In the CI run of commit 687fef9 every one of the 120 samples printed, every sample's R_in lies within 14.48 to 15.56 Ohm, and the line current at each sample's exact crossing spreads by 0.77 to 1.03 % sigma.
   * - R3
     - Over 30 samples at typ the codes ran 11 to 24, and at slow_cold and slow_hot some samples ended at code 31,
       where ERR rejects a working part. The PTAT loop amplifier's offset dominates the spread.
     - serious
     - The PTAT loop amplifier's pair XMA, XMB is 30u/6u ng=6 and its mirror XNA, XNB 6u/12u, nine times their
       first area. The range was then re-centred after its own review (section below): the DAC's reference diode
       has 19 units and its fixed part 46, so the nominal codes run 8 to 24 over the corners.
     - match bench, ``samples_code`` at four corners. In the CI run of commit 687fef9 the codes run 11 to 18 at typ, 17 to 26 at slow_cold, 19 to 27 at slow_hot and 4 to 11 at fast_cold over all 120 samples, so no sample needs an end code.
   * - R4
     - The outputs have no source degeneration, so 1 mV of VDDA drop between XMR's source and a channel's sources
       moves that line by about 1 %, and the extraction carries no resistance.
     - serious
     - VDDA is a TopMetal1 and TopMetal2 mesh over the mirror array, and the VDDA-side units of XMR and XMQ reach it
       through their own via stacks at the array's centre. From the kit's sheet and via resistances the layout
       script puts the worst output 36 uV below XMR's sources (0.036 % of its line) and every channel's average
       within 0.012 %, for a plane fed along its whole top edge. R10 below replaces these figures with the drawn
       entry.
     - ``make layout`` prints each output's source-path resistance and the line-current error it implies. Every bench simulates the extracted core; in the CI run of commit 687fef9 r_in is 14.93 to 15.12 Ohm over the four corners.
   * - R5
     - settled_lines replaced a line still moving after its transient by an operating point, and frozen_transient
       retried from a supply ramp with only a note, so a ringing line printed clean figures.
     - serious
     - The settling transients, their retries from a supply ramp and the operating-point fallback are gone. Every
       figure comes from an exact operating point with self-heating on. At and above 0 C it is solved from scratch;
       below 0 C it starts from the node voltages of a supply ramp or of a short isothermal code switch, through an
       isothermal solve (note Operating points of the frozen top and their starts). The cal bench starts from its
       transient's end, and a high test-step state from its low one with the step's path set from another control
       at the new level. A run that converges only as a transient operating point fails its bench. The supply bench runs its HBTs
       isothermal, because their self-heating stalls its operating points at -40 C, reads each other supply at the
       end of a 3.5 us hold in one transient a code, and prints the lines' movement over the last 0.5 us of each
       hold.
     - supply bench (``settle_pct`` under the own row ``supply_settle``, 0.05 %), match, cal and drift benches in the CI run of commit 687fef9; the note on bench equivalence and the note on the operating points' starts give the checks.
   * - R6
     - decks.run stopped an ngspice run after a fixed number of minutes, and the fast_cold cal transient ran past its
       12 minutes on a loaded machine.
     - serious
     - Every ngspice run is bounded by its time steps or iterations. The benches hold no clock, and signoff's
       ``minutes`` per bench is the only limit, set at about three times the CPU time of a run.
     - the CI run of commit 687fef9, with the benches' minutes at cal 15, ramp 20, supply 15, match 12 and drift 8. That run took 17 minutes on 8 cores and 100.7 minutes of ngspice CPU, against the 150 that CI aims at.

Review of the changed plan
--------------------------

The changes above were reviewed before they were designed, from the specification and the changed plan alone
(reduced decks on the changed netlists, MOS mismatch over 40 seeds, hand calculation from the kit's parameters).
The review did not run the whole circuit, extraction, HBT or passive mismatch, or the comparator.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case worked
     - Severity
     - Outcome
     - Covered by
   * - C1
     - VCASR buffer always on: over 2 us and 50 us ramps the replica cascode's V_CE falls from 1.96 V to 0.92 V,
       and the replica input device reaches 1.43 V at fast_cold with almost no current (0.17 V margin).
     - sound
     - Kept. A whole-circuit ramp row checks every npn13G2.
     - ramp bench, ``ramp_vce``
   * - C2
     - The channel's 1.88 V at 0.7 mA is not touched by change 1, because XPO's tail and pull-down still take
       their bias from NB. A reduced deck with ideal bias did not reproduce it.
     - serious
     - Confirmed on the whole circuit (1.8845 V on the input device of channel 0 at fast_cold) and fixed as R1.
     - ramp bench, ``ramp_vce``
   * - C3
     - The always-on buffer adds 7 uA (17.5 uW at typ).
     - sound
     - Kept.
     - cal bench, ``power_mw``
   * - C4
     - Loop amplifier at 180 um2 a side: I_P sigma falls from 6.3 % to 2.1 % at typ (1.6 % at slow_hot); slow_hot's
       code 25 moves about 2.5 codes.
     - minor
     - Kept. The full mismatch run gives the spread (R3).
     - match bench, ``samples_code``
   * - C5
     - With the larger amplifier the PTAT loop's phase margin falls from 81 to 83 degrees to 51 to 61, and its gain
       margin to 7.6 to 10 dB.
     - minor
     - Kept at XCC 30 um square. The whole-circuit loops bench gives the PTAT loop 72.3 to 76.6 degrees over the four corners.
     - loops bench, ``pm_deg_ptat``
   * - C6
     - The PTAT start-up overshoot grows to +36 % on a 10 us ramp and +183 % on a 2 us ramp.
     - minor
     - Kept. The start-up row settles within the ramp at every corner, and the ramp bench holds every npn13G2 within its limits.
     - startup bench; ramp bench
   * - C7
     - DAC legs at 2u/10u give no gain in the line-to-replica ratio (1.16 % to 1.15 % sigma) and slow a code step's
       settling from 9 to 116 ns.
     - sound, no gain
     - Tried at a trimmed width (1.92u/10u) and undone. At two crossing corners the lines were 1.07 % short of their final value 0.2 us after DONE (note on DAC leg settling).
     - cal bench, ``code_error_lsb``
   * - C8
     - With XMR and XMQ at 30u/1u, three sigma of R_in is about 4.4 %, plus up to 0.8 % of quantization, against the
       5 % stretch. Four 30u/1u units each, two in series and two in parallel, give 0.64 % sigma.
     - serious (stretch row)
     - Adopted and drawn. The calibration lands about 0.66 LSB higher at typ (code 17), common to lines and replica.
     - match bench, ``sample_r_in_5pct``
   * - C9
     - A 20 um TopMetal1 bus would drop 0.46 mV on average across the array. XMQO is outside the centroid.
     - minor
     - XMQO is split in two halves above and below the references in the middle column, so it shares the centroid, and VDDA is a TopMetal1 and TopMetal2 mesh (worst output drop 36 uV). R11 below splits XMQO into one part a tier.
     - ``make layout`` source-path report

Review of the re-centred trim range
-----------------------------------

The nominal codes ran 10 (fast_cold) to 27 (slow_hot) in the CI run of commit 71c2fe9, about three codes above the
range's middle, and slow_hot sample 25 ended at code 31. The changed plan moves the DAC's reference diode XND from
20 to 19 units and the fixed part of both arrays from 47 to 46 units, so the DAC current is (I_P/19)(46 + code) and
a sample's exact crossing x becomes 0.95 x - 1.35. It was reviewed before it was designed, from the specification
and the changed plan. The review also read the cells that share NB (casc_bias, test_pair), the sequencer, the match
and bias-chain benches and the log of that CI run. It ran a reduced deck of the bias group (schematic cells, ideal
bit drivers, 12 us transients with the controls held) with the old and the new sizes at six process, supply and
temperature combinations and codes 0, 15, 16 and 31, and used its figures only as differences. Margins, matching and
the comparator's step were calculated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case worked
     - Severity
     - Outcome
     - Covered by
   * - D1
     - The mapping x' = 0.95 x - 1.35. The CTAT copy at the references comes from its own PTAT branch, not from NB,
       and was the same with both sizes. A fit of the simulated DAC sum gave 0.9501 to 0.9509 and -1.340 to -1.349
       codes at all six combinations.
     - sound
     - Holds to about 0.01 code. The cal bench at typ found code 15 at an exact crossing of 15.241, where the
       mapping gave 15.26.
     - cal bench, ``code`` and ``code_error_lsb``
   * - D2
     - The margins to the end codes on the new scale, from the crossings of 118 samples. The least are 2.55 codes at
       fast_cold and 2.61 codes at slow_hot, and the corners' means keep 3.3 sigma at the top and 4.0 at the bottom.
     - sound
     - Holds.
     - match bench, ``samples_code`` at the four corners
   * - D3
     - slow_hot sample 20 printed no crossing. If its crossing were above about 34, it would still need code 31.
     - serious
     - Its step difference was +18.0 uV at code 30 and +115.8 uV at code 29 in that CI run, so its crossing is
       about 30.2, or 27.3 on the new scale.
     - match bench, slow_hot sample 20
   * - D4
     - Span and step. The DAC steps 1.63 % of its middle value over +-25.2 %, as the specification's DAC asks. The
       CTAT share dilutes the step in the line to 1.17 to 1.37 %, so half a code is within the budget's 0.8 %. The
       comparator's code step grows from about 150 to 160 uV.
     - sound
     - Holds.
     - bias_chain bench (code step), cal bench (``code_error_lsb``)
   * - D5
     - Headroom at code 31 with the half-unit leg. NB rises 5 to 9 mV, and at 125 C the legs keep 91 mV (87 mV for
       the half leg) above saturation, 8 mV less than before. The sum cascodes keep at least 0.52 V at ss, 2.25 V
       and -40 C. The cell's comment that the legs keep 0.4 V at 125 C was already untrue at code 31.
     - minor
     - Holds. The comment now gives the margin above saturation.
     - cal and ramp benches at the four corners
   * - D6
     - Codes 0, 16 and 31 now carry up to 3.3 % more line current, so the channel output device loses 6 mV of
       margin and the supply row's change at slow_hot grows from about 0.63 % to about 0.73 %.
     - minor
     - Holds against the specification's 2 %.
     - supply bench, ``supply`` and ``supply_settle``
   * - D7
     - NB also biases the VCAS buffer's tail and loads, the VBPC follower, the test step's PTAT copy and the
       comparator's bias, which all carry 5.3 % more. The test step rises from 20.02 to 20.39 uA at typ and the
       comparator bias from 10.9 to 11.5 uA. The plan had said that nothing else changes.
     - wrong in the plan, small in effect
     - Accepted. The step difference cancels the step's size to first order. The cells' comments give the new
       currents.
     - loops bench (``pm_deg_vcas``, ``pm_deg_vcasr``), cal bench (``rep_x_low_v``, ``rep_x_high_v``)
   * - D8
     - Matching of the line-to-replica ratio. The sigma of the two arrays' ratio stays 0.42 % at typ. XND's own
       mismatch is common to both arrays and is trimmed out.
     - sound
     - Holds.
     - match bench, line at each sample's crossing and ``sample_r_in``
   * - D9
     - A step from code 15 to 16 settles within 1 % of a code in 224 ns in the replica and 1.37 us in the lines,
       the same with both sizes.
     - sound
     - Holds.
     - cal bench (lines at DONE against the end)
   * - D10
     - DONE time, start-up, drift and power. DONE is counted in cycles. The calibrated DAC current is unchanged and
       proportional to I_P. Power after DONE rises by about 4 uW.
     - sound
     - Holds. The cal bench at typ gave 0.391 mW.
     - cal bench (``done_us``, ``power_mw``), startup and drift benches
   * - D11
     - The front and bias-chain benches and two cell comments encode the old 47 and 20 units, and the match bench
       starts its search at the old nominal codes.
     - minor
     - Changed with the cell.
     - front and bias_chain benches
   * - D12
     - Other sizes with the same numbers: a fixed part of 49 (least margin 1.69 codes), a diode of 19 units alone
       (1.55), 19.5 units (1.65), a fixed part of 46.5 (2.05) and a diode of 18.5 with 44.5 (2.75, but a 1.67 % step
       and +-25.8 %).
     - sound
     - The plan's sizes give the largest balanced margins within the specification's DAC.
     - match bench, ``samples_code``

In the CI run of commit 54f7a03, which also holds the resized comparator, the cal bench found codes 15, 22, 24 and
8 at typ, slow_cold, slow_hot and fast_cold, as D1 expected, with R_in of 14.93 to 15.11 Ohm and a code error of 0.
The mismatch samples found codes 11 to 18, 17 to 26, 19 to 28 and 4 to 11, so no sample that printed needs an end
code (D2). The supply row's largest change was 0.710 % at slow_hot (D6), idle power 0.391 mW at typ (D10), and the
smallest loop margin 62.7 degrees (D7). After the change the cal bench's fast_cold transient stalled during the
supply ramp at the bench's chgtol of 1e-12, so the cal bench now runs at 3e-13 (see the note on bench equivalence),
and the supply bench's code 0, started from code 16's ramp, failed at slow_cold, so every code now ramps itself.

Review of the drawn core
------------------------

The drawn core and the circuit that simulates it (commit 8cd6f7f) were reviewed against the specification, the
netlists, the layout script and the CI run's waveforms, with the ramp and cal benches run at crossings that the
specification's ranges allow but the locked corners leave out. Each finding is fixed at its cause with no limit
eased. Figures in the last column come from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - On the 2 us ramp at ss, 2.75 V, -40 C (wcs) the channels' input devices reached V_CE 1.631 V, and at ff,
       2.75 V, 125 C (bcs) their cascodes 1.676 V, against the kit's vce_max of 1.6 V. The lines arrived through the
       closed filter bypass before the channels' inputs had charged their 1 nF coupling capacitors, so X rose towards
       VDDA and lifted VCAS through the cascodes' base-collector junctions. The V_BE multiplier's XQM was the worst
       device at the locked corners, 1.58 V at slow_cold, because its V_CE is 1.8 V_BE (1.50 V at -40 C).
     - serious
     - The sequencer keeps the filter bypass open in reset, the wait and the first four bits, so the lines come up
       through the 2 us filter (note Line currents ahead of the channels at power-up). A diode XQD in XQM's
       collector takes a V_BE off XQM. Both changes were reviewed first (E1 to E4 below). The fastest supply ramp
       for which the margin below holds is the 2 us ramp of the ramp bench, and the datasheet says so.
     - ramp bench at the four corners in CI (``ramp_vce``, ``ramp_vcb``) and at every crossing of the crossing
       record; the logic bench checks BYP cycle by cycle (``logic.failures``). In the CI run of commit 687fef9 the largest V_CE is 1.254, 1.360, 1.170 and 1.261 V at typ, slow_cold,
       slow_hot and fast_cold (a channel's cascode on the 2 us ramp, and at slow_hot the CTAT sense device on the
       50 us ramp), at least 0.24 V below vce_max. At the seven crossings
       of the crossing record on the code of 687fef9 the largest is 1.356 V (fast_low_cold), 0.244 V below it.
   * - R8
     - After DONE the idle replica was fed 0.46 to 0.73 uA, so T sat at 15 to 40 mV and VCASR forward-biased the
       replica cascode's base-collector junction by about 0.8 V. typ sample 27 and fast_cold sample 27 of the match
       bench stopped in or near this state.
     - serious
     - The keep-alive is a copy of 1.25 output units from PGL through a switch closed while REN is low, about
       50 uA at typ, so T sits at a V_BE (note Idle replica saturated after DONE). Idle power at typ rises to
       about 0.52 mW.
     - cal bench, ``rep_idle_*_v`` and ``rep_idle_q2_vbc_v`` at the four corners; match bench, every sample.
       In the CI run of commit 687fef9 T sits at 0.62 to 0.78 V and the cascode's base-collector junction between
       49 mV reverse and 38 mV forward over the four corners, and all 120 samples print.
   * - R9
     - The cal bench at ss, 2.75 V, -40 C (wcs) stopped at 5.77 us of its 10 us ramp with "Timestep too small" at
       a channel's cascode. The PTAT core had just started, and NB was turning on the buffers' tails and the DAC
       legs at once. With the channels isothermal the run stopped at the same moment at another device.
     - serious
     - The cal transient holds its steps to 10 ns across the start-up, as the ramp bench always has (note Line
       currents ahead of the channels at power-up). It then calibrates there (code 21, R_in 14.997 to 15.056 Ohm,
       commit 64e4dbe).
     - crossing record, cal bench at every crossing: on the code of 687fef9 it calibrates at all seven, with R_in of
       15.00 to 15.48 Ohm and DONE 8.454 to 8.455 us after the ramp.
   * - R10
     - The supply report solved the VDDA plane as fed along its whole top edge, which the layout did not draw (its
       only VDDA pin was a label at the array's centre), and it counted cuts from Via2 up, leaving out Via1 and the
       Metal1 strips.
     - minor
     - VDDA enters at one drawn TopMetal2 tab in the middle of the core's top edge, and a TopMetal2 tree feeds it
       onto the plane over each output column through equal resistances. The script solves TopMetal1 and TopMetal2
       from the tab and counts every cut down to the contacts: the lines sit 0.0653 to 0.0660 % low against XMR,
       0.0007 % apart and 0.005 % at most against the replica, and the worst output 87 uV below XMR (0.087 %). The
       tab alone gave 0.084 to 0.146 % (note Single VDDA entry on the drawn core). The references tap the plane at
       its centre, which is not a Kelvin connection.
     - ``make layout``, supply report
   * - R11
     - XMQO's halves sat in the outer tiers (60 um from the centre) and XMQ's units in the inner ones (20 um), so a
       quadratic gradient across the tiers moved the replica's ratio to XMQ by a second moment of 3200 um2 where
       each line's ratio to XMR moved by 1600 um2.
     - minor
     - XMQO is four parts of two fingers, one a tier, so both ratios carry 1600 um2 across the tiers and the residue
       cancels in the line-to-replica ratio. Both halves beside the references in the inner tiers would have left
       the same 1600 um2 with its sign turned. Along the rows each channel's two columns give 2400 to 36300 um2
       against 38 um2 for XMR, which this floorplan does not cancel: 0.23 to 3.6 % in the line-to-replica ratio for
       a quadratic gradient of 1 % at 100 um.
     - ``make layout``, moments report
   * - R12
     - After the review, a 10 nF input coupling capacitor, or VDDA up with VDDD off, took an npn13G2 above vce_max at
       power-up.
     - minor
     - The datasheet and README name 1 nF and the supply order.
     - No bench runs either case.

Review of the power-up sequence, the idle replica and the V_BE multiplier
-------------------------------------------------------------------------

The fixes of R7 and R8 change the sequence's timing and two blocks' topology, so they were reviewed before they were
designed, from the specification and the changed plans alone. The reviews ran reduced decks on the kit's models
(a behavioural DAC sink and an ideal PTAT feed in place of the blocks they had no netlist for) and worked the rest
by hand. They did not run the whole circuit, the channel's devices on ramps, the sequencer, mismatch or layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case worked
     - Severity
     - Outcome
     - Covered by
   * - E1
     - Bypass closed for the 10 settle cycles alone: at ss, 2.25 V, -40 C, code 22, a line was 16.6 % short of its
       final value when the bypass closed and still 1.19 % short 0.2 us after DONE (1.79 % if the reference arrives
       1 us after the ramp), because the closed path settles with about 0.39 us.
     - serious
     - Adopted the review's fix: the bypass closes at the last bit's trial, which left 0.09 to 0.30 % in the same
       cases. DONE does not move.
     - cal bench (lines at DONE against the operating point, 1 %) at the four corners and every crossing
   * - E2
     - The plan's V_BE at 27 C was 0.82 V where the kit card gives 0.757 V, so VCASR is 1.36 V and the idle X
       1.37 V at typ, and at 125 C the idle cascode junction is up to 51 mV forward where the plan said 30 mV.
     - minor
     - The figures are corrected, and the idle junction is held to 0.1 V forward or less.
     - cal bench, ``rep_idle_q2_vbc_v``
   * - E3
     - XQM does not carry 5.3 uA at every temperature: the PTAT feed less the divider leaves 2.2 uA at ss, -40 C and
       10.3 uA at ff, 125 C.
     - minor
     - Accepted. IP stays regulated, and the cell's comment gives no current.
     - ramp and cal benches at the four corners
   * - E4
     - A fast current kick into IP is not shared between XQD and XQM: IP rises 10 to 126 mV higher than before for
       kicks of 100 uA to 1 mA, and VCAS and the channels' input devices follow.
     - minor
     - The ramp bench was run again on both ramps at every corner and crossing, where the kicks are those of the
       real PTAT start-up.
     - ramp bench, ``ramp_vce``
   * - E5
     - Cases that held: the lines settle within 1 % at typ (0.69 %), ff, 125 C, 2.75 V (0.19 to 0.36 %), ff, -40 C,
       2.25 V (0.44 %) and on 10 us and 50 us ramps; charge injection at DONE moves the lines by 0.16 % at most; the
       keep-alive carries 42.7 to 56.8 uA with 0.54 V of headroom at ss, -40 C, 2.25 V; the replica leaves its idle
       state within 0.5 us of REN, against 2.5 us of wait; the replica's devices stay at 1.09 V or less on a 2 us
       ramp; IP moves by less than 0.52 mV with XQD, XQM's V_CE is 0.55 to 0.72 V with its base-collector junction
       44 to 62 mV forward, and IP starts on every ramp tried with no second state.
     - sound
     - Kept.
     - the benches named above
