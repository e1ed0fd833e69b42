# Power-up overstress of the channel's input npn

## Failure
On a 2 us supply ramp into the calibration at fast_cold, the channel's input device (xch0.xq1a) reached a V_CE of 1.88 V, above the kit's vce_max of 1.6 V, and the replica's cascode (xrep.xq2) a V_CB of 1.91 V. The run was the ramp bench, `signoff sim signoff/pulsebias.toml ramp --corner fast_cold`, on commit c21e500.

Two causes were found in that circuit:

- The VCASR buffer was switched off by REN, which is low in reset, so VCASR was pulled to VSS while the replica's X rose with the supply. This set the V_CB of the replica's cascode.
- During the ramp, the VCAS buffer's Miller capacitor held the pass device's gate (GA) near VCAS, so XPO was fully on before NB came up. Once NB was up, the 2 uA tail slewed GA back at about 1.5 V/us, and VCAS overshot to 2.35 V one microsecond after the ramp. The channels' input collectors follow VCAS less a small V_BE, and reached 1.89 V.

Making the VCASR buffer always on removed the V_CB stress (1.36 V) but left the V_CE at 1.87 V on the same device.

## Fix
- The VCASR buffer is always on. XME, XMLE, XPRF and XMF were removed, and its tail XMT and pull-down XML go straight to VSS. The REN and REN_B ports stay, so no parent changes.
- The VCAS buffer's tail XNT is 6 uA instead of 2 uA.
- The VCAS hold capacitor XCL is 85 um square (about 11 pF) instead of 60 um.

The window is narrow, because VCAS must stay up while the line currents arrive. A channel's input device turns on only once its base has charged the 1 nF coupling capacitor through R_F, so X meets the line source for a few hundred nanoseconds. A VCAS that sags then leaves that X across the cascode. The waveforms of channel 0 in the same 2 us ramp at fast_cold gave these peaks:

| VCAS tail | input V_CE | cascode V_CE |
|---|---|---|
| 2 uA | 1.89 V | 1.09 V |
| 4 uA | 1.69 V | 1.31 V |
| 6 uA | 1.54 V | 1.52 V |
| 8 uA | 1.45 V | 1.65 V |

The faster tail alone left the channels' cascode (xch0.xq2) at 1.58 V on the 2 us ramp at slow_hot. There VCAS overshot to 1.61 V against its 1.17 V target, and once GA had railed it sagged to 0.94 V while X still sat near 2 V. The larger XCL slows both the overshoot and the sag. With all three changes, the ramp bench gives these figures:

| corner | V_CE, 2 us ramp | V_CE, 50 us ramp | V_CB, largest | worst V_CE device |
|---|---|---|---|---|
| typ | 1.435 V | 1.363 V | 1.038 V | xch0.xq1a |
| slow_cold | 1.582 V | 1.497 V | 0.967 V | xcasc.xqm |
| slow_hot | 1.388 V | 1.180 V | 1.022 V | xch0.xq2 |
| fast_cold | 1.563 V | 1.485 V | 1.026 V | xcasc.xqm |

At both cold corners the worst device is the V_BE multiplier's npn. Its V_CE is IP (1.8 V_BE), which settles at 1.48 V at fast_cold and overshoots it by about 80 mV at start-up, so little margin is left at -40 C. The loops bench gives the VCAS buffer 81.9, 87.6, 98.5 and 62.4 degrees of phase margin at typ, slow_cold, slow_hot and fast_cold.

## Tried and dropped
The review's suggestion was tried first. A PMOS held GA at VDDA until NB was up (an inverter pair on NB drove its gate). It kept XPO off, but VCAS then stayed near VSS while the PTAT copies were already flowing. The ctat reference's cascode (xctat.xqk, base on VCAS) reached a V_CE of 2.34 V on the 2 us ramp at fast_cold, so the hold was removed.
