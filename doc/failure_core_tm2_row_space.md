# Space between the VDDA rows of TopMetal2

## Failure
The kit's rule TM2.bR (a recommended rule, under 5.25 TopMetal2 in its KLayout deck) asks 5.0 um between two
TopMetal2 lines where one is wider than 5.0 um and they run side by side for more than 50.0 um. The VDDA plane's
TopMetal2 was four rows of 28 um and one of 16.2 um, 2.2 um apart, each across the array's whole width of 437.5 um,
which missed the rule at all four gaps, at x 232.75 um and y 188.7, 218.9, 249.1 and 279.3 um. The DRC of
signoff/core.toml did not report it. It runs the kit's KLayout deck with its recommended rules, and that deck
measures TM2.bR from TopMetal2 to TopMetal2's own wide part. On two separate 28 um lines 100 um long and 2.2 um
apart it reported nothing (the kit's run_drc.py, run here).

## Fix
The plane's TopMetal2 is five equal rows of 23.4 um, 5.0 um apart. The rows keep under the 30 um that the slit rule
allows, and they cover 117 of the plane's 137 um where the old rows covered 128.2. tests/test_core_layout.py
measures TM2.bR on the drawn core as the rule states it, with known answers for its measurement. The supply report
of `make layout` puts the lines 0.0653 to 0.0660 % low against XMR and the worst output 87 uV below it, and the
extracted capacitances moved by 0.06 % at most.
