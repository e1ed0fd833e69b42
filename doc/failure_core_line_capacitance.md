# Channel lines of the drawn core raised R_in

## Failure
In the first routing of the mirror array, every tier carried one Metal4 track a channel across its whole width (about 470 um), 1.2 um apart, and Metal5 bars at the right edge joined the four tiers. The extraction put 426 to 512 fF of wiring on each BIAS line, 157 fF of it to each neighbouring track. The channel's C_F is sized for 0.40 pF on X, so the extra load showed up directly in the input impedance. On the extracted core, `signoff sim signoff/pulsebias.toml cal --corner typ` gave r_in_ohm = 15.88 to 16.15 Ohm at code 16, outside the 5 % band. The same bench on the schematic core (`--schematic`) gives 15.16 Ohm at code 16.

## Fix
Each channel now holds tiers 0 and 2 of one column and tiers 1 and 3 of its mirror column, which keeps the common centroid. Its line is one Metal5 bar in each of the two columns and one Metal4 track above the array, 3 um from the next. The extraction gives 191 to 209 fF a line, most of it within the cascodes' own fingers (about 77 fF to their sources) and to VBPC and VDDA. The same run gives r_in_ohm = 15.147 to 15.206 Ohm at code 16.
