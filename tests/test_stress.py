"""Known-answer tests of the junction stress parsing."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stress  # noqa: E402

CELLS = """* cells
.subckt pair IN OUT VSS
* input device
XQ1 Y IN VSS VSS npn13G2 Nx=8 $ eight emitters
XQ2 OUT BIAS Y VSS npn13G2
+ Nx=1
XR1 BIAS VSS VSS rppd w=1u l=2u b=0
.ends pair
.subckt top A B VSS
XP1 A B VSS pair
XP2 B A VSS pair
XQ9 A A 0 VSS npn13G2 nx=1
.ends top
"""

DECK = """* deck
XDUT N1 N2 0 top
XQT N1 N2 0 0 npn13G2 nx=1
"""


# Flattening

def test_every_device_is_found_with_its_hierarchical_nodes():
    found = stress.devices([CELLS, DECK])
    print(f"found {len(found)} devices")
    assert ("xdut.xp1.xq1", "xdut.xp1.y", "n1", "0") in found
    assert ("xdut.xp1.xq2", "n2", "xdut.xp1.bias", "xdut.xp1.y") in found
    assert ("xdut.xp2.xq2", "n1", "xdut.xp2.bias", "xdut.xp2.y") in found
    assert ("xdut.xq9", "n1", "n1", "0") in found
    assert ("xqt", "n1", "n2", "0") in found
    assert len(found) == 6


def test_a_continued_line_is_joined():
    found = stress.devices([CELLS, DECK])
    assert [path for path, *_ in found if path.endswith("xq2")] == ["xdut.xp1.xq2", "xdut.xp2.xq2"]


def test_parallel_devices_are_kept_once():
    text = ".subckt cell C B E\nXQa C B E E npn13G2\nXQb C B E E npn13G2\n.ends cell\nX1 P Q 0 cell\n"
    found = stress.distinct(stress.devices([text]))
    assert found == [("x1.xqa", "p", "q", "0")]


def test_a_netlist_without_devices_fails():
    with pytest.raises(stress.StressError):
        stress.devices(["* nothing\nR1 a 0 1k\n"])


def test_an_unknown_subcircuit_fails():
    with pytest.raises(stress.StressError, match="mystery"):
        stress.devices([CELLS, DECK + "XM1 N1 N2 mystery\n"])


def test_a_port_count_mismatch_fails():
    with pytest.raises(stress.StressError):
        stress.devices([CELLS, "XDUT N1 0 top\n"])


# Control lines and printed values

def test_control_lines_name_each_device_by_index():
    found = stress.distinct(stress.devices([CELLS, DECK]))
    lines = stress.control_lines(found)
    assert lines[0] == "let vce_0 = vecmax(v(xdut.xp1.y) - 0)"
    assert lines[1] == "let vcb_0 = vecmax(v(xdut.xp1.y) - v(n1))"
    assert "0" not in stress.saved_nodes(found)


def test_printed_values_are_read_per_device():
    found = [("xa", "c1", "b1", "0"), ("xb", "c2", "b2", "e2")]
    log = "vce_0 = 1.250000e+00\nvcb_0 = 4.100000e-01\n vce_1 = 1.630000e+00\nvcb_1 = -2.0e-01\n"
    values = stress.printed(log, found)
    assert values == {"xa": (1.25, 0.41), "xb": (1.63, -0.2)}
    assert stress.worst(values, 0) == ("xb", 1.63)
    assert stress.worst(values, 1) == ("xa", 0.41)


def test_a_missing_value_fails():
    found = [("xa", "c1", "b1", "0"), ("xb", "c2", "b2", "e2")]
    with pytest.raises(stress.StressError, match="xb"):
        stress.printed("vce_0 = 1.0\nvcb_0 = 0.5\nvce_1 = 1.1\n", found)


def test_an_unparsed_value_fails():
    found = [("xa", "c1", "b1", "0")]
    with pytest.raises(stress.StressError):
        stress.printed("vce_0 = nan(ind)x\nvcb_0 = 0.5\n", found)
