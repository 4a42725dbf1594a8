"""Layout spacing of dangerous node sets and a picture with them marked.

Node diffusions come from enqlatch.spacing (kit LVS of the GDS against the schematic, names via
the LVS cross-reference).  For a set of nodes, a straight particle track must reach the drain
diffusion of every node; the shortest such track is at least the largest pairwise
diffusion-to-diffusion distance (the lower bound LB, exact for pairs).  For sets of three or more
the segment between the closest points of the farthest pair is tested against the other regions;
if it crosses them all, LB is exact, otherwise the set is reported as '>= LB'.
"""
import itertools
import os
import tempfile

import klayout.db as db

from .. import CellError
from ..char import BUILD
from ..kit import run_lvs
from ..spacing import node_diffusions, region_distance
from .netlists import KIT_CDL, KIT_GDS
from .targets import SCHEMATIC


def gds_of(cell):
    return KIT_GDS if cell.startswith("sg13g2_") else os.path.join(BUILD, "gds", f"{cell}.gds")


def diffusions(cell, nodes):
    """({node: Region}, dbu) through the kit LVS (refuses a layout that does not match)."""
    gds = gds_of(cell)
    ly = db.Layout()
    ly.read(gds)
    work = os.path.join(BUILD, "seu", "lvs", cell)
    os.makedirs(work, exist_ok=True)
    match, log = run_lvs(cell, gds, SCHEMATIC[cell], cell, work)
    if not match:
        raise CellError(cell, "seu-spacing", f"layout does not match the schematic (see {log})")
    lvsdb = [f for f in os.listdir(work) if f.endswith(".lvsdb")]
    if len(lvsdb) != 1:
        raise CellError(cell, "seu-spacing", f"expected one .lvsdb in {work}, found {lvsdb}")
    regs = node_diffusions(os.path.join(work, lvsdb[0]), [n.upper() for n in nodes])
    return {n.lower(): r for n, r in regs.items()}, ly.dbu


def _closest_segment(a, b):
    pairs = a.separation_check(b, max(a.bbox().width(), b.bbox().width(), a.bbox().height(), 1) * 20,
                               False, db.Metrics.Euclidian)
    best = min(pairs.each(), key=lambda p: p.distance(), default=None)
    if best is None:
        return None
    e1, e2 = best.first, best.second
    pts = [(p, q) for p in (e1.p1, e1.p2) for q in (e2.p1, e2.p2)]
    # the closest points lie on the edges; use the projection of endpoints
    cands = []
    for e, f in ((e1, e2), (e2, e1)):
        for p in (f.p1, f.p2):
            q = _project(e, p)
            cands.append((q, p))
    return min(cands, key=lambda pq: pq[0].distance(pq[1]))


def _project(e, p):
    dx, dy = e.p2.x - e.p1.x, e.p2.y - e.p1.y
    L = dx * dx + dy * dy
    t = 0 if L == 0 else max(0, min(1, ((p.x - e.p1.x) * dx + (p.y - e.p1.y) * dy) / L))
    return db.Point(round(e.p1.x + t * dx), round(e.p1.y + t * dy))


def track(regions, dbu, nodes):
    """(length um, exact?) of the shortest straight track reaching every node of the set."""
    regs = [regions[n] for n in nodes]
    if len(regs) == 1:
        return 0.0, True
    d = {(i, j): region_distance(regs[i], regs[j]) for i, j in itertools.combinations(range(len(regs)), 2)}
    (i, j), lb = max(d.items(), key=lambda kv: kv[1])
    if len(regs) == 2 or lb == 0:
        return round(lb * dbu, 4), len(regs) == 2
    seg = _closest_segment(regs[i], regs[j])
    if seg is not None:
        path = db.Region(db.Path([seg[0], seg[1]], 2).polygon())
        if all(not (path & r).is_empty() for k, r in enumerate(regs) if k not in (i, j)):
            return round(lb * dbu, 4), True
    return round(lb * dbu, 4), False


def spacing_table(cell, named_sets, nodes):
    regions, dbu = diffusions(cell, nodes)
    out = []
    for label, s in named_sets:
        length, exact = track(regions, dbu, s)
        out.append({"set": list(s), "label": label, "track_um": length, "exact": exact})
    return out, regions, dbu


def picture(cell, regions, sets, png, width_px=900):
    """Layout PNG with the diffusions of the given node sets drawn on marker layers."""
    from ..picture import layout_png
    ly = db.Layout()
    ly.read(gds_of(cell))
    top = ly.cell(cell)
    tmp = tempfile.mkdtemp(prefix="seu_pic_")
    for k, s in enumerate(sets):
        li = ly.layer(250 + k, 0)
        for n in s:
            top.shapes(li).insert(regions[n])
    # keep only this cell tree
    path = os.path.join(tmp, f"{cell}.gds")
    opts = db.SaveLayoutOptions()
    opts.add_cell(top.cell_index())
    ly.write(path, opts)
    colours = [0xff0000, 0x00a0ff, 0xffa000, 0x00c000]
    layout_png(path, cell, png, width_px,
               markers=[(f"{250 + k}/0@1", colours[k % 4]) for k in range(len(sets))])
