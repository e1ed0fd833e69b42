"""Known-answer tests of the deck helpers that need no simulation."""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402
from measure import MeasureError  # noqa: E402

CELLS = """.subckt replica IN X VCAS VSS
XQ1a Y IN VSS VSS npn13G2 Nx=1
XRB1 T B1 VSS rppd w=2u l=44.8u b=0
.ends replica
"""

STATE = """* Intermediate Transient Solution
.ic v(xana.xrep.t) = 0.7
.ic v(xana.xrep.xq1a.t) = 0.2
.ic v(xana.xrep.xrb1.dt) = 0.01
.ic v(xana.rep_in) = 0.82
"""


def fake_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    return SimpleNamespace(netlist=str(netlist), folder=tmp_path, vddd=1.2)


# Node voltages handed on as .nodeset

def test_nodeset_drops_thermal_nodes_and_keeps_taps(tmp_path):
    state = tmp_path / "state.ic"
    state.write_text(STATE)
    text = decks.as_nodeset(fake_corner(tmp_path), state).read_text()
    assert ".nodeset v(xana.xrep.t) = 0.7" in text
    assert ".nodeset v(xana.rep_in) = 0.82" in text
    assert "xq1a.t" not in text and ".dt)" not in text


def test_nodeset_fails_on_an_empty_state(tmp_path):
    state = tmp_path / "state.ic"
    state.write_text("* nothing\n")
    with pytest.raises(MeasureError):
        decks.as_nodeset(fake_corner(tmp_path), state)


# Controls and sources

def test_code_levels_set_the_bits():
    levels = decks.code_levels(22, HALF=1)
    assert [levels[f"D{bit}"] for bit in range(5)] == [0, 1, 1, 0, 1] and levels["HALF"] == 1
    with pytest.raises(MeasureError):
        decks.code_levels(32)


def test_every_channel_gets_its_own_port():
    text = decks.channels(ports=True)
    assert all(f"portnum {index + 1} z0 15" in text for index in range(decks.CHANNELS))
    assert "RSRC" not in text


def test_nodeset_switches_a_control_path(tmp_path):
    state = tmp_path / "state.ic"
    state.write_text(STATE + ".ic v(xana.hbyp) = 2.5\n.ic v(xana.hbyp_b) = 0\n.ic v(xana.xupbyp.a) = 0\n"
                     ".ic v(xana.xdrvbyp.net1) = 0\n.ic v(byp) = 1.2\n"
                     ".ic v(xana.hstep) = 0\n.ic v(xana.hstep_b) = 2.5\n.ic v(xana.xupstep.a) = 2.5\n"
                     ".ic v(xana.xdrvstep.net1) = 1.2\n.ic v(step) = 0\n.ic v(xana.lstrobe) = 0\n")
    text = decks.as_nodeset(fake_corner(tmp_path), state, switched=("BYP",)).read_text()
    assert ".nodeset v(byp) = 0" in text and ".nodeset v(xana.hbyp) = 0" in text
    assert ".nodeset v(xana.hbyp_b) = 2.5" in text and ".nodeset v(xana.xdrvbyp.net1) = 1.2" in text
    assert ".nodeset v(xana.hstep) = 0" in text and ".nodeset v(xana.rep_in) = 0.82" in text


def test_nodeset_fails_without_a_control_at_the_new_level(tmp_path):
    state = tmp_path / "state.ic"
    state.write_text(STATE + ".ic v(byp) = 1.2\n")
    with pytest.raises(MeasureError):
        decks.as_nodeset(fake_corner(tmp_path), state, switched=("BYP",))


def test_calibration_state_renamed_for_the_frozen_top(tmp_path):
    state = tmp_path / "tran_end.ic"
    state.write_text("* Intermediate Transient Solution\n.ic v(xdut.xana.rep_in) = 0.82\n"
                     ".ic v(xdut.xana.xrep.xq1a.t) = 0.2\n.ic v(xdut.d4) = 1.2\n.ic v(xdut.dec) = 0\n"
                     ".ic v(xdut.lcode4) = 1.2\n.ic v(clk) = 1.2\n.ic v(code4) = 1.2\n.ic v(bias0) = 1.37\n")
    text = decks.frozen_state(fake_corner(tmp_path), state).read_text()
    assert ".nodeset v(xana.rep_in) = 0.82" in text and ".nodeset v(d4) = 1.2" in text
    assert ".nodeset v(dec) = 0" in text and ".nodeset v(bias0) = 1.37" in text
    assert "xdut" not in text and "clk" not in text and "code4" not in text and "xq1a.t" not in text
