"""The drawn core's TopMetal2 against the kit's rule TM2.bR.

TM2.bR is a recommended rule of the kit, under 5.25 TopMetal2 in its KLayout deck: where at least one of two
TopMetal2 lines is wider than 5.0 um and they run side by side for more than 50.0 um, they stand at least 5.0 um
apart. The kit's KLayout deck, which the DRC of signoff/core.toml runs with its recommended rules, measures TM2.bR
from TopMetal2 to TopMetal2's own wide part, and on two separate 28 um lines 100 um long and 2.2 um apart it reports
nothing (the kit's run_drc.py, run here on the kit in $PDK_ROOT). This test measures the rule as the kit states
it, on build/layout/core.gds, which `make layout` draws.
"""

from pathlib import Path

import klayout.db as db

GDS = Path(__file__).resolve().parents[1] / "build" / "layout" / "core.gds"
TOPMETAL2 = (134, 0)
DBU = 0.001
WIDE = 5.0    # um, a line wider than this is a wide line
RUN = 50.0    # um, parallel run beyond which the rule holds
SPACE = 5.0   # um, the space the rule asks


def tm2_br(region):
    """Edge pairs closer than SPACE beside a wide line over a run of more than RUN, in database units."""
    space = int(round(SPACE / DBU))
    longer = int(round(RUN / DBU)) + 1
    half = int(round(WIDE / DBU)) // 2
    merged = region.merged()
    found = {}
    for polygon in merged.each():
        line = db.Region(polygon)
        wide = line.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # between this line's wide part and every other line
        others = merged - line
        pairs = list(wide.separation_check(others, space, False, db.Metrics.Euclidian, None, longer, None).each())
        # within this line, where a notch lies beside its wide part
        for pair in line.notch_check(space, False, db.Metrics.Euclidian, None, longer, None).each():
            if not (db.Region(pair.polygon(0)).sized(1) & wide).is_empty():
                pairs.append(pair)
        for pair in pairs:
            found[str(pair.bbox())] = pair
    return list(found.values())


def lines(*boxes):
    region = db.Region()
    for x1, y1, x2, y2 in boxes:
        region.insert(db.Box(*(int(round(v / DBU)) for v in (x1, y1, x2, y2))))
    return region


# Known answers of the measurement

def test_two_wide_lines_too_close_over_a_long_run():
    assert len(tm2_br(lines((0, 0, 100, 28), (0, 30.2, 100, 58.2)))) == 1


def test_two_wide_lines_at_the_rule_space():
    assert tm2_br(lines((0, 0, 100, 28), (0, 33, 100, 61))) == []


def test_a_narrow_line_beside_a_wide_one():
    assert len(tm2_br(lines((0, 0, 100, 28), (0, 30.2, 100, 34.2)))) == 1


def test_two_narrow_lines():
    assert tm2_br(lines((0, 0, 100, 4), (0, 6.2, 100, 10.2))) == []


def test_a_short_run():
    assert tm2_br(lines((0, 0, 40, 28), (0, 30.2, 40, 58.2))) == []


def test_a_long_notch_beside_a_wide_part():
    assert len(tm2_br(lines((0, 0, 100, 28), (0, 30.2, 100, 58.2), (100, 0, 110, 58.2)))) == 1


# The drawn core

def test_core_topmetal2_keeps_tm2_br():
    assert GDS.is_file(), "%s is missing: run make layout" % GDS
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*TOPMETAL2)))
    assert not region.is_empty(), "no TopMetal2 in %s" % GDS
    misses = ["(%.2f, %.2f) %.2f um apart" % (pair.bbox().center().x * DBU, pair.bbox().center().y * DBU,
                                              pair.distance() * DBU) for pair in tm2_br(region)]
    assert misses == [], "TM2.bR: %d pairs under %.1f um: %s" % (len(misses), SPACE, ", ".join(misses))
