# PTAT start-up branch fought the loop above 2.6 V

## Failure
The first start-up branch pulled PG down through an NMOS whose gate was held up by a long PMOS (0.5/20 um, gate at VSS) and pulled down by a copy of the loop amplifier's 1.25 uA NMOS diode. In a DC sweep of VDDA from 2.2 to 2.8 V on ptat_core and core at typical, the amplifier output fell from 0.82 V to 0.35 V above 2.6 V and I_P rose from 10.15 uA to 11.25 uA at 2.8 V. The pull-up current grows with the square of VDDA, so at high supply it outweighed the release device and the branch kept injecting.

## Fix
The branch now senses the core current itself. A PMOS copy of the core current (XMS1) works against a weak 0.5/80 um NMOS sink, and the sensed node turns the injecting device off once the copy wins, near a quarter of the final current. The same sweep now holds I_P within 0.004 % from 2.2 to 2.8 V.
