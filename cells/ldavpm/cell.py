"""enq_ldavpm_1: the MNU-recoverable latch of Yan et al. (LDAVPM, TCAD 2023), re-sized for SG13G2.

Two interlocked rings of eleven 2-input C-elements (outer N1..N11 in the lower half of the cell,
inner N12..N22 in the upper half), eight inverters, a clock-gated C-element at Q (N13) and five
transmission gates from D onto N1, N9, N11, N13, N15. Connectivity: docs/alg1.md (the
reconstruction of the paper's Fig. 6). GATE high = transparent; the inverted clock is made inside.

Every block is drawn in lower-half coordinates and mirrored into the upper half; the nets between
blocks are routed on Metal2/Metal3 by enqlatch.route.
"""
import klayout.db as db

from enqlatch import CellError
from enqlatch.blocks import inverter_stage, tap_strips
from enqlatch.cells import Cell
from enqlatch.layout import PAD_HALF_Y
from enqlatch.magic_devices import DeviceSpec
from enqlatch.placement import Block, arrange
from enqlatch.route import Router, terminal_on
from enqlatch.template import RULES, TEMPLATE

TRACK = TEMPLATE.m2_pitch
ROW_PITCH = 0.50       # two pad rows in the gap: Metal2 around Via1s on one track 0.21 apart (Mn.b)
POLY_HALF = 0.15       # poly under a gate contact
STRIP_INSET = 0.07     # Magic's source/drain Metal1 ends 0.07 inside the Activ
COLUMN_PITCH = 0.51    # Magic's source/drain column pitch at L = 0.13

# Sizes (um). C-element stacks: two series devices, so 1.5x the inverter's PMOS/NMOS ratio
# keeps rise and fall alike; the TGs are single devices as wide as a stack device, about twice
# a stack's strength, so D overwrites a C-element that still drives the old value.
MCE_WN, MCE_WP = 0.50, 0.75
MCEG_WN, MCEG_WP = 0.64, 1.12   # Q: three in series and the output load
TG_WN, TG_WP = 0.50, 0.75
INV_WN, INV_WP = 0.42, 0.64
CLK_WN, CLK_WP = 0.60, 0.90     # drives five TGs and the gated C-element
WIDEST_NMOS = max(MCE_WN, MCEG_WN, TG_WN, INV_WN, CLK_WN)


