# DAC legs left saturation at 125 C

## Failure
The cascode on the DAC sum was 20/1 um with its gate on VCAS. At slow_hot VCAS falls to 1.17 V and the cascode needed nearly 0.9 V of gate-source voltage, which left the legs 0.29 V. In the slow_hot run of benches/bias_chain.sp the MSB gave 4 % more line current per unit than the lower bits, and the code-16 position was 63.3 units.

## Fix
The cascode is now 80/1 um, which leaves the legs 0.40 V at slow_hot. The same run gives 63.15 units, and the line current at code 16 rose by 1.6 %.
