# VBPC follower lost its headroom to body effect

## Failure
In the first follower for VBPC, the level-shift diode and the follower sat in the common n-well at VDDA. With about 1 V between source and well, each needed 1.44 V of gate drive, so VB0 fell to 0.05 V and pinned its NMOS sink, and VBPC came out at 1.48 V. In the typical-corner transient of benches/bias_chain.sp this left the 64-unit output devices 0.09 V of drain-source voltage, and the lines ran about 20 % low.

## Fix
Both devices of the follower stage now sit in their own wells tied to their sources, and the diode that sets VBPC was resized to 1.2/2 um at 5 uA. The output devices keep about 0.35 V at typical.
