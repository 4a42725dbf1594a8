"""A small router for cells with many internal nets (latches, voters).

Every terminal is a Metal1 shape with a Metal2 track (x = k * 0.48) through it. A net is routed
as one Metal3 trunk on a horizontal track (y = k * 0.42) spanning its terminals, and from each
terminal a Metal2 stub on the terminal's track from a Via1 on the terminal up or down to a Via2
on the trunk. Metal1 stays the blocks' own; Metal2 and Metal3 belong to the router, so the
only conflicts are the router's own: trunks on one track, and stubs on one x.
"""
from dataclasses import dataclass

from . import CellError
from .template import snap

VIA = 0.19             # Via1 and Via2 size (V1.a, Vn.a)
M1_VIA_END = 0.05      # Metal1 endcap enclosure of Via1 (V1.c1); 0.01 on the other sides
MN_VIA_END = 0.05      # Metal2/3 endcap enclosure of a via (Mn.c1 / Vn.c1)
MN_WIDTH = 0.20        # Mn.a
MN_SPACE = 0.21        # Mn.b
MN_MIN_AREA = 0.144    # Mn.d
STUB_MIN = snap(MN_MIN_AREA / MN_WIDTH + 0.005)
TRUNK_END = VIA / 2 + MN_VIA_END


def min_area_span(lo, hi):
    """A Metal2/Metal3 run from lo to hi, stretched evenly to meet the min area at MN_WIDTH."""
    if hi - lo < STUB_MIN:
        grow = (STUB_MIN - (hi - lo)) / 2
        lo, hi = lo - grow, hi + grow
    return snap(lo), snap(hi)


@dataclass(frozen=True)
class Terminal:
    net: str
    x: float            # the Metal2 track through the Metal1 shape
    y_lo: float         # where on the shape a Via1 centre may go (enclosure already taken off)
    y_hi: float

    def via_y(self, y):
        return min(max(y, self.y_lo), self.y_hi)


def terminal_on(net, box, x):
    """The Terminal of a Metal1 box for a Via1 on track x. Metal1 must enclose the via by 0.01,
    and by 0.05 on one pair of opposite sides (V1.c, V1.c1): try the endcaps vertical, then
    horizontal."""
    half = VIA / 2
    for side, end in ((0.01, M1_VIA_END), (M1_VIA_END, 0.01)):
        lo, hi = box.bottom + half + end, box.top - half - end
        if box.left <= x - half - side and box.right >= x + half + side and lo <= hi:
            return Terminal(net, snap(x), snap(lo), snap(hi))
    raise ValueError(f"no room for a Via1 of net {net} on {box} at x={x}")


class Router:
    def __init__(self, cl, tracks_y):
        self.cl = cl
        self.tracks = sorted(tracks_y)
        self.trunks = {}    # track y -> [(x_lo, x_hi, net)]
        self.stubs = {}     # x -> [(y_lo, y_hi, net)]

    def _stub(self, term, y):
        """Metal2 span of the stub from term to a trunk at y (stretched to the min area)."""
        v = term.via_y(y)
        return (*min_area_span(min(v, y) - TRUNK_END, max(v, y) + TRUNK_END), v)

    @staticmethod
    def _trunk(terms):
        """Metal3 extent of a trunk over terms (stretched to the min area)."""
        return min_area_span(min(t.x for t in terms) - TRUNK_END, max(t.x for t in terms) + TRUNK_END)

    def _fits(self, net, terms, y):
        x_lo, x_hi = self._trunk(terms)
        for a, b, other in self.trunks.get(y, []):
            if other != net and not (x_hi + MN_SPACE <= a or b + MN_SPACE <= x_lo):
                return False
        for t in terms:
            lo, hi, _ = self._stub(t, y)
            for a, b, other in self.stubs.get(t.x, []):
                if other != net and not (hi + MN_SPACE <= a or b + MN_SPACE <= lo):
                    return False
        return True

    def route(self, net, terms):
        """Route one net; the track that needs the least Metal2 and fits wins."""
        if len({t.x for t in terms}) < len(terms):
            raise CellError(self.cl.name, "route", f"net {net}: two terminals share track x")
        cost = lambda y: sum(abs(t.via_y(y) - y) for t in terms)
        for y in sorted(self.tracks, key=cost):
            if self._fits(net, terms, y):
                self._draw(net, terms, y)
                return y
        raise CellError(self.cl.name, "route", f"no free Metal3 track for net {net} "
                        f"(terminals at x = {', '.join(f'{t.x:.2f}' for t in terms)})")

    def _draw(self, net, terms, y):
        cl, half = self.cl, VIA / 2
        x_lo, x_hi = self._trunk(terms)
        cl.box("Metal3", x_lo, y - MN_WIDTH / 2, x_hi, y + MN_WIDTH / 2)
        self.trunks.setdefault(y, []).append((x_lo, x_hi, net))
        for t in terms:
            lo, hi, v = self._stub(t, y)
            cl.box("Metal2", t.x - MN_WIDTH / 2, lo, t.x + MN_WIDTH / 2, hi)
            cl.box("Via1", t.x - half, v - half, t.x + half, v + half)
            cl.box("Via2", t.x - half, y - half, t.x + half, y + half)
            self.stubs.setdefault(t.x, []).append((lo, hi, net))

    def route_all(self, terminals):
        """Route every net of two or more terminals, longest first (they need the free tracks)."""
        nets = {}
        for t in terminals:
            nets.setdefault(t.net, []).append(t)
        order = sorted((n for n in nets if len(nets[n]) > 1),
                       key=lambda n: -(max(t.x for t in nets[n]) - min(t.x for t in nets[n])))
        return {n: self.route(n, nets[n]) for n in order}
