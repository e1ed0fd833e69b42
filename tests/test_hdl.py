"""Known-answer tests of the counts that the sequencer's testbenches print."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import hdl  # noqa: E402
from measure import MeasureError  # noqa: E402

LOG = """sweeping the target code from 0 to 31
sweep: target 0, code 0 and ERR 1 at DONE, DONE at cycle 85, 0 mismatches
mismatches of STEP: 12
- tb/cal_seq_tb.sv:266: Verilog $finish
failures = 12
"""


# Counts

def test_count_on_the_last_line():
    assert hdl.last_count(LOG, "failures") == 12


def test_count_is_read_whole():
    assert hdl.last_count(LOG.replace("failures = 12", "failures = 120"), "failures") == 120
    assert hdl.last_count("unknown_outputs = 0\n\n", "unknown_outputs") == 0


def test_count_under_another_name_fails():
    with pytest.raises(MeasureError):
        hdl.last_count(LOG, "unknown_outputs")


def test_count_not_on_the_last_line_fails():
    with pytest.raises(MeasureError):
        hdl.last_count(LOG + "%Error: a late crash\n", "failures")


@pytest.mark.parametrize("line", ["failures = twelve", "failures = -12", "failures = 1.5", "failures =", "failures 12"])
def test_garbled_count_fails(line):
    with pytest.raises(MeasureError):
        hdl.last_count(LOG.replace("failures = 12", line), "failures")


def test_count_printed_twice_fails():
    with pytest.raises(MeasureError):
        hdl.last_count("failures = 0\n" + LOG, "failures")


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        hdl.last_count("\n \n", "failures")


# Lint

def test_lint_warnings_are_found():
    text = ("%Warning-UNUSEDSIGNAL: rtl/cal_seq.sv:22:9: Signal is not used: 'spare'\n"
            "                        : ... note: In instance 'cal_seq'\n"
            "%Error: Exiting due to 1 warning(s)\n")
    assert len(hdl.lint_warnings(text)) == 2


def test_clean_lint_has_no_warnings():
    text = "- V e r i l a t i o n   R e p o r t: Verilator 5.046\n- Verilator: Built from 0.031 MB sources\n"
    assert hdl.lint_warnings(text) == []


# Runs

def test_run_keeps_the_output(tmp_path):
    output = hdl.run([sys.executable, "-c", "print('failures = 3')"], tmp_path, tmp_path / "run.log")
    assert hdl.last_count(output, "failures") == 3
    assert (tmp_path / "run.log").read_text() == output


def test_run_that_exits_non_zero_fails(tmp_path):
    with pytest.raises(MeasureError, match="code 2"):
        hdl.run([sys.executable, "-c", "print('failures = 0'); raise SystemExit(2)"], tmp_path, tmp_path / "run.log")
