"""NLDM characterization of one cell at one corner, in one ngspice run.

Every (arc, input slew, output load) point is its own instance of the cell in one deck, with
its own supply source (so its energy can be integrated), input ramp and load capacitor; one
transient run measures them all.  The input makes one rising and one falling edge; each edge
gets a settle window long enough for the slowest point, and the output's level at the end of
each window is checked (a point that has not settled is an error, not a number).

Conventions (stated in the Liberty header and docs/characterization.md):
  delay 50 % in -> 50 % out; transition 20-80 % (no derating, slew_derate_from_library 1);
  input ramps are linear, 0-100 % = slew / 0.6;
  internal energy of an edge = VDD x (supply charge over the window) - leakage x window,
  minus C_load x VDD^2 on an output rise (the energy that ends up in / is later dumped from the
  load, which STA counts as switching power); in pJ;
  input pin capacitance = charge delivered by the input source over an edge / VDD, at the grid
  point nearest (0.1 ns, 10 fF);
  leakage per input state = VDD x static supply current, in pW, resolution 0.001 pW (device-less
  cells otherwise show solver noise of 1e-9 pW).
"""
import json
import os
import time

from .. import CellError
from ..cells import get
from . import BUILD, CORNERS
from .logic import Arc, KINDS, arcs_of, evaluate, inputs_of, outputs_of, states
from .spice import TMAX, cell_netlist, check_measured, header, run

# Table axes: cover the kit's sg13g2_stdcell tables (slew 0.0186-2.5074 ns, load 0.001-0.3 pF).
SLEWS = (0.01, 0.04, 0.1, 0.25, 0.6, 1.3, 2.6)            # ns, 20-80 %
LOADS = (0.0005, 0.003, 0.01, 0.03, 0.08, 0.16, 0.32)     # pF
LO, HI = 0.2, 0.8          # slew thresholds
T0 = 0.5                   # ns before the first edge (the DC operating point is the start)


def fmt_state(state):
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def out_after(cell, arc, value):
    env = dict(arc.side)
    env[arc.related] = value
    return evaluate(cell.function[arc.pin], env)


class Deck:
    """Instances of one cell in one transient; names are index-based to keep ngspice happy."""

    def __init__(self, cell, corner, netlist_source="pex"):
        self.cell, self.corner = cell, corner
        self.lines = [header(corner, f"{cell.name} at {corner.name}"), cell_netlist(cell, netlist_source)]
        self.meas = []
        self.n = 0

    def instance(self, nets, load_pin=None, load=0.0):
        """Add one instance; nets maps every cell pin to a net, VDD gets its own source."""
        k = self.n
        self.n += 1
        self.lines.append(f"Vdd{k} vdd{k} 0 {self.corner.vdd}")
        conn = [nets.get(p, f"vdd{k}" if p == "VDD" else "0" if p == "VSS" else f"nc{k}_{p}")
                for p in self.cell.pins]
        self.lines.append(f"X{k} {' '.join(conn)} {self.cell.name}")
        if load_pin:
            self.lines.append(f"Cl{k} {nets[load_pin]} 0 {load}p")
        return k

    def text(self, tstop, tmax):
        return "\n".join(self.lines + self.meas +
                         [f".tran {tmax}n {tstop}n", ".end", ""])


def ramp(vdd, slew):
    return slew / (HI - LO)          # ns, full swing


def build_timing(deck, cell, arcs, slews, loads):
    """Add the timing instances and measurements; return (points, t1, t2, tstop)."""
    vdd = deck.corner.vdd
    rmax = ramp(vdd, max(slews))
    win = 1.2 * rmax + (12.0 if deck.corner.name == "slow" else 8.0)
    t1 = T0
    t2 = t1 + win
    tstop = t2 + win + 0.2
    points = []
    for a, arc in enumerate(arcs):
        if arc.kind not in KINDS:
            raise CellError(cell.name, "characterize", f"arc kind {arc.kind} not implemented")
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                r = ramp(vdd, s)
                nets = {arc.related: f"in{deck.n}", arc.pin: f"out{deck.n}"}
                for p, v in arc.side:
                    nets[p] = f"vdd{deck.n}" if v else "0"
                k = deck.instance(nets, arc.pin, c)
                deck.lines.append(f"Vin{k} in{k} 0 PWL(0 0 {t1}n 0 {t1 + r:.6g}n {vdd} "
                                  f"{t2}n {vdd} {t2 + r:.6g}n 0)")
                points.append((a, i, j, k))
                o1 = out_after(cell, arc, 1)
                for e, (tin, edge_in, oval) in enumerate(((t1, "RISE", o1), (t2, "FALL", 1 - o1))):
                    tend = tin + win
                    edge_out = "RISE" if oval else "FALL"
                    lo, hi = (LO * vdd, HI * vdd) if oval else (HI * vdd, LO * vdd)
                    m = deck.meas
                    m.append(f".meas tran d{e}_{k} TRIG v(in{k}) VAL={vdd / 2} {edge_in}=1 "
                             f"TARG v(out{k}) VAL={vdd / 2} {edge_out}=1")
                    m.append(f".meas tran t{e}_{k} TRIG v(out{k}) VAL={lo} {edge_out}=1 "
                             f"TARG v(out{k}) VAL={hi} {edge_out}=1")
                    m.append(f".meas tran q{e}_{k} INTEG i(Vdd{k}) FROM={tin}n TO={tend}n")
                    m.append(f".meas tran l{e}_{k} AVG i(Vdd{k}) FROM={tend - 0.3}n TO={tend}n")
                    m.append(f".meas tran v{e}_{k} FIND v(out{k}) AT={tend}n")
                    m.append(f".meas tran c{e}_{k} INTEG i(Vin{k}) FROM={tin}n TO={tend}n")
    return points, t1, t2, tstop, win


