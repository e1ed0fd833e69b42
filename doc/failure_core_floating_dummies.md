# Single-finger dummies were left floating

## Failure
The end dummies added to the PTAT mirror and the test pair rows are single fingers. LVS passed, because netgen drops a device whose gate, source and drain are one net, but make layout joined 84 devices where the schematic has 78. The six extra devices had gate, source and drain on a net of their own. layout/core.py kept one M2 strap a net for each device, and for a dummy with one finger the last strip (the drain, in the lower band) decided it, so the strap in the upper band, where the VDDA or VSS wiring lands, was never drawn.

## Fix
Every band that holds a strip of a net gets its strap. make layout now drops all 246 MOS dummies as tied to one supply and joins the rest into the 78 devices of the schematic. It also drops the 28 dummy bipolars of the PTAT pair, whose terminals are all VSS.
