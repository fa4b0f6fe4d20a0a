"""Supply check comparison."""

import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import supply_check  # noqa: E402


def gains(g24, g26, g28):
    return {("rxband", "cg_24_db"): g24, ("rx", "cg_db"): g26, ("rxband", "cg_28_db"): g28}


def test_differences_keep_their_sign():
    rows, ok = supply_check.compare(gains(17.0, 17.2, 16.1), gains(17.3, 17.0, 16.1))
    assert ok
    assert [round(r[3], 6) for r in rows] == [-0.3, 0.2, 0.0]


def test_a_move_beyond_the_limit_fails_in_both_directions():
    for wire, ideal in ((17.6, 17.0), (17.0, 17.6)):
        rows, ok = supply_check.compare(gains(17.0, wire, 16.0), gains(17.0, ideal, 16.0))
        assert not ok
        assert rows[1][4] == "MOVED"
        assert rows[0][4] == rows[2][4] == "held"


def test_a_missing_figure_fails():
    wire = gains(17.0, 17.2, 16.1)
    del wire[("rxband", "cg_28_db")]
    rows, ok = supply_check.compare(wire, gains(17.0, 17.2, 16.1))
    assert not ok
    assert rows[2][3] is None and rows[2][4] == "NO FIGURE"
    rows, ok = supply_check.compare(gains(17.0, 17.2, 16.1), {})
    assert not ok
