# Comparator offset after auto-zero above the calibration budget

## Failure
The record of 30 mismatch samples (`make comparator-mismatch` on commit c4c59f9) gave 50.1 uV of three-sigma offset
after auto-zero, against the 30 uV of the calibration budget. Scratch runs split the 14.8 uV sigma into three parts.
They ran the record's deck with the kit's mismatch models, one transient a sample, and read the preamplifier's
output 1 ns before the latch clock with no differential input (gain 628 at that instant).

| part | sigma at the input (uV) | how it was found |
|---|---|---|
| first-stage output offset, moved by the test step | 12 | 20 samples, output against the first stage's stored offset |
| charge of the first stage's auto-zero switches | 7.2 | 20 samples, G1P minus G1N just after the switches open |
| latch | 7.4 | 30 samples of the latch alone, bisected at 1.18 V input common mode |

The test step raises both inputs by 9.6 mV. It lifts T1 by the same amount and shortens the input pair's drain-source
voltage, and with a 0.45 um pair the two devices' output conductances differ enough to change the stored stage
offset (70 mV sigma at O1P minus O1N). A nominal run with XM1P made 6 nm longer showed it: 91 mV of stage offset moved
the preamplifier's output by 10.7 mV with the step and by 0.55 mV without it. Without the step the 10 samples gave
7.6 uV, almost all of it switch charge. The 4 um NMOS switches XS1PN and XS1NN put 1 uV on the input for every millivolt of
their threshold difference. The latch's own offset was 4.6 mV sigma, of which the input pair's current-factor
mismatch at its large overdrive was the larger share (3.0 mV with only the pair mismatched).

## Fix
The input pair went from 100/0.45 um to 200/0.9 um (VB's copy XMVB from 50/0.45 um to 100/0.9 um, so it keeps the
pair's current density), the NMOS switches of the first stage went from 4 um to 1 um wide, and the latch input pair
from 0.5 um to 1 um long. The same scratch runs then gave 3.8 uV sigma for the preamplifier (gain 584, stage offset
19 mV sigma, switch charge 2.0 uV) and 2.7 mV for the latch alone. The record on commit 0529885 then gave 6.1 uV
sigma and 18.2 uV three sigma over the same 30 samples. At typical the comparator bench now prints a gain of 567
(624 before), a decision time of 1.51 ns (1.26 ns) and 47.2 uV of noise (48.1 uV).
