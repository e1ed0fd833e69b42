# Line currents ahead of the channels at power-up

## Failure
On the 2 us supply ramp into the calibration (ramp bench) at two crossings outside the locked corners, npn13G2 devices of every channel passed the kit's vce_max of 1.6 V. At ss, 2.75 V, -40 C with wcs passives and HBT the channels' input devices (xchN.xq1a) reached 1.631 V, and at ff, 2.75 V, 125 C with bcs the channels' cascodes (xchN.xq2) reached 1.676 V. The runs were `signoff sim records/crossings.toml ramp` on commit 8cd6f7f.

The waveforms of channel 0 show the cause. With the filter bypass closed from reset, a line current rose from 0 to 1.3 mA within about 0.6 us of the PTAT core's start. The channel's input device cannot take that current until its base has charged the 1 nF coupling capacitor to V_BE, about 0.85 nC, through R_F. Until then the line current went into the divider, so X rose towards VDDA (2.48 V at ff, 125 C). At -40 C the cascode's base-collector junction then conducted into VCAS, whose buffer can sink only its 5 uA pull-down, so VCAS rose from 1.50 V to 2.11 V and the input device's collector followed it.

The same crossing also stopped the cal bench's 10 us ramp at 5.77 us with "Timestep too small" at xch7.xq2. A copy of the deck with the PTAT core's nodes saved showed the moment. The core had just started (PG had fallen from 1.28 to 0.56 V within 0.2 us), its copies were charging IPCASC, IPCTAT and NB, and NB reached about 0.76 V, where it turns on the buffers' tails, their pull-downs and the DAC legs together. No line current flowed yet. With the channels' npns made isothermal the run stopped at the same moment at xctat.xqs, so the device named is only where Newton gave up. The ramp bench, which holds its steps to 10 ns, had run through the same start-up at every corner.

## Fix
The sequencer holds BYP low in reset, in the wait and in the first four bits, so the lines reach the channels through the gate-line filter (about 2 us) during power-up. The bypass closes when the last bit's trial starts and opens again at DONE, so the lines still settle to the final code within the last bit and the 10 settle cycles. A first plan closed it only for the settle cycles, but a reduced deck gave lines 1.2 to 1.8 % short of their final value 0.2 us after DONE at ss, 2.25 V, -40 C, where the cal bench allows 1 %.

With the bypass schedule, the 2 us ramp gives 1.349 V on the channels' cascodes at ss, 2.75 V, -40 C and 1.177 V on the worst device at ff, 2.75 V, 125 C.

The bypass schedule let the cal bench run through at ss, 2.75 V, -40 C once (commit 577ddc4), but with the V_BE multiplier's diode added it stopped again at 5.778 us. The cal transient now holds its steps to 10 ns, as the ramp bench does. It then runs through the start-up there and calibrates (code 21, R_in 14.997 to 15.056 Ohm, commit 64e4dbe), and the transient costs about 80 s of CPU at each locked corner.

## The V_BE multiplier's own margin
With the channels mended, the worst device on both ramps at the cold corners was XQM, the V_BE multiplier's npn in
casc_bias: 1.5902 V at ss, 2.75 V, -40 C and 1.5803 V at slow_cold on the 2 us ramp. Its V_CE was IP itself, 1.8 V_BE
or 1.50 V in steady state at -40 C. A diode-connected npn (XQD) now sits in XQM's collector, so XQM's V_CE is IP less
a V_BE (0.55 to 0.72 V) while IP and VCAS stay where they were. The worst device on the ramp bench is then a channel's
cascode, 1.360 V at slow_cold and 1.348 V at ss, 2.75 V, -40 C on the 2 us ramp (commit a65e57c). A 1 us ramp, run
once outside the bench at slow_cold and at ss, 2.75 V, -40 C, gave 1.435 and 1.380 V.
