#!/usr/bin/env python3
"""Matching bench: one mismatch sample, replica search by DC bisection, then the line currents."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def main():
    corner = decks.Corner()
    if not corner.seed:
        print("note: no mismatch seed given, so this run is the nominal circuit")

    # Search the code
    # The channels do not load the replica's reference, so the search runs without them
    crossing, code, _ = measure.crossing(lambda trial: decks.step_difference(corner, trial, with_channels=False))
    print(f"crossing = {crossing:.3f}")
    code = min(max(code, 0), 31)
    print(f"cal_code = {code}")

    # Line currents at that code
    lines = decks.settled_lines(corner, code)
    mean = sum(lines) / len(lines)
    for index, current in enumerate(lines):
        print(f"line{index}_ma = {current * 1e3:.5f}")
    print(f"ch_dev_pct = {(lines[0] - mean) / mean * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.exit(f"match bench: {problem}")
