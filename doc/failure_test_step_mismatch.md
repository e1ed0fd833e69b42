# Test steps differed because the pads sit at different voltages

## Failure
The 40 uA test sinks were plain 80/5 um NMOS devices. REP_IN sits near 0.8 V and ZQ near 1.0 V, so the sinks' drain voltages differed by 0.2 V. The first typical-corner run of benches/bias_chain.sp gave steps of 43.74 uA on REP_IN and 43.90 uA on ZQ, a systematic difference of 0.38 %, which alone exceeds the 0.3 % matching budget of the test pair.

## Fix
Each sink now has an NMOS cascode, biased from a diode at eight times the sinks' current density, so both sinks see the same drain voltage. The same bench gives a step difference of 0.008 % at typical and at most 0.014 % at the four corners.
