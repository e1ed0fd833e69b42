# Comparator offset over mismatch samples

The comparator's offset after auto-zero was simulated on 30 fixed-seed mismatch samples of the kit's MOS mismatch
models at typical (tt, 2.5 V, 27 C). Each sample runs `benches/comparator_mismatch.sp`, which is the comparator bench
without its deliberate three-sigma pair offsets, and finds the input-referred offset of the first decision by a
bisection of nine steps between -300 and +300 uV. You can repeat the record with `make comparator-mismatch`, which
runs `records/comparator_mismatch.toml` (about 100 s of CPU a sample).

| figure | value |
|---|---|
| samples | 30 (seeds 1 to 30 of signoff's draw) |
| mean offset | -5.7 uV |
| sigma | 14.8 uV |
| smallest and largest | -27.5 and +40.4 uV |
| three sigma about the mean, as signoff prints it | 50.1 uV |

These figures come from `signoff sim records/comparator_mismatch.toml comparator_mismatch --samples 30` on the
schematic, run on 2026-12-22 on the tree of commit c4c59f9, whose comparator is the one of this commit.

The calibration budget allows 30 uV of comparator offset (0.2 % of R_in), and this record's own row holds three
sigma to that. The row is missed: three sigma is 50 uV, about a third of one code (150 uV), or 0.5 % of R_in. The
deliberate pair offsets of the comparator bench gave 13.5 uV at typical, so the larger part of the spread comes from
what that bench does not vary, such as the charge injection of the auto-zero switches. The miss is listed in the
pending list as comparator_offset. Taken as a random term instead, 15 uV sigma is 0.16 % of R_in, which adds little
in quadrature to the 0.8 % that the budget gives the comparator's noise.
