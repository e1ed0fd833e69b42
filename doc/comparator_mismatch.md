# Comparator offset over mismatch samples

The comparator's offset after auto-zero was simulated on 30 fixed-seed mismatch samples of the kit's mismatch
models at typical (tt, 2.5 V, 27 C). Each sample runs `benches/comparator_mismatch.sp`, which is the comparator bench
without its deliberate three-sigma pair offsets, and finds the input-referred offset of the first decision by a
bisection of nine steps between -300 and +300 uV. You can repeat the record with `make comparator-mismatch`, which
runs `records/comparator_mismatch.toml`.

| figure | value |
|---|---|
| samples | 30 (seeds 1 to 30 of signoff's draw) |
| mean offset | -3.4 uV |
| sigma | 6.1 uV |
| smallest and largest | -15.8 and +11.1 uV |
| three sigma about the mean, as signoff prints it | 18.2 uV (-21.6 to +14.7 uV) |

These figures come from `signoff sim records/comparator_mismatch.toml comparator_mismatch --samples 30 -j 2` on the
schematic, run on 2026-12-23 on commit 0529885. The run took 4600 s of CPU, about 150 s a sample.

The calibration budget allows 30 uV of comparator offset (0.2 % of R_in), and this record's own row holds three
sigma to that. The row is met with 12 uV to spare. Three sigma is now about an eighth of one code (150 uV).

## Earlier record
The same command on commit c4c59f9 gave a mean of -5.7 uV, a sigma of 14.8 uV and a three sigma of 50.1 uV
(-27.5 to +40.4 uV), so the row was missed. Most of that spread came from the first stage's stored offset, which
the common-mode part of the test step moved, from the charge of the first stage's auto-zero switches, and from the
latch's own offset. The note Comparator offset after auto-zero above the calibration budget gives the split and
the resizing that followed it.
