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
With the enlarged amplifier the nominal codes were 10 at fast_cold, 17 at typ, 24 at slow_cold and 27 at slow_hot in
the CI run of commit 71c2fe9, and the samples' codes ran 5 to 31. Their middle sat three codes above the range's.

The DAC's reference diode XND was then cut from 20 to 19 units and the fixed part of both arrays from 47 to 46 units,
so a unit carries I_P/19 and the DAC current is (I_P/19)(46 + code). A sample's exact crossing x moves to
0.95 x - 1.35, which puts the means of fast_cold and slow_hot about code 16, and one code stays near 1.6 % of the
middle value. The change was reviewed first (see the design review, section on the re-centred trim range).

After the change (commit 85bcd97) the cal bench at typ found code 15 (exact crossing 15.241, code error 0, R_in 15.01 to 15.07 Ohm,
power 0.391 mW), and the match bench's 30 slow_hot samples found codes 19 to 28, where they had found 21 to 31
(signoff sim of each bench at one corner). slow_hot sample 1 printed its code but no R_in,
because its S-parameter run found no operating point.

In the CI run of commit 54f7a03 the nominal codes were 8, 15, 22 and 24 at fast_cold, typ, slow_cold and slow_hot,
and the samples found codes 4 to 28, none at an end code. Two samples printed no R_in (typ sample 27 and fast_cold
sample 27), and fast_cold sample 27 printed no code.