class LatchLayout:
    """Blocks placed left to right in one half; terminals collected in cell coordinates."""

    def __init__(self, cl):
        self.cl, self.tpl = cl, cl.tpl
        self.terminals = []
        self.shapes = {}     # net -> its first Metal1 terminal shape (cell coordinates), for pins
        strip_top = self.tpl.nmos_activ_bottom + WIDEST_NMOS - STRIP_INSET
        self.rows = [strip_top + RULES["m1_space"] + PAD_HALF_Y]
        self.rows.append(self.rows[0] + ROW_PITCH)

    def terminal(self, net, box, x):
        box = self.cl.absolute(box)
        try:
            self.terminals.append(terminal_on(net, box, (self.cl.frame * db.DPoint(x, 0)).x))
        except ValueError as e:
            raise CellError(self.cl.name, "layout", str(e))
        self.shapes.setdefault(net, box)

    def _gate(self, finger, pad_x, row, whole=None):
        """Poly from a gate finger to a contact at (pad_x, rows[row]); whole=(lo, hi) draws the
        finger's poly across the gap (NMOS and PMOS on one net) instead of from one end."""
        cl, y = self.cl, self.rows[row]
        if whole:
            cl.box("GatPoly", finger.left, whole[0], finger.right, whole[1])
        else:
            end = finger.top if finger.top < y else finger.bottom
            cl.box("GatPoly", finger.left, end, finger.right, y)
        cl.box("GatPoly", min(pad_x - POLY_HALF, finger.left), y - POLY_HALF,
               max(pad_x + POLY_HALF, finger.right), y + POLY_HALF)
        return cl.poly_contact(pad_x, y)

    def _pair(self, wn, wp, nf, column_x, column):
        tpl = self.tpl
        n = self.cl.place(DeviceSpec("nmos", wn, nf=nf), column_x=column_x, column=column,
                          y_bottom=tpl.nmos_activ_bottom)
        p = self.cl.place(DeviceSpec("pmos", wp, nf=nf), column_x=column_x, column=column,
                          y_top=tpl.pmos_activ_top)
        if max(c.top for c in n.columns) + RULES["m1_space"] + PAD_HALF_Y > self.rows[0] + 1e-6 or \
                self.rows[1] + PAD_HALF_Y + RULES["m1_space"] > min(c.bottom for c in p.columns) + 1e-6:
            raise CellError(self.cl.name, "layout", f"no room for two pad rows between Wn={wn} and Wp={wp}")
        return n, p

    def _rail(self, n_col, p_col):
        self.cl.box("Metal1", n_col.left, 0, n_col.right, n_col.top)
        self.cl.box("Metal1", p_col.left, p_col.bottom, p_col.right, self.tpl.half)

    def _join(self, n_col, p_col, x=None):
        """Metal1 through the gap joining an NMOS and a PMOS column, widened to track x."""
        left, right = n_col.left, n_col.right
        if x is not None:
            left, right = min(left, x - 0.13), max(right, x + 0.13)
        return self.cl.box("Metal1", left, n_col.bottom, right, p_col.top)

    # --- blocks; x0 is the first pad track, the return value the next block's x0 --------------
    def mce(self, x0, a, b, y, row):
        """Inverting C-element: series A (rail side) and B stacks; pads A left, B right of Y."""
        n, p = self._pair(MCE_WN, MCE_WP, 2, x0 + 3 * TRACK, 2)
        self._rail(n.columns[0], p.columns[0])
        out = self._join(n.columns[2], p.columns[2])
        span = (n.fingers[0].top - 0.01, p.fingers[0].bottom + 0.01)
        self.terminal(a, self._gate(n.fingers[0], x0, row, span), x0)
        self.terminal(b, self._gate(n.fingers[1], x0 + 4 * TRACK, row, span), x0 + 4 * TRACK)
        self.terminal(y, out, x0 + 3 * TRACK)
        return x0 + 6 * TRACK

    def gated_mce(self, x0, a, b, y, clk, gate_n):
        """Clock-gated C-element: A, B, then the clock devices next to Y, which drives only
        while GATE = 0 (PMOS gate GATE, NMOS gate GATE_N)."""
        n, p = self._pair(MCEG_WN, MCEG_WP, 3, x0 + 2 * TRACK - 1.5 * COLUMN_PITCH, 0)
        if abs(n.fingers[1].center().x - (x0 + 2 * TRACK)) > 1e-6:
            raise CellError(self.cl.name, "layout", "gated C-element: B finger is off its track")
        self._rail(n.columns[0], p.columns[0])
        out = self._join(n.columns[3], p.columns[3], x=x0 + 4 * TRACK)
        span = (n.fingers[0].top - 0.01, p.fingers[0].bottom + 0.01)
        self.terminal(a, self._gate(n.fingers[0], x0, 0, span), x0)
        self.terminal(b, self._gate(n.fingers[1], x0 + 2 * TRACK, 1, span), x0 + 2 * TRACK)
        self.terminal(clk, self._gate(p.fingers[2], x0 + 5 * TRACK, 1), x0 + 5 * TRACK)
        self.terminal(gate_n, self._gate(n.fingers[2], x0 + 6 * TRACK, 0), x0 + 6 * TRACK)
        self.terminal(y, out, x0 + 4 * TRACK)
        return x0 + 8 * TRACK

    def tg(self, x0, a, b, clk, gate_n):
        """Transmission gate a <-> b, NMOS gate GATE, PMOS gate GATE_N. The two gate pads sit on
        different tracks (Metal2 around two Via1s one row apart would be too close)."""
        n, p = self._pair(TG_WN, TG_WP, 1, x0 + 2 * TRACK, 0)
        self.terminal(a, self._join(n.columns[0], p.columns[0]), x0 + 2 * TRACK)
        self.terminal(b, self._join(n.columns[1], p.columns[1], x=x0 + 3 * TRACK), x0 + 3 * TRACK)
        self.terminal(gate_n, self._gate(p.fingers[0], x0, 1), x0)
        self.terminal(clk, self._gate(n.fingers[0], x0 + TRACK, 0), x0 + TRACK)
        return x0 + 5 * TRACK

    def inv(self, x0, a, y, row, wn=INV_WN, wp=INV_WP):
        stage = inverter_stage(self.cl, x0 + TRACK, 1, wn, wp, pad_y=self.rows[row])
        self.terminal(a, stage.input_pad, x0)
        self.terminal(y, stage.output, x0 + TRACK)
        return x0 + 3 * TRACK


