#!/usr/bin/env python3
"""Supply bench: line currents from 2.25 to 2.75 V with the code frozen."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CODES = (0, 16, 31)
LOW, HIGH, STEP = 2.25, 2.75, 0.05


def sweep(corner, code):
    levels = decks.code_levels(code, HALF=1, BYP=0, REN=0, AZ=0, STEP=0, STROBE=0)
    probes = " ".join(f"i(vline{index})" for index in range(decks.CHANNELS))
    text = f"""{decks.preamble(corner, f"pulsebias line currents against VDDA at code {code}")}
{decks.frozen(corner, levels)}
{decks.channels()}
{decks.resistor_pad()}
.control
dc vsupa {LOW} {HIGH} {STEP}
wrdata supply{code}.txt {probes}
.endc
"""
    decks.run(corner, f"supply{code}", text)
    rows = measure.read_table(corner.folder / f"supply{code}.txt", 2 * decks.CHANNELS)
    if abs(rows[0][0] - LOW) > 1e-6 or abs(rows[-1][0] - HIGH) > 1e-6:
        raise MeasureError(f"the sweep at code {code} ran from {rows[0][0]} to {rows[-1][0]} V")
    return [row[0] for row in rows], [[row[2 * index + 1] for row in rows] for index in range(decks.CHANNELS)]


def main():
    corner = decks.Corner()
    for code in CODES:
        volts, currents = sweep(corner, code)
        middle = min(range(len(volts)), key=lambda index: abs(volts[index] - 2.5))
        for index, wave in enumerate(currents):
            spread = (max(wave) - min(wave)) / abs(wave[middle]) * 100
            print(f"line{index}_code{code}_ma = {wave[middle] * 1e3:.5f}")
            print(f"bias_change_pct = {spread:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.exit(f"supply bench: {problem}")
