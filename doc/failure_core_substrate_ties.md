# PTAT pair reached VSS only through the substrate

## Failure
In the first LVS of the drawn core (`signoff run signoff/core.toml --only lvs`), netgen matched the circuits, but signoff refused R_ptat and the four XQA units: each reached the rest of its net only through the well or substrate. Every npn13G2 had its substrate ring contacted and covered by its own Metal1 U, and the bottom bar of each U stopped 1.1 um short of the next cell. The rings of the inner columns, where the XQA emitters are tied, therefore joined the VSS spines at the array's edges only through the p-substrate. R_ptat's foot sat on the right spine, the VSS label on the left one.

## Fix
One Metal1 bar per row now runs across all eight rings, so every ring, the XQA emitters and R_ptat's foot are on one piece of metal with the VSS label. LVS passes.
