"""Shortest straight track through node diffusions (enqlatch.seu.layout), on boxes in dbu 0.001 um
whose answers follow from hand geometry."""
import json
import math

import klayout.db as db
import pytest

from enqlatch.seu import layout

DBU = 0.001


def region(*boxes):
    """Region of boxes given in um as (x1, y1, x2, y2)."""
    r = db.Region()
    for b in boxes:
        r.insert(db.Box(*[round(v / DBU) for v in b]))
    return r


def regions(geo):
    return {n: region(*b) for n, b in geo.items()}


def shifted(boxes, dy):
    return [(x1, y1 + dy, x2, y2 + dy) for x1, y1, x2, y2 in boxes]


def transposed(boxes):
    return [(y1, x1, y2, x2) for x1, y1, x2, y2 in boxes]


# three unit boxes on one row: the horizontal track from x = 1 to x = 6 is the shortest
COLLINEAR = {"a": [(0, 0, 1, 1)], "b": [(3, 0, 4, 1)], "c": [(6, 0, 7, 1)]}
# A and C are 4 apart, but B sits above their common rows: the shortest track runs from A's corner
# (1, 1) over B's corner (3, 1.5) to (5, 2) on C's left edge, sqrt(4^2 + 1^2) long (starting at
# x < 1 only lengthens it; a flatter line misses B, a steeper one from (1, y < 1) is longer)
DETOUR = {"a": [(0, 0, 1, 1)], "b": [(2, 1.5, 3, 2.5)], "c": [(5, 0, 6, 3)]}
# a and b on one row 9 apart, c 4 above the row between them: every line through a and b is at
# most 1 high between them, so no straight line reaches all three
NO_LINE = {"a": [(0, 0, 1, 1)], "b": [(10, 0, 11, 1)], "c": [(5, 5, 6, 6)]}


def test_collinear_boxes_track_equals_the_lower_bound():
    lb, lb2, ub = layout.track(regions(COLLINEAR), DBU, ["a", "b", "c"])
    assert lb == lb2 == pytest.approx(5.0, abs=1e-9)
    assert abs(ub - 5.0) <= layout.TOL_UM
    [row] = layout.track_rows(regions(COLLINEAR), DBU, [("abc", ("a", "b", "c"))])
    assert row["exact"] and row["straight"] and not row["pruned"]
    assert row["lower_um"] == row["bound_um"] == 5.0


@pytest.mark.parametrize("flip", [False, True], ids=["as drawn", "transposed"])
def test_track_longer_than_the_lower_bound_is_found(flip):
    geo = {n: transposed(b) if flip else b for n, b in DETOUR.items()}
    lb, lb2, ub = layout.track(regions(geo), DBU, ["a", "b", "c"])
    assert lb == lb2 == pytest.approx(4.0, abs=1e-9)   # A to C; A to B is sqrt(1.25), B to C 2
    assert abs(ub - math.sqrt(17)) <= layout.TOL_UM
    assert ub > lb2 + 0.05
    [row] = layout.track_rows(regions(geo), DBU, [("abc", ("a", "b", "c"))])
    assert not row["exact"] and row["straight"] and row["lower_um"] == row["bound_um"] == 4.0
    assert abs(row["track_um"] - math.sqrt(17)) <= layout.TOL_UM


def test_node_of_two_shapes_uses_the_one_on_the_track():
    """b and c are 5 apart on one row; a's near shape sits above the gap between them, where no
    line through b and c can reach it, so the track has to go on to a's far shape at x = 9: 8 long
    (from x = 1 to x = 9), while LB (through a's near shape) stays 5."""
    regs = regions({"a": [(3, 3, 4, 4), (9, 0, 10, 1)], "b": [(0, 0, 1, 1)], "c": [(6, 0, 7, 1)]})
    lb, _, ub = layout.track(regs, DBU, ["a", "b", "c"])
    assert lb == pytest.approx(5.0, abs=1e-9)
    assert abs(ub - 8.0) <= layout.TOL_UM


def test_feasible_pieces_close_a_bracket_the_pairwise_bound_leaves_open():
    """As n15 of enq_ldavpm_1: b and c on one row 3 apart; a's near shape, 2.24 from b and c,
    sits above the gap between them (every line through b and c is at most 1 high there), so only
    a's far shape at x = 12 is feasible.  Any track then reaches x <= 1 (b) and x >= 12 (a): >= 11,
    and the row y in [0, 1] from x = 1 to 12 is such a track, 11 long.  LB stays 3 (b to c)."""
    geo = {"a": [(2, 3, 3, 4), (12, 0, 13, 1)], "b": [(0, 0, 1, 1)], "c": [(4, 0, 5, 1)]}
    lb, lb2, ub = layout.track(regions(geo), DBU, ["a", "b", "c"])
    assert lb == pytest.approx(3.0, abs=1e-9)
    assert lb2 == pytest.approx(11.0, abs=1e-9)
    assert abs(ub - 11.0) <= layout.TOL_UM and ub - lb > layout.TOL_UM
    [row] = layout.track_rows(regions(geo), DBU, [("abc", ("a", "b", "c"))])
    assert row["exact"] and row["straight"]
    assert (row["lower_um"], row["bound_um"]) == (3.0, 11.0)


