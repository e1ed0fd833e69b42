#!/usr/bin/env python3
"""Loop bench: the front's and the bias chain's loop-gain decks, each with its real source and load."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
from measure import MeasureError  # noqa: E402

DECKS = ["loops_front.sp", "loops_ptat.sp"]
BROKEN = {"channel": "channel_open", "replica": "replica_open"}
SETTLED = {"loops_ptat.sp"}
RAMP = 10e-6
RAMP_STOP = 30e-6
MARGINS = ["pm_deg", "pm_deg_ptat", "pm_deg_vcas", "pm_deg_vcasr"]


def broken_copy(cell, copy):
    """The cell with the bases of its input devices moved to an extra port BASE, where the loop is broken."""
    text = (decks.ROOT / "cells" / f"{cell}.spice").read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise MeasureError(f"cells/{cell}.spice has no subcircuit {cell}")
    ports, lines, moved = body[1].split(), [], 0
    for line in body[2].split("\n"):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].lower() == "npn13g2" and words[2] == ports[0]:
            words[2] = "BASE"
            moved += 1
            line = " ".join(words)
        lines.append(line)
    if not moved:
        raise MeasureError(f"no npn13G2 base of {cell} sits on its input {ports[0]}")
    return "\n".join([f".subckt {copy} {' '.join(ports)} BASE", *lines, f".ends {copy}", ""])


def settled_state(corner, stem, body):
    """Node voltages of the deck's circuit after a supply ramp, as .nodeset lines.

    An operating point solved from scratch can land the PTAT loop in a wrong state at -40 C, so the .op of the
    loop deck starts from the state that a ramp reaches. The ramp runs isothermal, because it only gives the start,
    and from an operating point at zero supply: started with uic it stopped at 0.2 ns at slow_hot on the extracted
    core."""
    circuit = body.split(".control", 1)[0]
    ramped, count = re.subn(r"(?mi)^VDDA VDDA 0 \{vdd\}$", f"VDDA VDDA 0 pwl(0 0 {RAMP} {{vdd}})", circuit)
    if count != 1:
        raise MeasureError(f"{stem} has no supply line VDDA VDDA 0 {{vdd}} to ramp")
    name = f"{stem}_ramp"
    text = f"""* {stem} after a supply ramp
.include {corner.header}
.include {decks.isothermal_netlist(corner)}
{ramped}
.control
tran 20n {RAMP_STOP}
wrnodev {name}.ic
.endc
"""
    decks.run(corner, name, text)
    state = corner.folder / f"{name}.ic"
    if not state.exists():
        raise MeasureError(f"{name} wrote no state")
    return decks.as_nodeset(corner, state)


def main():
    corner = decks.Corner()
    margins = 0
    for name in DECKS:
        source = (decks.ROOT / "benches" / name).read_text()
        body = re.sub(r"(?m)^\.include\s+\.\./cells/", f".include {decks.ROOT}/cells/", source.split("\n", 1)[1])
        if name == "loops_front.sp":
            body = "".join(broken_copy(cell, copy) for cell, copy in BROKEN.items()) + body
        if name in SETTLED:
            state = settled_state(corner, Path(name).stem, body)
            body = body.replace(".control", f".include {state}\n\n.control", 1)
        text = f"* {name} with the bench's cells\n.include {corner.header}\n.include {decks.isothermal_netlist(corner, whole=False)}\n{body}"
        log = decks.run(corner, Path(name).stem, text)
        if re.search(r"(?mi)^error:", log):
            raise MeasureError(f"{name} reported an error; see {corner.folder}")
        for line in log.split("\n"):
            if re.match(r"\s*\w+\s*=\s*\S+", line) and not line.lstrip().startswith(("Index", "Doing")):
                print(line.strip())
        margins += len(re.findall(r"(?m)^\s*pm_deg\s*=", log))
        if name in SETTLED:
            missing = [margin for margin in MARGINS if not re.search(rf"(?m)^\s*{margin}\s*=\s*\S", log)]
            if missing:
                raise MeasureError(f"{name} printed no {', '.join(missing)}")
    if margins < 4:
        raise MeasureError(f"the loop decks printed {margins} phase margins, fewer than their loops")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.exit(f"loops bench: {problem}")
