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


def main():
    corner = decks.Corner()
    margins = 0
    for name in DECKS:
        source = (decks.ROOT / "benches" / name).read_text()
        body = re.sub(r"(?m)^\.include\s+\.\./cells/", f".include {decks.ROOT}/cells/", source.split("\n", 1)[1])
        if name == "loops_front.sp":
            body = "".join(broken_copy(cell, copy) for cell, copy in BROKEN.items()) + body
        text = f"* {name} with the bench's cells\n.include {corner.header}\n.include {corner.netlist}\n{body}"
        log = decks.run(corner, Path(name).stem, text)
        if re.search(r"(?mi)^error:", log):
            raise MeasureError(f"{name} reported an error; see {corner.folder}")
        for line in log.split("\n"):
            if re.match(r"\s*\w+\s*=\s*\S+", line) and not line.lstrip().startswith(("Index", "Doing")):
                print(line.strip())
        margins += len(re.findall(r"(?m)^\s*pm_deg\s*=", log))
    if margins < 3:
        raise MeasureError(f"the loop decks printed {margins} phase margins, fewer than their loops")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.exit(f"loops bench: {problem}")