def build_leakage(deck, cell, tstop):
    """One instance per input state, inputs tied to the instance's rails."""
    out = []
    for st in states(cell):
        nets = {p: (f"vdd{deck.n}" if v else "0") for p, v in st.items()}
        k = deck.instance(nets)
        deck.meas.append(f".meas tran lk_{k} AVG i(Vdd{k}) FROM={tstop - 0.3}n TO={tstop}n")
        out.append((st, k))
    return out


def characterize(name, corner_name, netlist_source="pex", slews=None, loads=None, workdir=None,
                 full=True):
    """NLDM characterization; state-holding cells go to enqlatch.char.seq (full: also their pin
    capacitance, leakage and the latches' setup/hold/pulse-width searches; the re-simulation
    needs the tables only)."""
    from .seq import characterize_seq, kind_of
    cell = get(name)
    if kind_of(cell):
        return characterize_seq(cell, corner_name, netlist_source, slews, loads, workdir, full)
    slews, loads = slews or SLEWS, loads or LOADS
    corner = CORNERS[corner_name]
    vdd = corner.vdd
    arcs = arcs_of(cell)
    deck = Deck(cell, corner, netlist_source)
    if arcs:
        points, t1, t2, tstop, win = build_timing(deck, cell, arcs, slews, loads)
    else:
        points, tstop, win = [], 2.0, 0
    leak = build_leakage(deck, cell, tstop)
    workdir = workdir or os.path.join(BUILD, "char", corner_name, name)
    t0 = time.time()
    vals = run(deck.text(tstop, TMAX), name, f"characterize {corner_name}", workdir)

    result = {"cell": name, "corner": corner_name, "vdd": vdd, "temp": corner.temp,
              "model": corner.model, "netlist": netlist_source,
              "slews": list(slews), "loads": list(loads), "arcs": [], "pins": {}, "leakage": []}
    tables = {}
    for a, arc in enumerate(arcs):
        o1 = out_after(cell, arc, 1)
        tables[a] = {t: [[None] * len(loads) for _ in slews] for t in
                     ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "rise_power", "fall_power")}
        tables[a]["cin"] = {}
    for a, i, j, k in points:
        arc = arcs[a]
        o1 = out_after(cell, arc, 1)
        c = loads[j]
        for e, oval in ((0, o1), (1, 1 - o1)):
            d, t, q, lk, v, cin = check_measured(
                vals, [f"d{e}_{k}", f"t{e}_{k}", f"q{e}_{k}", f"l{e}_{k}", f"v{e}_{k}", f"c{e}_{k}"],
                name, f"characterize {corner_name}")
            if abs(v - (vdd if oval else 0.0)) > 0.02 * vdd:
                raise CellError(name, f"characterize {corner_name}",
                                f"{arc.label} slew {slews[i]} load {c}: output at {v:.3f} V "
                                f"at the end of its window, not settled")
            edge = "rise" if oval else "fall"
            energy_pj = (-(q - lk * win * 1e-9) * vdd) * 1e12 - (c * vdd * vdd if oval else 0.0)
            tables[a][f"cell_{edge}"][i][j] = d * 1e9
            tables[a][f"{edge}_transition"][i][j] = t * 1e9
            tables[a][f"{edge}_power"][i][j] = energy_pj
            # input edge e: 0 = rise, 1 = fall; charge from the input source
            tables[a]["cin"][(e, i, j)] = abs(cin) / vdd * 1e12
    ci = min(range(len(slews)), key=lambda i: abs(slews[i] - 0.1))
    cj = min(range(len(loads)), key=lambda j: abs(loads[j] - 0.01))
    for a, arc in enumerate(arcs):
        entry = {"kind": arc.kind, "related": arc.related, "pin": arc.pin, "sense": arc.sense,
                 "side": [list(x) for x in arc.side]}
        entry.update({t: v for t, v in tables[a].items() if t != "cin"})
        result["arcs"].append(entry)
        pin = result["pins"].setdefault(arc.related, {})
        if "rise_capacitance" not in pin:   # the first arc of a pin sets its capacitance
            pin["rise_capacitance"] = tables[a]["cin"][(0, ci, cj)]
            pin["fall_capacitance"] = tables[a]["cin"][(1, ci, cj)]
    for p in inputs_of(cell):
        if p not in result["pins"]:
            raise CellError(name, "characterize", f"input {p} has no arc: cannot measure it")
    for st, k in leak:
        (i,) = check_measured(vals, [f"lk_{k}"], name, f"characterize {corner_name}")
        result["leakage"].append({"when": fmt_state(st), "state": st, "value": round(-i * vdd * 1e12, 3) + 0.0})
    return result, round(time.time() - t0, 1)


def main(argv):
    import sys
    if len(argv) != 3:
        print("usage: python -m enqlatch.char.measure CELL CORNER OUT.json", file=sys.stderr)
        return 2
    name, corner, out = argv
    try:
        res, seconds = characterize(name, corner)
    except CellError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        json.dump(res, f, indent=1)
    os.replace(out + ".tmp", out)
    print(f"{name} {corner}: {len(res['arcs'])} arcs, {seconds} s (incl. waiting for an ngspice slot)")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))
