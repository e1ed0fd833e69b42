# PTAT core took most of the ramp to start

## Failure
While the start-up branch acted on PG, the typical-corner run of benches/startup.sp settled only 4.6 us after the end of the ramp, close to the 5 us limit, and the line currents in benches/bias_chain.sp were still under 1 mA 7 us after a 1 us ramp. The branch let go as soon as the loop amplifier's input stage drew a little current. That starved stage then charged the 1.35 pF compensation capacitor on V1 at under 0.1 V/us, and V1 had to rise by about 0.8 V before the output stage conducted.

## Fix
The branch now lifts V1 directly through a PMOS (XPS1) gated by the sense node, so the compensation capacitor is charged by the branch and the loop takes over close to its final state. benches/startup.sp now reaches 99 % of I_P 6.2 to 8.1 us into the ramp at the four corners and stays there, so settle_us is 0.
