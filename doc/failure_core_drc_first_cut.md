# Rules missed in the first cut of the core

The first cut of layout/core.py failed the kit's DRC deck on five points (`signoff run signoff/core.toml --only drc`):

| Rule | Cause | Fix |
|---|---|---|
| Offgrid, V2.a, V3.a | Straps placed at fractions of a finger width and via arrays centred in their overlaps fell off the 5 nm grid, which the deck also reports as a wrong cut size | Every coordinate is rounded to 5 nm, and each cut array is offset by whole grid steps |
| TGO.e | Separate PCells of the PTAT mirror and the test pair left gaps under 0.86 um in ThickGateOx | One ThickGateOx rectangle covers each block |
| M1.e, M2.e, M3.e | At the npn13G2 the collector-base wiring ran 0.2 to 0.23 um from the emitter pad over more than 1 um, where 0.22 and 0.24 um are needed | The diode bar and the collector lines were moved out to 0.25 um |
| Slt.c.TM1, Slt.c.TM2 | A solid VDDA plane is wider than the 30 um allowed without slits | TopMetal1 is drawn as 21.75 um columns and TopMetal2 as equal rows of at most 28 um, joined by TopVia2 where they cross |
| NW.e1 | The well ties of the PTAT mirror and the test sources sat 0.5 um inside their NWell where ThickGateOx asks 0.62 um | The wells were widened |
