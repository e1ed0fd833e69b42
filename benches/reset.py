#!/usr/bin/env python3
"""Reset bench: the sequencer in Icarus from unknown registers, no output left X or Z."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hdl  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/cal_seq.sv"
BENCH = ROOT / "tb/cal_seq_reset_tb.sv"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/reset")
    folder.mkdir(parents=True, exist_ok=True)

    # Build the test
    # The file extension alone does not switch Icarus to SystemVerilog, so -g2012 must be given.
    print(f"building {BENCH.relative_to(ROOT)} in Icarus", flush=True)
    (folder / "reset.vvp").unlink(missing_ok=True)
    hdl.run(["iverilog", "-g2012", "-Wno-timescale", "-o", "reset.vvp", BENCH, RTL], folder, folder / "build.log")

    # Run it
    print("running the reset test", flush=True)
    output = hdl.run(["vvp", "-n", "reset.vvp"], folder, folder / "test.log", echo=True)
    hdl.last_count(output, "unknown_outputs")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.exit(f"reset bench: {problem}")
