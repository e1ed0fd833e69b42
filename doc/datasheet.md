# pulsebias datasheet

pulsebias is a self-calibrating bias generator on IHP SG13G2 for the eight current preamplifiers of a
resistive-plate-chamber readout chip. It feeds each preamplifier the collector current that holds its input
resistance at 15 Ohm from -40 to 125 C, so that every channel terminates its pickup strip. A ΔVBE/R PTAT core makes
the current proportional to absolute temperature, which holds g_m times an rppd resistor constant over temperature.
At power-up a 5-bit successive-approximation search trims the current once, until a 1/16-scale replica of the
preamplifier matches the external 240 Ohm resistor on the ZQ pin. The eight channel lines then carry sixteen times
the replica's current, and the replica, the comparator and the test current switch off.

You connect the eight bias lines to the cascode collectors of your preamplifiers, VCAS to their cascode bases, a
240 Ohm 0.1 % resistor from ZQ to a 1 V rail, and a 10 MHz clock. AC-couple each preamplifier input to its strip
through 1 nF, the capacitor that the power-up figures assume. With 3.3 nF or more the input charges too slowly, and
the channels' cascodes exceed vce_max at power-up. Ramp VDDA and VDDD together. With VDDA up while VDDD is off, an
npn13G2 of the CTAT reference exceeds vce_max. Release RST_N at the end of the supply ramp, and the lines hold their
calibrated current 8.5 us later, when DONE rises.

## Block diagram

```
             VDDA                                                        VDDA
              |                                                            |
   +----------+-----------+     I_P      +-----------+   I_REF   +---------+----------+
   | ptat_core  (ΔVBE/R,  |------------->| trim_dac  |---------->| dist_mirror        |==> BIAS0..BIAS7
   | own start-up)        |              | 46+code   |   + CTAT  | 64 units a channel |    (to channel X)
   +----------------------+              | + half    |<--+       | 4 units, own ref   |--> replica X
              |  I_P                     +-----------+   |       +--------------------+
              v                             ^  D[4:0]    | ctat_ref (V_BE/R)
   +----------------------+                 |  HALF      |
   | casc_bias            |--> VCAS, VCASR, VBPC         |
   +----------------------+                 |            |
                                            |            |
   ZQ o--+-- test_pair (+-20 uA step) --+   |   +--------+--------+      +-----------+
  240R   |                              +---|---| replica (1/16)  |      | cal_seq   |<-- CLK, RST_N
  to 1 V +------------------------------+   |   +-------+---------+      | (d_cosim) |--> DONE, ERR, CODE
         |                                  |           | REP_IN         +-----+-----+
         +---- comp_preamp (2 stages, AZ) --+---- strongarm ---- level_down ---+
                                                  level_up on every control <--+
```

## Pins

| pin | direction | range | use |
|---|---|---|---|
| VDDA, VSS | supply | 2.25 to 2.75 V | analog supply, sg13_hv devices and npn13G2 |
| VDDD | supply | 1.08 to 1.32 V | sequencer and the low side of the level shifters |
| CLK | input | VDDD levels | 10 MHz clock |
| RST_N | input | VDDD levels | low holds the sequencer; release it at the end of the supply ramp |
| ZQ | analog | about 1 V | external 240 Ohm 0.1 % resistor, its far end held at 1 V |
| BIAS0 to BIAS7 | output | 1.1 to 1.6 V, 2.0 to 3.2 mA | line current into each channel's cascode collector X |
| VCAS | output | 1.15 to 1.50 V (1.8 V_BE) | base bias of every channel's cascode, up to 160 uA of base current |
| DONE | output | VDDD levels | calibration finished, code held |
| ERR | output | VDDD levels | the search ended at code 0 or 31 (no resistor, a shorted pin, or out of range) |
| CODE4 to CODE0 | output | VDDD levels | the trim code, for read-back |

## Calibration sequence

