# Crossing corners

The four locked corners move process, supply, temperature and passives together. The crossing runs separate them,
so that a fault hidden by a lucky pairing shows. Each is one run of the cal bench (supply ramp, search with the
sequencer, R_in of every channel at 100 MHz, frozen-code search of the replica) on the extracted core, outside CI.
You can repeat them with `make crossings`, which runs `records/crossings.toml`.

| corner | process | VDDA | temp | passives and HBT | reason |
|---|---|---|---|---|---|
| slow_high_cold | ss | 2.75 V | -40 C | wcs | slow transistors with the most supply, the largest V_CE at cold |
| fast_low_hot | ff | 2.25 V | 125 C | bcs | fast transistors with the least headroom at the highest V_BE drop |
| fast_wcs_passives | ff | 2.5 V | 27 C | wcs | fast transistors against high resistors and capacitors |
| slow_bcs_passives | ss | 2.5 V | 27 C | bcs | slow transistors against low resistors and capacitors |

## Results

| figure | slow_high_cold | fast_low_hot | fast_wcs_passives | slow_bcs_passives |
|---|---|---|---|---|
| R_in of the eight channels at 100 MHz (Ohm) | 14.933 to 14.988 | 15.393 to 15.457 | 14.925 to 14.979 | 15.284 to 15.347 |
| phase of channel 0 at 100 MHz (deg) | -0.46 | -0.04 | -0.44 | -0.09 |
| code found | 24 | 11 | 24 | 10 |
| code error against the frozen-code search (LSB) | 0 | 0 | 0 | 0 |
| DONE after the 10 us ramp (us) | 8.454 | 8.454 | 8.454 | 8.455 |
| steady power, lines excluded (mW) | 0.323 | 0.468 | 0.409 | 0.386 |

Every channel stays inside 13.5 to 16.5 Ohm and inside the 5 % stretch (14.25 to 15.75 Ohm), and no corner needs an
end code. The figures come from `signoff sim records/crossings.toml cal -j 4` on commit 9107258 (extracted core,
four-unit references, DAC legs at the diode's unit), run on 2026-12-22.

An earlier run on commit 4e93b26, with the larger DAC legs, failed at slow_high_cold and fast_wcs_passives because the
lines had not settled to within 1 % at 0.2 us after DONE. The note on DAC leg settling gives the cause and the fix.
