# Calibration code spread

## Failure
Over 30 mismatch samples at typ the calibration codes spanned 11 to 24 around 16. In a CI run of commit fcd5009, 4 of 30 samples at slow_cold and 4 of 30 at slow_hot ended at code 31, so samples_code failed there. The PTAT loop amplifier's offset, about 1.8 mV (one sigma) against 54 mV of dVBE, was the likely main source. Its pair was 10u/2u (two fingers) on a 2u/4u NMOS mirror. The DAC's switched legs were 1u/5u a unit, the size of one unit of the reference diode.

## Fix
The loop amplifier was enlarged at the same W/L.

| device | before | after |
|---|---|---|
| XMA, XMB (input pair) | 10u/2u, ng=2 | 30u/6u, ng=6 |
| XNA, XNB (mirror) | 2u/4u | 6u/12u |
| XN2 (output, four times XNA) | 8u/4u, ng=4 | 24u/12u, ng=4 |

The tail XMT is unchanged. DAC legs at four times their area were tried as well and undone, because they slowed the lines' settling before DONE and gave no gain in the line-to-replica ratio (see the note on DAC leg settling).

The amplifier's area is nine times larger, so its offset should fall to about a third. The loops bench gives the PTAT loop 74.0, 75.8, 76.7 and 72.4 degrees at typ, slow_cold, slow_hot and fast_cold. The startup bench settles within its limit at all four corners (settle_us 0), with I_P at 9.99 uA at typ.

## Where the codes sit
The nominal codes with the enlarged amplifier (and the larger DAC legs, since undone) were 9 at fast_cold, 16 at typ, 23 at slow_cold and 25 at slow_hot. typ and slow_hot come from the cal bench (crossings 16.78 and 25.71, code_error_lsb 0 at both), and fast_cold and slow_cold from the ramp bench's calibrations. The corners span 9 to 25, whose middle is 17, 1.5 codes above the middle of the range. A sample therefore has 5 codes of room above slow_hot and 8 below fast_cold.

Centring the corners would take about 1.5 more units in the DAC's fixed part (47 to 48.5 units, three half-units), which moves every code down by 1.5 and leaves about 6.5 codes on each side. That is a change of the DAC's range and was not made. The match bench (samples_code) was not rerun with the new sizes.
