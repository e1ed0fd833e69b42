#!/usr/bin/env python3
"""Supply bench: line currents from 2.25 to 2.75 V with the code frozen."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
from measure import MeasureError  # noqa: E402

CODES = (0, 16, 31)
SUPPLIES = (2.25, 2.375, 2.5, 2.625, 2.75)


def main():
    corner = decks.Corner()

    # Run the HBTs isothermal, because their self-heating stalls the operating point at -40 C
    corner.isothermal = os.environ.get("SUPPLY_SELF_HEATING") != "1"
    print(f"HBT self-heating {'off' if corner.isothermal else 'on'}", flush=True)

    for code in CODES:
        table, movement = decks.lines_at_supplies(corner, code, SUPPLIES)
        print(f"settle_pct = {movement * 100:.5f}")
        middle = SUPPLIES.index(2.5)
        for index in range(decks.CHANNELS):
            wave = [row[index] for row in table]
            spread = (max(wave) - min(wave)) / abs(wave[middle]) * 100
            print(f"line{index}_code{code}_ma = {wave[middle] * 1e3:.5f}")
            print(f"bias_change_pct = {spread:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.exit(f"supply bench: {problem}")
