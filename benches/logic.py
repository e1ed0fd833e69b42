#!/usr/bin/env python3
"""Logic bench: lint of the sequencer, then its self-checking Verilator testbench."""

import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hdl  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/cal_seq.sv"
BENCH = ROOT / "tb/cal_seq_tb.sv"
TOP = "cal_seq_tb"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)

    # Lint the RTL alone with every warning on
    print(f"linting {RTL.relative_to(ROOT)} with -Wall", flush=True)
    output = hdl.run(["verilator", "--lint-only", "-Wall", RTL], folder, folder / "lint.log")
    if warnings := hdl.lint_warnings(output):
        raise MeasureError("the RTL has lint warnings:\n" + "\n".join(warnings))

    # Build the testbench from scratch
    # The bench sets its own timescale and the RTL none, which Verilator refuses without --timescale.
    print(f"building {BENCH.relative_to(ROOT)}", flush=True)
    shutil.rmtree(folder / "obj", ignore_errors=True)
    hdl.run(["verilator", "--binary", "-j", "2", "--timescale", "1ns/1ps", "--top-module", TOP, "-Mdir", "obj",
             "-o", TOP, BENCH, RTL], folder, folder / "build.log")

    # Run it
    print("running the testbench", flush=True)
    output = hdl.run([folder / "obj" / TOP, "+verilator+quiet"], folder, folder / "testbench.log", echo=True)
    hdl.last_count(output, "failures")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as problem:
        sys.exit(f"logic bench: {problem}")
