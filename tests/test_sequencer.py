"""The sequencer in ngspice through d_cosim: bus order and timing."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

NAMES = ["done_at", "first_step", "az_open", "first_strobe", "half_on", "code_end", "dac_end", "dac_first",
         "err_end", "ren_end", "ren_search", "byp_end", "byp_search", "byp_reset", "byp_on"]


@pytest.fixture(scope="module")
def figures():
    if not (ROOT / "build/cosim/cal_seq.so").exists():
        pytest.fail("build/cosim/cal_seq.so is missing: run make cosim first")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    print("running the sequencer through d_cosim")
    done = subprocess.run(["ngspice", "-b", "cosim_order.sp"], cwd=ROOT / "tests/cases", capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return measure.printed_values(done.stdout, NAMES)


def test_search_ends_at_the_code_of_the_decision_pattern(figures):
    assert figures["code_end"] == 23
    assert figures["dac_end"] == 23
    assert figures["err_end"] == 0


def test_first_trial_sets_the_msb(figures):
    assert figures["dac_first"] == 16


def test_timing_from_reset_release(figures):
    # Reset is released at 10 us: 25 cycles of wait, 5 bits of 10 cycles, 10 cycles with the half leg
    assert figures["done_at"] == pytest.approx(18.45e-6, abs=60e-9)
    assert figures["half_on"] == pytest.approx(17.45e-6, abs=60e-9)
    assert figures["az_open"] == pytest.approx(13.25e-6, abs=60e-9)
    # The step follows the opening of the auto-zero switches by half a cycle, and the strobe by one more
    assert figures["first_step"] - figures["az_open"] == pytest.approx(50e-9, abs=5e-9)
    assert figures["first_strobe"] - figures["az_open"] == pytest.approx(100e-9, abs=5e-9)


def test_replica_follows_done(figures):
    assert figures["ren_search"] > 0.6 and figures["ren_end"] < 0.6


def test_bypass_closes_for_the_last_bit_alone(figures):
    # Open in reset and through the first four bits, closed from the last bit's trial (16.45 us) until DONE
    assert figures["byp_reset"] < 0.6 and figures["byp_search"] < 0.6 and figures["byp_end"] < 0.6
    assert figures["byp_on"] == pytest.approx(16.45e-6, abs=60e-9)