def node(i):
    """Net name of node Ni; N13 is the latch output Q."""
    return "Q" if i == 13 else f"N{i}"


def mce_inputs(i):
    """The two inputs of C-element i (docs/alg1.md): outer j = (N(j-1) or ~N11, N(j+11));
    inner k = (N(k-1) or ~N22, N(k-5)) for k <= 16, (N(k-1), ~N(k-16)) for k >= 17."""
    if i <= 11:
        return ("N11B" if i == 1 else node(i - 1)), node(i + 11)
    first = "N22B" if i == 12 else node(i - 1)
    return first, (node(i - 5) if i <= 16 else f"N{i - 16}B")


def c_element(i, row):
    a, b = mce_inputs(i)
    return ("gated_mce", a, b, node(i), "GATE", "GATE_N") if i == 13 else ("mce", a, b, node(i), row)


def tg(i):
    return ("tg", "D", node(i), "GATE", "GATE_N")


def inverter(j):
    return ("inv", node(j), f"N{j}B", 1 - j % 2)


# Blocks and their widths in tracks (each includes the spare track to its right neighbour).
WIDTH = {"mce": 6, "gated_mce": 8, "tg": 5, "inv": 3}
CLOCK_INVERTER = ("inv", "GATE", "GATE_N", 0, CLK_WN, CLK_WP)


def blocks():
    """Outer ring and its inverter in the lower half, inner ring in the upper half, to start;
    the arrangement then moves blocks between and within the halves."""
    lower = [CLOCK_INVERTER] + [c_element(j, j % 2) for j in range(1, 12)] + \
            [inverter(j) for j in (1, 2, 3, 4, 5, 6, 11)] + [tg(1), tg(9), tg(11)]
    upper = [c_element(k, k % 2) for k in range(12, 23)] + [inverter(22), tg(13), tg(15)]
    as_block = lambda spec: Block(spec[0], spec[1:], WIDTH[spec[0]],
                                  tuple(a for a in spec[1:] if isinstance(a, str)))
    return [as_block(s) for s in lower], [as_block(s) for s in upper]


def arrangement():
    """The two halves' block order: channel density within the Metal3 tracks, halves alike."""
    lower, upper = blocks()
    return arrange([lower, upper], fixed_first=[lower[0]])


def place_half(lat, half, x):
    for blk in half:
        x = getattr(lat, blk.kind)(x, *blk.args)
    return x


FIRST_PAD = 0.48
SITES = 95


def build(cl):
    t = cl.tpl
    lat = LatchLayout(cl)
    tap_strips(cl)   # the latch is wider than two tap intervals allow: it ties its own wells
    lower, upper = arrangement()
    used = place_half(lat, lower, FIRST_PAD)
    with cl.transformed(db.DTrans(db.DTrans.M0, db.DVector(0, t.height))):
        used = max(used, place_half(lat, upper, FIRST_PAD))
    if round(used, 3) > cl.width:
        raise CellError(cl.name, "layout", f"blocks need {used:.2f} um, the cell has {cl.width:.2f}")
    tracks = [k * t.m1_pitch for k in range(1, round(t.height / t.m1_pitch))]
    Router(cl, tracks).route_all(lat.terminals)
    for pin in ("D", "GATE", "Q"):
        cl.pin(pin, lat.shapes[pin])


CELLS = [Cell("enq_ldavpm_1", "ldavpm", SITES,
              {"D": "input", "GATE": "input", "Q": "output", "VDD": "inout", "VSS": "inout"},
              build, needs_taps=False,
              doc="MNU-recoverable latch (LDAVPM), positive level (GATE high = transparent)",
              kit_equivalent="sg13g2_dlhq_1")]
