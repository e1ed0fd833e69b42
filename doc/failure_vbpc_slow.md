# Mirror cascode bias drifted long after the ramp

## Failure
VBPC was first a diode-connected PMOS over a 200 kOhm rppd in ptat_core, shared by the PTAT mirror and the distribution mirror. The distribution mirror's cascodes (1 um long) put about 50 pF on the node, and after the ramp only the resistor pulls it down. In the typical-corner transient of benches/bias_chain.sp, VBPC was still at 1.37 V 9 us after a 1 us ramp against its final 1.11 V, and the line currents moved with it.

## Fix
The distribution mirror's cascodes are drawn 0.5 um long, which cuts their gate load to about 13 pF. ptat_core keeps its own small cascode bias (VBP), and casc_bias drives VBPC through a PMOS source follower, which pulls the node down hard. On a 10 us ramp the line current is now within 0.01 % of its final value by 12 us at typical and slow_cold.
