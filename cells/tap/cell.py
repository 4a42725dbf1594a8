"""Tap cell: ptap under both VSS rails, ntap under the VDD rail. Placed every
TEMPLATE.tap_interval um; every other cell is tapless."""
from enqlatch.cells import Cell


def _tap(cl, y, with_psd):
    t = cl.tpl
    x0, x1 = t.edge_keepout, cl.width - t.edge_keepout
    cl.box("Activ", x0, y - t.tap_activ_half, x1, y + t.tap_activ_half)
    cx = cl.width / 2
    cl.box("Cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
    if with_psd:
        # Full width, so that abutted taps merge their pSD (pSD.b).
        cl.box("pSD", 0, y - t.ptap_psd_half, cl.width, y + t.ptap_psd_half)


def build(cl):
    t = cl.tpl
    _tap(cl, 0.0, True)
    _tap(cl, t.half, False)
    _tap(cl, t.height, True)


CELLS = [Cell("enq_tap", "tap", 2, {"VDD": "inout", "VSS": "inout"}, build, needs_taps=False, role="tap",
              doc="Well and substrate tap")]
