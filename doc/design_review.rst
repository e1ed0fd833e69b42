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
     - Each channel output is drawn as four multi-finger devices, so the core holds 78 MOS devices.
     - cal bench run time; the core layout is not drawn yet (pending)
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
     - cal bench (``lineN_ma_done``, ``lineN_ma_end``, ``lineN_ma_op``)
   * - 12
     - The r_in row is judged on the schematic core, while the specification binds it on the extracted core, where
       unshared source metal in the mirror could move R_in by several percent.
     - serious
     - Not fixed yet, because the core is not drawn. The row stands on the pending list until the cal bench runs with
       the extracted core at all four corners.
     - pending list (``r_in_extracted``)
