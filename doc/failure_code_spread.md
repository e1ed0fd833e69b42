# Calibration code spread

## Failure
Over 30 mismatch samples at typ the calibration codes spanned 11 to 24 around 16. In a CI run of commit fcd5009, 4 of 30 samples at slow_cold and 4 of 30 at slow_hot ended at code 31, so samples_code failed there. The PTAT loop amplifier's offset, about 1.8 mV (one sigma) against 54 mV of dVBE, was the likely main source. Its pair was 10u/2u (two fingers) on a 2u/4u NMOS mirror. The DAC's switched legs were 1u/5u a unit, the size of one unit of the reference diode.

## Fix
The amplifier and the DAC legs were enlarged. Each change keeps the same W/L, or the same current, as before.

| device | before | after |
|---|---|---|
| XMA, XMB (input pair) | 10u/2u, ng=2 | 30u/6u, ng=6 |
| XNA, XNB (mirror) | 2u/4u | 6u/12u |
| XN2 (output, four times XNA) | 8u/4u, ng=4 | 24u/12u, ng=4 |
| DAC leg, a unit | 1u/5u | 1.92u/10u |
| DAC half leg | 1u/10u | 1.91u/20u |

The tail XMT and the DAC's reference diode XND (20u/5u) are unchanged. At the same W/L, a 2u/10u leg carried 4.7 % more than a 1u/5u one, so the width was trimmed to 1.92u. A DC deck of trim_dac alone at typ (10.15 uA into NB, VCN at 1.45 V, outputs at 1.3 V) gives these currents:

| current | before | after |
|---|---|---|
| code 0 (fixed part) | 23.701 uA | 23.701 uA |
| one unit (code 1 less code 0) | 0.5034 uA | 0.5040 uA |
| half leg | 0.2466 uA | 0.2517 uA |
| code 31 | 39.295 uA | 39.323 uA |
| code 31 with the half leg | 39.541 uA | 39.575 uA |

The replica array gives the same currents. The half leg is now 0.499 of a unit, where it was 0.490.

The amplifier's area is nine times larger, so its offset should fall to about a third. The loops bench gives the PTAT loop 74.0, 75.8, 76.7 and 72.4 degrees at typ, slow_cold, slow_hot and fast_cold. The startup bench settles within its limit at all four corners (settle_us 0), with I_P at 9.99 uA at typ.

## Where the codes sit
The nominal codes after the change are 9 at fast_cold, 16 at typ, 23 at slow_cold and 25 at slow_hot. typ and slow_hot come from the cal bench (crossings 16.78 and 25.71, code_error_lsb 0 at both), and fast_cold and slow_cold from the ramp bench's calibrations. The corners span 9 to 25, whose middle is 17, 1.5 codes above the middle of the range. A sample therefore has 5 codes of room above slow_hot and 8 below fast_cold.

Centring the corners would take about 1.5 more units in the DAC's fixed part (47 to 48.5 units, three half-units), which moves every code down by 1.5 and leaves about 6.5 codes on each side. That is a change of the DAC's range and was not made. The match bench (samples_code) was not rerun with the new sizes.
