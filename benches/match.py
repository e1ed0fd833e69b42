#!/usr/bin/env python3
"""Matching bench: one mismatch sample, replica search from operating points, then lines and R_in."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# The search starts near each corner's nominal code, which saves runs and does not change the code found
FIRST_GUESS = {"typ": 15, "slow_cold": 22, "slow_hot": 24, "fast_cold": 8}
SLOPE = -145e-6


def main():
    corner = decks.Corner()
    if not corner.seed:
        print("note: no mismatch seed given, so this run is the nominal circuit")

    # Search the code
    # The channels do not load the replica's reference, so the search runs without them
    states = {}

    def difference(trial):
        states[trial] = decks.step_states(corner, trial, with_channels=False)
        found = states[trial]
        return (found["rep_high"] - found["rep_low"]) - (found["zq_high"] - found["zq_low"])

    crossing, code, seen = measure.crossing_from(difference, FIRST_GUESS.get(corner.name, 16), SLOPE)
    for trial, value in seen.items():
        print(f"step_difference_uv_code{trial} = {value * 1e6:.3f}")
    print(f"crossing = {crossing:.3f}")
    code = min(max(code, 0), 31)
    print(f"cal_code = {code}")

    # Lines and R_in at that code
    lines, impedances = decks.small_signal(corner, code)
    mean = sum(lines) / len(lines)
    for index, current in enumerate(lines):
        print(f"line{index}_ma = {current * 1e3:.5f}")
    print(f"ch_dev_pct = {(lines[0] - mean) / mean * 100:.4f}")
    for index, [(magnitude, phase)] in enumerate(impedances):
        print(f"r_in_ohm = {magnitude:.4f}")
        print(f"r_in{index}_phase_deg = {phase:.3f}")

    # Mean line current moved from code + 0.5 to the exact crossing
    # The line's share per code comes from the search's own operating points at the two codes around the crossing
    below, above = sorted(trial for trial in seen if trial in (code, code + 1)) if code < 31 else (30, 31)
    per_code = (states[above]["line_low"] - states[below]["line_low"]) / states[below]["line_low"]
    print(f"line_share_per_code_pct = {per_code * 100:.4f}")
    print(f"line_at_crossing_ma = {mean * (1 + per_code * (crossing - code - 0.5)) * 1e3:.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.exit(f"match bench: {problem}")
