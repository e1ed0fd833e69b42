# Clock tree lost its parasitics in the flow's timing

## Failure
The first run of `flow/run_flow.py` finished clean, but reading the final SPEF back in openroad gave 87 warnings
(STA-1648 and STA-1650), and `report_parasitic_annotation` listed the clock root and the eight clock buffers as
partially unannotated. The flow's own final report read the same SPEF with the same warnings. The clock tree
synthesis names its buffers and nets after the clock net, here the bus bit in_bus[0], so the buffers were called
clkbuf_0_in_bus[0] and so on. OpenSTA's SPEF reader finds no instance whose escaped name ends in a bus index,
so the wire and pin loads at those buffers were dropped, and the clock latency, the skew and the clock power
came out low.

## Fix
`flow/cts_names.tcl` runs after clock tree synthesis (POST_CTS_TCL) and replaces the brackets in every instance
and inner net name that ends in a bus index, for example clkbuf_0_in_bus_0_. Port nets keep their names. The
final SPEF then reads back without a warning, the slow-corner setup slack moved from 19.06 to 19.00 ns and the
idle clock power estimate from 20.2 to 21.1 uW. The script's report sessions now fail on any STA warning, so a
parasitic that is lost again stops the bench.
