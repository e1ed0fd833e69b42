# Idle replica saturated after DONE

## Failure
With REN low (in reset and after DONE) the replica's X was fed only by a 0.5u/40u PMOS from VDDA with its gate on REN. It gave 0.73, 0.59 and 0.46 uA at -40, 27 and 125 C, all of which flowed through the X diode into R_b, so T sat at 15 to 40 mV and the input devices carried picoamps. The VCASR buffer, on since reset, held the cascode's base at about 1.36 V at typ while X fell to 0.59 V, so the cascode's base-collector junction was forward biased by about 0.8 V and fed current from VCASR into X. typ sample 27 of the match bench stopped in this state (its ramp into the S-parameter run, timestep too small at xrep.xq1a), and fast_cold sample 27 stopped during a code switch at the replica's diode.

## Fix
The keep-alive is a copy of 1.25 output units (37.5u/1u, gate on PGL) in series with a PMOS switch that conducts while REN is low. It carries about 50 uA at typ, 43 uA at slow_cold and 57 uA at 125 C, which is above V_BE/R_b of the replica's divider (35 uA at -40 C), so T sits at a V_BE and the input devices conduct a few microamps an emitter. The cal bench prints the replica's nodes at the end of its run, in the idle state. Idle power at typ rose from 0.391 to 0.515 mW. Both samples now print (typ sample 27 at code 17, fast_cold sample 27 at code 10), run by hand at their seeds on commit 577ddc4.