| time from the start of the ramp | event |
|---|---|
| 0 to 10 us | VDDA and VDDD ramp, the PTAT core starts, and the lines come up through the 2 us gate-line filter |
| 10 us | RST_N released |
| 10 to 12.5 us | 25 cycles of wait, replica and comparator bias on |
| 12.5 to 17.5 us | five bits of 10 cycles: trial bit, 5 cycles of settling, 2 of auto-zero at -20 uA, step to +20 uA at the falling clock edge, strobe |
| 16.5 us | the filter bypass closes with the last bit's trial |
| 17.5 to 18.5 us | half-unit DAC leg on, 10 cycles for the channels to settle through the bypassed filter |
| 18.5 us | DONE, filter bypass opens, replica, comparator and test pair off, the replica's keep-alive on; the DAC keeps the code |

The comparator auto-zeroes while the test current sinks 20 uA from the replica's input and from ZQ, then the current
steps to +20 uA on both at one edge. The comparator sees only the difference of the two 9.6 mV steps, so DC levels and
its own offset cancel, and one code moves that difference by about 150 uV. The search keeps the largest code whose
replica R_in is still above 240 Ohm, and the half-unit leg then centres the result.

![calibration](calibration.png)

## Operating conditions

The figures below are given at four corners. A record outside the sign-off runs seven crossings that pull process,
supply, temperature and passives apart (note Crossing corners). Every row that printed there is met, but the model
bench printed no figure at slow_high_hot, and the mismatch samples ran at slow_high_cold alone.

| corner | process | VDDA | VDDD | temp | passives and HBT | why |
|---|---|---|---|---|---|---|
| typ | tt | 2.5 V | 1.2 V | 27 C | typ | nominal |
| slow_cold | ss | 2.25 V | 1.08 V | -40 C | wcs | least headroom for the line source, highest V_BE |
| slow_hot | ss | 2.25 V | 1.08 V | 125 C | wcs | least headroom at the lowest V_BE, largest line current |
| fast_cold | ff | 2.75 V | 1.32 V | -40 C | bcs | most supply at cold, the largest junction stress |

## Performance

Each figure names where it comes from: the extracted core (the drawn core from its extraction, capacitance only,
with every other block from its schematic and estimated wire loads), the schematic, the model, or the flow. The
transistor figures were printed by `signoff run signoff/pulsebias.toml` in the CI run of commit d38dcd4 (2026-12-23), which ended SIGNOFF PASS.

| figure | limit | typ | slow_cold | slow_hot | fast_cold | from |
|---|---|---|---|---|---|---|
| R_in of every channel, \|Z_in\| at 100 MHz after calibration (Ohm) | 13.5 to 16.5 | 15.01 to 15.08 | 14.95 to 15.01 | 15.06 to 15.12 | 14.93 to 15.00 | extracted core |
| R_in within ±5 % (stretch) | 14.25 to 15.75 | met | met | met | met | extracted core |
| phase of channel 0's Z_in at 100 MHz (deg) | | -0.30 | -0.48 | -0.44 | -0.20 | extracted core |
| code found by the search | | 15 | 22 | 24 | 8 | extracted core |
| code error against the frozen-code search of the replica (LSB) | at most 1, typ | 0 | | | | extracted core |
| DONE after the end of the 10 us ramp (us) | at most 10 | 8.454 | 8.455 | 8.455 | 8.454 | extracted core |
| steady power after DONE, channel lines excluded (mW) | at most 0.7, typ | 0.536 | 0.374 | 0.713 | 0.484 | extracted core, with the flow's logic estimate |
| PTAT core settling after the 10 us ramp (us) | at most 5 | 0.0 | 0.0 | 0.0 | 0.0 | extracted core |
| R_in change from -40 to 125 C, 27 C code frozen (%) | at most 8, typ | 2.50 | | | | extracted core |
| line current change from 2.25 to 2.75 V, codes 0, 16 and 31 frozen (%) | at most 2 | 0.141 to 0.300 | 0.184 to 0.377 | 0.354 to 0.710 | 0.062 to 0.133 | extracted core |
| largest line movement at the end of each hold at a moved supply (%) | at most 0.05 | 0.0008 | 0.0010 | 0.0023 | 0.0001 | extracted core |
| largest V_CE of any npn13G2 over 2 us and 50 us ramps (V) | at most 1.6 | 1.254 | 1.360 | 1.170 | 1.261 | extracted core |
| largest V_CB of any npn13G2 over 2 us and 50 us ramps (V) | at most 5.1 | 0.940 | 0.932 | 1.030 | 0.777 | extracted core |
| smallest phase margin of every loop (deg) | at least 45 | 73.0 | 73.1 | 75.5 | 62.7 | extracted core |
| channel 0 against the mean of eight, sigma over 30 mismatch samples (%) | at most 1, typ | 0.172 | | | | extracted core |
| codes found over 30 mismatch samples a corner | 1 to 30 (stretch) | 11 to 18 | 17 to 26 | 19 to 27 | 4 to 11 | extracted core |
| R_in of every channel at each sample's own code (Ohm) | 13.5 to 16.5 | 14.62 to 15.49 | 14.67 to 15.46 | 14.86 to 15.46 | 14.48 to 15.56 | extracted core |
| comparator offset after auto-zero, three-sigma pair offsets (uV) | | 7.6 | 5.3 | 8.8 | 7.6 | schematic, make comparator on commit 0529885 |
| comparator input-referred noise (uV rms) | below 75 | 47.2 | 39.8 | 55.5 | 41.5 | schematic, estimate from .noise plus kT/C |
| R_in of the model against the transistors, worst channel (%) | at most 3 | 1.02 | 0.89 | 1.22 | 1.38 | model against extracted core |
| code predicted by the model / found on transistors | | 15 / 15 | 22 / 22 | 24 / 24 | 8 / 8 | model, extracted core |
| sequencer: worst setup or hold slack over the flow's slow and fast corners, 5 % derate (ns) | at least 0 | 0.125 | | | | flow |
| sequencer: routing violations | 0 | 0 | | | | flow |
| sequencer: idle power, estimate (uW) | | 21.1 | | | | flow, report_power at typical |
| sequencer: mismatches of the self-checking testbench, every target code, reset and stopped clock | 0 | 0 | | | | RTL in Verilator |
| sequencer: outputs unknown after reset | 0 | 0 | | | | RTL in Icarus |

