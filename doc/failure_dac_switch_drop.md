# DAC bit switches were not scaled with their legs

## Failure
Every DAC leg first had the same 1/0.45 um switch. The MSB switch carries 8 uA and drops more than the others, so in the first typical-corner run of benches/bias_chain.sp the lower bits gave 2.6 % more line current per unit than the MSB (32.7 uA against 31.9 uA).

## Fix
The switch width now scales with the bit weight, so every unit sees the same drop. The code-16 position computed from codes 0, 16 and 31 is 63.03 units at typical, against 63 ideally.
