# Mirror wells were left floating

## Failure
In the first LVS of the drawn core, each tier of the mirror array extracted its PMOS bulk as a net of its own, so the layout held 82 distinct PMOS against 76 in the schematic and PGL, PGR and VBPC showed extra gates. The ntap1 across each tier was tied up to the VDDA plane only through stacks in the column gaps, and their Metal5 pads were 0.8 um tall, the height of the tap. A TopVia1 needs 0.42 um plus its enclosures (0.1 um in Metal5, 0.42 um in TopMetal1), so no cut was placed and the wells were tied to nothing.

## Fix
The gap stacks are 2.2 um tall from Metal2 up, and the TopMetal1 columns are centred on the column gaps, so each stack gets its TopVia1. LVS passes, and every PMOS bulk in the extraction is VDDA.