The power row binds typical alone. It adds 0.021 mW for the sequencer, an estimate from the flow's report_power at
typical with only the clock toggling, because the sequencer runs in d_cosim and draws nothing in ngspice. The planted
faults (a start-up sense device on the wrong gate, a channel C_F drawn at a hundredth of its area, a wait one cycle
long, and a Metal1 strap across R_ptat in the drawn core) are each caught in the same run.

## Curves

![zin](zin.png)

The channel's input impedance stays resistive through the band that the strip sees, because C_F cancels the
collector node's capacitance for any R_a. The shaded band is the ±5 % stretch of the specification.

![drift](drift.png)

![codes](codes.png)

## Power-up

With 1 nF on each channel input, every npn13G2 stays at least 0.24 V below the kit's vce_max of 1.6 V, and far below
its vbc_max of 5.1 V, over supply ramps of 2 us and 50 us at the four corners and at the seven crossings. The fastest
ramp checked at every corner is 2 us. A 1 us ramp, run once at slow_cold and at slow process, 2.75 V and -40 C, gave
1.435 and 1.380 V. Hold RST_N low until the ramp ends. The lines reach the channels through the gate-line filter
while the sequencer is held, so a channel's input has charged its 1 nF coupling capacitor before its line current
arrives.

## Layout

![core](core.png)

The drawn core holds the PTAT pair in common-centroid (the 4 single emitters at the centre of the 32, with dummies
round the array), R_ptat as one strip, the mirror array of four tiers in which both references, the replica output
and every channel's four outputs share one centroid, and the test pair's sources and sinks interleaved. It measures
454.0 x 330.1 um. VDDA enters at one TopMetal2 tab in the middle of the core's top edge and reaches each output column
through a balanced tree. The references tap the VDDA plane at its centre, which is not a Kelvin connection: the
layout script puts the lines 0.065 to 0.066 % low against XMR and within 0.0007 % of each other, and 0.005 % at
most against the replica.

## Open items

The model's .noise estimate of the noise that the bias line adds to each channel, the crosstalk through the shared
gate and cascode-gate lines, the model's records outside CI (R_in from -40 to 125 C at every corner, 1,000
mismatch draws) and the area of the blocks other than the core are not written yet. The sign-off's pending list
names them.