def test_no_straight_line_through_the_nodes_gives_no_track():
    lb, lb2, ub = layout.track(regions(NO_LINE), DBU, ["a", "b", "c"])
    assert lb == pytest.approx(9.0, abs=1e-9)
    assert lb2 == ub == math.inf
    [row] = layout.track_rows(regions(NO_LINE), DBU, [("abc", ("a", "b", "c"))])
    assert row["straight"] is False and not row["exact"] and not row["pruned"]
    assert row["track_um"] is None and row["bound_um"] is None and row["lower_um"] == 9.0


def test_pairs_are_exact_at_their_distance():
    assert layout.track(regions(COLLINEAR), DBU, ["a", "b"]) == pytest.approx((2.0, 2.0, 2.0), abs=1e-9)


def test_diagonal_distance_is_not_rounded_to_the_dbu():
    """Corners (1, 1) and (1.001, 1.002) are sqrt(5) nm apart: 2.236 nm, not 2 or 3."""
    regs = regions({"a": [(0, 0, 1, 1)], "b": [(1.001, 1.002, 2, 2)]})
    lb, _, _ = layout.track(regs, DBU, ["a", "b"])
    assert lb == pytest.approx(math.sqrt(5) * DBU, abs=1e-12)


def pruning_case():
    """Groups 100 um apart: DETOUR (LB 4, UB sqrt 17), a row with LB 4.05 (searched: 4.05 < sqrt 17,
    then its own UB 4.05 is the best), COLLINEAR (LB 5 >= 4.05: pruned), NO_LINE (LB 9: pruned)
    and a pair (never pruned)."""
    geo = {}
    geo.update({"d" + n: b for n, b in DETOUR.items()})
    geo.update({"r" + n: shifted(b, 100) for n, b in
                {"a": [(0, 0, 1, 1)], "b": [(2, 0, 3, 1)], "c": [(5.05, 0, 6.05, 1)]}.items()})
    geo.update({"c" + n: shifted(b, 200) for n, b in COLLINEAR.items()})
    geo.update({"pa": [(0, 300, 1, 301)], "pb": [(8, 300, 9, 301)]})
    geo.update({"n" + n: shifted(b, 400) for n, b in NO_LINE.items()})
    sets = [("collinear", ("ca", "cb", "cc")), ("pair", ("pa", "pb")),
            ("row", ("ra", "rb", "rc")), ("detour", ("da", "db", "dc")), ("no line", ("na", "nb", "nc"))]
    return regions(geo), sets


def test_sets_whose_lower_bound_reaches_the_best_track_are_not_searched(monkeypatch):
    regs, sets = pruning_case()
    searched = []
    search = layout.bracket

    def recording(geo, nodes, lb):
        if len(nodes) >= 3:
            searched.append(tuple(nodes))
        return search(geo, nodes, lb)

    monkeypatch.setattr(layout, "bracket", recording)
    rows = layout.track_rows(regs, DBU, sets)
    assert [r["label"] for r in rows] == ["collinear", "pair", "row", "detour", "no line"]
    assert searched == [("da", "db", "dc"), ("ra", "rb", "rc")]
    pruned, pair, row, detour, no_line = rows
    for r, lb in ((pruned, 5.0), (no_line, 9.0)):
        assert r["pruned"] and not r["exact"] and r["lower_um"] == lb
        assert r["track_um"] is r["bound_um"] is r["straight"] is None
    assert not pair["pruned"] and pair["exact"] and pair["straight"]
    assert pair["track_um"] == pair["bound_um"] == pair["lower_um"] == 7.0
    assert not row["pruned"] and row["exact"] and abs(row["track_um"] - 4.05) <= layout.TOL_UM
    assert not detour["pruned"] and not detour["exact"]
    assert abs(detour["track_um"] - math.sqrt(17)) <= layout.TOL_UM


def test_rows_are_strict_json():
    """Pruned sets and sets without a straight line have no finite track: null, not Infinity."""
    regs, sets = pruning_case()
    rows = layout.track_rows(regs, DBU, sets) + layout.track_rows(regs, DBU, [("no line", ("na", "nb", "nc"))])
    assert {r["pruned"] for r in rows} == {True, False} and False in {r["straight"] for r in rows}
    assert json.loads(json.dumps(rows, allow_nan=False)) == rows


def test_picture_shows_the_shortest_track_then_the_closest_approach():
    """The second set drawn is the closest approach, not the second shortest track; a set that is
    both is drawn once; without any track only the closest approach is drawn."""
    def row(label, lower, track):
        return {"label": label, "lower_um": lower, "track_um": track}
    short, second, close = row("short", 5, 5), row("second", 6, 6), row("close", 2, None)
    assert layout.picture_sets([second, close, short]) == [short, close]
    both = row("both", 1, 4)
    assert layout.picture_sets([second, both, short]) == [both, short]
    assert layout.picture_sets([row("far", 3, None), close]) == [close]
