"""Reusable layout blocks in the lower half of the template (the upper half mirrors it).

Column convention of a multi-finger device: columns 0, 2, 4 ... are sources (strapped to the
rail), columns 1, 3 ... are drains. Magic names its outer diffusions D, but a MOSFET is symmetric
and the LVS compares it so; only the geometry matters here.
"""
from dataclasses import dataclass

import klayout.db as db

from . import CellError
from .magic_devices import DeviceSpec
from .layout import PAD_HALF_Y
from .template import RULES

WIRE = 0.16            # signal Metal1 wire width (M1.a)
PAD_PITCH = 0.48       # input pad sits one Metal2 track left of the first drain column


@dataclass
class StageGeometry:
    input_pad: db.DBox      # Metal1 pad on the gate contact
    output: db.DBox         # the first drain column (on a Metal2 track)
    last_column: db.DBox    # rightmost Metal1 column of the stage


def _check_width(cell, tpl, wn, wp):
    if wn > tpl.max_nmos_w or wp > tpl.max_pmos_w:
        raise CellError(cell, "layout", f"finger widths Wn={wn}/Wp={wp} exceed the template's "
                        f"{tpl.max_nmos_w}/{tpl.max_pmos_w} um per finger: use more fingers")


def strap_sources(cl, nmos, pmos):
    """Even columns to the rails: NMOS down to VSS, PMOS up to VDD."""
    for col in nmos.columns[0::2]:
        cl.box("Metal1", col.left, 0, col.right, col.top)
    for col in pmos.columns[0::2]:
        cl.box("Metal1", col.left, col.bottom, col.right, cl.tpl.half)


def inverter_stage(cl, col1_x, nf, wn, wp):
    """An inverter of nf fingers whose first drain column is centred at col1_x.

    Gap between the devices, bottom to top: output bar (joins drain columns), input pad.
    """
    tpl = cl.tpl
    _check_width(cl.name, tpl, wn, wp)
    nmos = cl.place(DeviceSpec("nmos", wn, nf=nf), column_x=col1_x, column=1, y_bottom=tpl.nmos_activ_bottom)
    pmos = cl.place(DeviceSpec("pmos", wp, nf=nf), column_x=col1_x, column=1, y_top=tpl.pmos_activ_top)
    strap_sources(cl, nmos, pmos)
    drains = list(zip(nmos.columns[1::2], pmos.columns[1::2]))
    for n_col, p_col in drains:
        cl.box("Metal1", n_col.left, n_col.bottom, n_col.right, p_col.top)
    space = RULES["m1_space"]
    bar_bottom = max(c.top for c in nmos.columns) + space
    if len(drains) > 1:
        cl.box("Metal1", drains[0][0].left, bar_bottom, drains[-1][0].right, bar_bottom + WIRE)
    pad_y = bar_bottom + WIRE + space + PAD_HALF_Y
    if pad_y + PAD_HALF_Y + space > min(c.bottom for c in pmos.columns):
        raise CellError(cl.name, "layout", f"no room for the input pad between Wn={wn} and Wp={wp}")
    pad_x = col1_x - PAD_PITCH
    for n_f, p_f in zip(nmos.fingers, pmos.fingers):
        cl.box("GatPoly", n_f.left, n_f.top - 0.01, n_f.right, p_f.bottom + 0.01)
    cl.box("GatPoly", pad_x - 0.15, pad_y - 0.15, nmos.fingers[-1].right, pad_y + 0.15)
    pad = cl.poly_contact(pad_x, pad_y)
    out = db.DBox(drains[0][0].left, drains[0][0].bottom, drains[0][0].right, drains[0][1].top)
    return StageGeometry(pad, out, db.DBox(nmos.columns[-1].left, nmos.columns[-1].bottom,
                                           nmos.columns[-1].right, pmos.columns[-1].top))


@dataclass
class TiePairGeometry:
    n_drain: db.DBox    # NMOS drain net (held low), Metal1 column at c_n
    p_drain: db.DBox    # PMOS drain net (held high), Metal1 column at c_n + 0.48


def tie_pair(cl, c_n, wn, wp):
    """NMOS on the left with its drain at c_n, PMOS one track right with its drain at c_n + 0.48.

    Each drain drives the other device's gate, so both devices are on: NMOS drain low, PMOS
    drain high. Routes: NMOS drain -> PMOS gate at the lower level, PMOS drain -> NMOS gate at
    the upper level, so the two never cross.
    """
    tpl = cl.tpl
    _check_width(cl.name, tpl, wn, wp)
    c_p = c_n + PAD_PITCH
    nmos = cl.place(DeviceSpec("nmos", wn), column_x=c_n, column=1, y_bottom=tpl.nmos_activ_bottom)
    pmos = cl.place(DeviceSpec("pmos", wp), column_x=c_p, column=0, y_top=tpl.pmos_activ_top)
    cl.box("Metal1", nmos.columns[0].left, 0, nmos.columns[0].right, nmos.columns[0].top)
    cl.box("Metal1", pmos.columns[1].left, pmos.columns[1].bottom, pmos.columns[1].right, tpl.half)
    space = RULES["m1_space"]
    low_y = nmos.columns[1].top + space + PAD_HALF_Y
    high_y = low_y + 2 * PAD_HALF_Y + space
    if high_y + PAD_HALF_Y + space > pmos.columns[0].bottom:
        raise CellError(cl.name, "layout", f"no room for the tie routes between Wn={wn} and Wp={wp}")
    n_gate, p_gate = nmos.fingers[0], pmos.fingers[0]
    # PMOS gate: poly down to a contact at the lower level, fed by the NMOS drain.
    cl.box("GatPoly", p_gate.left, low_y, p_gate.right, p_gate.bottom + 0.01)
    cl.poly_contact(p_gate.center().x, low_y)
    cl.wire("Metal1", [(c_n, nmos.columns[1].top), (c_n, low_y), (p_gate.center().x, low_y)], WIRE)
    # NMOS gate: poly up to a contact at the upper level, fed by the PMOS drain.
    cl.box("GatPoly", n_gate.left, n_gate.top - 0.01, n_gate.right, high_y)
    cl.poly_contact(n_gate.center().x, high_y)
    cl.wire("Metal1", [(c_p, pmos.columns[0].bottom), (c_p, high_y), (n_gate.center().x, high_y)], WIRE)
    n_col, p_col = nmos.columns[1], pmos.columns[0]
    return TiePairGeometry(db.DBox(n_col.left, n_col.bottom, n_col.right, n_col.top),
                           db.DBox(p_col.left, p_col.bottom, p_col.right, p_col.top))
