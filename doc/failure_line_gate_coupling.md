# Line source lost its output resistance through the shared gate lines

## Failure
With the distribution mirror driving the channels, the typical-corner .ac run of all eight channels at code 16, driven in phase, gave |Z_in| = 17.5 Ohm at 100 MHz, where the same channel on an ideal current source gives 15.2 Ohm. An .ac run of the line source alone (X held at 1.37 V) showed its output resistance falling from about 500 kOhm to a 40 kOhm plateau above 1 MHz with one line driven, and to 6 kOhm with all eight driven in phase. With VBPC held by a large capacitor in the same run it stayed near 490 kOhm. Each 64-unit cascode couples its drain (X) into VBPC through its gate-drain overlap, about 0.17 pF a line, and VBPC held only its 13 pF of gates. VBPC then moved 2.3 % of X (20 % with all lines in phase). Each cascode source followed it and coupled into PGC through the mirror's overlap, so every line current moved with X. The channel's C_F had also been sized for 0.15 pF of line capacitance, against 0.37 pF measured.

## Fix
The core holds VBPC with 20 pF of cmim to VDDA. The line's output resistance at 100 MHz is now 135 kOhm with one line driven and about 22 kOhm with all eight in phase. C_F was resized to 4 pF (52 um square) by .ac against the real line. At typical and code 16, |Z_in| at 100 MHz is 15.16 Ohm with one channel driven and 15.25 Ohm with all eight driven, against 15.20 Ohm on an ideal source. The replica's C_F grew to 0.4 pF for its own line's drain capacitance.

The in-phase case stays weak at 1 to 10 MHz (about 5 % high at typical), because the shared VBPC and PGC lines see eight times the coupling. A strip signal drives one channel, so you should judge the termination with one channel driven.
