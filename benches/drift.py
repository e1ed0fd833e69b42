#!/usr/bin/env python3
"""Drift bench: replica search at 27 C, then R_in from -40 to 125 C with that code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# The ends judge the row, and the points between them give the datasheet's curve
TEMPERATURES = {"cold": -40, "m10": -10, "room": 27, "p60": 60, "p95": 95, "hot": 125}
FIRST_GUESS = 16
SLOPE = -145e-6


def main():
    corner = decks.Corner()

    # Find the code at 27 C
    def difference(code):
        return decks.step_difference(corner, code, temperature=27)

    crossing, code, _ = measure.crossing_from(difference, FIRST_GUESS, SLOPE)
    code = min(max(code, 0), 31)
    print(f"code = {code}")
    print(f"crossing = {crossing:.3f}")

    # Freeze it and sweep the temperature
    magnitudes = {}
    for label, temperature in TEMPERATURES.items():
        # The nominal channels are identical, so one of them stands for all eight
        _, impedances = decks.small_signal(corner, code, temperature=temperature, tag=f"ac_{label}", measured=(0,))
        magnitudes[label] = [pair[0][0] for pair in impedances]
        for index, value in enumerate(magnitudes[label]):
            print(f"r_in{index}_{label}_ohm = {value:.4f}")
    for index in range(len(magnitudes["room"])):
        reference = magnitudes["room"][index]
        others = [values[index] for label, values in magnitudes.items() if label != "room"]
        print(f"r_in_change_pct = {measure.largest_change_pct(reference, others):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.exit(f"drift bench: {problem}")
