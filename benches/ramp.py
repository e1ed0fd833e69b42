#!/usr/bin/env python3
"""Ramp bench: supply ramps into the calibration, junction stress of every npn13G2."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import stress  # noqa: E402
from measure import MeasureError  # noqa: E402

RAMPS = [2e-6, 50e-6]
# DONE comes 85 clock cycles after reset, 8.5 us, so a run that has not seen it by 12 us has failed
SEARCH_BOUND = 12e-6
AFTER_DONE = 0.5e-6
# Most time steps follow the clock's edges, which the default chgtol of 1e-14 resolves far finer than any figure
# needs. With the looser chgtol alone the steps between edges grow to 20 ns, which moved the largest V_CE of the
# 2 us run by 2 mV and the largest V_CB of the 50 us run at fast_cold by 3 mV, so both runs hold them to 10 ns.
CHARGE_TOLERANCE = 1e-12
MAX_STEP = 10e-9


def deck(corner, ramp):
    """The calibration deck with the given ramp, reset held until the ramp ends.

    The clock starts 50 ns before reset is released. Before that its edges would reach only the sequencer's bridge,
    held by reset, and would cost time steps through the whole ramp."""
    return decks.calibration_top(corner, f"pulsebias supply ramp of {ramp * 1e6:g} us into the calibration", ramp,
                                 ramp - 50e-9, charge_tolerance=CHARGE_TOLERANCE)


def control(corner, ramp, found):
    """Run until shortly after DONE, then print DONE's time and each device's largest V_CE and V_CB."""
    level = corner.vddd / 2
    nodes = " ".join(stress.voltage(node) for node in stress.saved_nodes(found))
    return "\n".join([
        ".control",
        f"save v(done) v(err) {' '.join(f'v(code{bit})' for bit in range(5))} {nodes}",
        f"stop when v(done) > {level}",
        f"tran 20n {ramp + SEARCH_BOUND} 0 {MAX_STEP} uic",
        "let last = length(time) - 1",
        "let done_seen = v(done)[last]",
        "let done_at = time[last]",
        "print done_seen done_at",
        f"if done_seen gt {level}",
        "  delete all",
        f"  let stop_at = done_at + {AFTER_DONE}",
        "  stop when time > stop_at",
        "  resume",
        "end",
        "let last = length(time) - 1",
        "let code_end = " + " + ".join(f"{1 << bit}*(v(code{bit})[last] gt {level})" for bit in range(5)),
        f"let err_end = v(err)[last] gt {level}",
        "print code_end err_end",
        *stress.control_lines(found),
        ".endc",
    ])


def run_ramp(corner, ramp):
    name = f"ramp{ramp * 1e6:g}us"
    top = deck(corner, ramp)
    texts = [Path(corner.netlist).read_text(), (decks.ROOT / "cells/pulsebias.spice").read_text(), top]
    found = stress.distinct(stress.devices(texts))
    log = decks.run(corner, name, top + control(corner, ramp, found) + "\n")
    done = {key: float(value) for key, value in
            re.findall(r"(?m)^\s*(done_seen|done_at|code_end|err_end)\s*=\s*(\S+)", log)}
    if len(done) != 4:
        raise MeasureError(f"{name} printed no DONE state")
    if done["done_seen"] <= corner.vddd / 2:
        raise MeasureError(f"DONE never rose within {(ramp + SEARCH_BOUND) * 1e6:g} us of the {name} run")
    print(f"{name}: DONE at {(done['done_at'] - ramp) * 1e6:.3f} us after the ramp with code {done['code_end']:.0f}, "
          f"ERR {done['err_end']:.0f}, {len(found)} distinct devices", flush=True)
    return stress.printed(log, found)


def main():
    corner = decks.Corner()
    worst = {"vce": (None, -1.0, None), "vcb": (None, -1.0, None)}

    # Ramp and rank
    for ramp in RAMPS:
        result = run_ramp(corner, ramp)
        label = f"{ramp * 1e6:g}us"
        for path, (vce, vcb) in sorted(result.items(), key=lambda item: -item[1][0]):
            print(f"ramp{label} {path}: largest V_CE {vce:.4f} V, V_CB {vcb:.4f} V")
        for column, kind in enumerate(("vce", "vcb")):
            path, value = stress.worst(result, column)
            print(f"ramp{label}_{kind}_max_v = {value:.4f}")
            print(f"ramp{label} worst {kind}: {path}")
            if value > worst[kind][1]:
                worst[kind] = (path, value, label)

    # Report the whole run
    for kind in ("vce", "vcb"):
        path, value, label = worst[kind]
        print(f"worst {kind} device: {path} on the {label} ramp")
        print(f"{kind}_max_v = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, stress.StressError) as problem:
        sys.exit(f"ramp bench: {problem}")
