# make layout re-read its own netlist

## Failure
Once signoff/core.toml named the joined netlist as the core's extraction (`extracted = "build/layout/core.spice"`), `signoff extract signoff/core.toml core` wrote that same file back to build/extracted/core.spice, headed "extracted by the project". make layout then joined the fingers of its own earlier output (78 devices in, 78 out), so a changed layout would never have reached the benches.

## Fix
make layout extracts with layout/extract.toml, which names the core's layout but no extraction of its own, so Magic's netlist (2,358 fingers) is what layout/merge_fingers.py joins.
