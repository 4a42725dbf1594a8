"""State-holding cells: Muller C-elements, the clock-gated C-element (three-state output) and
positive-level latches.  Cell kinds, a reference model, stimulus programs, arcs and the NLDM /
constraint / leakage characterization (one or a few ngspice runs per cell and corner).

A cell's kind comes from its pin signature (the registry has no sequential function); the
functional simulation (funcsim) then compares the extracted netlist with the cell's own Verilog
model, so a cell whose signature matches but whose behaviour differs fails there:

    celem        A B -> Y             Y = !A when A == B, else Y holds (weak keeper)
    celem_gated  A B GATE GATE_N -> Y drives !A only while (A == B) and the stack's clock device
                                      is on (pull-up: GATE = 0, pull-down: GATE_N = 1); else Z
    latch        D GATE -> Q          GATE = 1: Q = D; GATE = 0: Q holds

Stimulus programs: every instance of the cell starts from a DC operating point at an input
vector that sets its state (init), then runs a list of steps; a step changes one or more inputs
at once.  Steps marked `measure` get a settle window (like the combinational characterizer's) and
the related input ramps with the table's slew; the other steps are fast (FAST_SLEW) and short.
"""
import concurrent.futures
import math
import os
import sys
import time
from dataclasses import dataclass, field

from .. import CellError
from . import BUILD, CORNERS
from .logic import inputs_of, outputs_of
from .spice import TMAX, Session, cell_netlist, check_measured, header, run

LO, HI = 0.2, 0.8
T0 = 0.5                  # ns: first step
FAST_SLEW = 0.05          # ns (20-80 %) of the set-up steps
CAP_SLEW, CAP_LOAD = 0.1, 0.01          # the pin-capacitance point, as the combinational cells
# Constraint tables (setup/hold on GATE falling): related (GATE) slew x constrained (D) slew.
CSLEWS = (0.04, 1.3)
CONSTRAINT_LOAD = 0.005   # pF on Q during constraint and pulse-width searches
LEAK_SETTLE, LEAK_AVG, LEAK_TMAX = 200.0, 20.0, 0.5   # ns: static states settle, then averaged
MPW_SLEW = 0.1            # ns, GATE slew of the minimum pulse width search


def kind_of(cell):
    if getattr(cell, "role", "logic") != "logic" or getattr(cell, "function", None):
        return None
    ins, outs = inputs_of(cell), outputs_of(cell)
    if outs == ["Y"] and ins == ["A", "B"]:
        return "celem"
    if outs == ["Y"] and ins == ["A", "B", "GATE", "GATE_N"]:
        return "celem_gated"
    if outs == ["Q"] and ins == ["D", "GATE"]:
        return "latch"
    return None


def model(kind, v, prev):
    """Output after input vector v (dict) given the previous output: 0, 1 or 'Z' (undriven)."""
    if kind == "celem":
        return 1 if v["A"] == v["B"] == 0 else 0 if v["A"] == v["B"] == 1 else prev
    if kind == "celem_gated":
        if v["A"] == v["B"] == 0 and v["GATE"] == 0:
            return 1
        if v["A"] == v["B"] == 1 and v["GATE_N"] == 1:
            return 0
        return "Z"
    if kind == "latch":
        return v["D"] if v["GATE"] else prev
    raise ValueError(kind)


def held(kind, v, prev):
    """The output's value as charge/state (Z keeps the previous driven value on the node)."""
    o = model(kind, v, prev)
    return prev if o == "Z" else o


@dataclass(frozen=True)
class Step:
    changes: tuple                 # ((pin, value), ...)
    measure: bool = False          # settle window, the related pin ramps with the table slew


@dataclass(frozen=True)
class Program:
    init: tuple                    # ((pin, value), ...) DC vector
    steps: tuple                   # Step, ...


def prog(init, *steps):
    return Program(tuple(init.items()), tuple(
        Step(tuple(s[0].items()), s[1]) if isinstance(s, tuple) else Step(tuple(s.items()))
        for s in steps))


def M(changes):
    return (changes, True)


@dataclass(frozen=True)
class SeqArc:
    kind: str                      # combinational | rising_edge | three_state_enable
    related: str
    pin: str
    sense: str
    program: Program = field(compare=False)

    @property
    def label(self):
        return f"{self.related}_{self.pin}_{self.kind}"

    @property
    def side(self):
        return ()


def seq_arcs(cell):
    """Delay arcs of a state-holding cell, each with the program that exercises it: the measured
    steps change only the related pin; both output edges are measured unless stated."""
    k = kind_of(cell)
    if k == "celem":
        return [SeqArc("combinational", "A", "Y", "negative_unate",
                       prog({"A": 0, "B": 0}, {"B": 1}, M({"A": 1}), {"B": 0}, M({"A": 0}))),
                SeqArc("combinational", "B", "Y", "negative_unate",
                       prog({"A": 0, "B": 0}, {"A": 1}, M({"B": 1}), {"A": 0}, M({"B": 0})))]
    if k == "celem_gated":
        on = {"GATE": 0, "GATE_N": 1}
        return [SeqArc("combinational", "A", "Y", "negative_unate",
                       prog({"A": 0, "B": 0, **on}, {"B": 1}, M({"A": 1}), {"B": 0}, M({"A": 0}))),
                SeqArc("combinational", "B", "Y", "negative_unate",
                       prog({"A": 0, "B": 0, **on}, {"A": 1}, M({"B": 1}), {"A": 0}, M({"B": 0}))),
                # GATE falling enables the pull-up: Y (held low by its charge) rises; GATE rising
                # disables it (Y floats at 1: no delay, only the pin's charge is measured).
                SeqArc("three_state_enable", "GATE", "Y", "negative_unate",
                       prog({"A": 1, "B": 1, "GATE": 1, "GATE_N": 1}, {"A": 0, "B": 0},
                            M({"GATE": 0}), M({"GATE": 1}))),
                # GATE_N rising enables the pull-down: Y (held high) falls.
                SeqArc("three_state_enable", "GATE_N", "Y", "negative_unate",
                       prog({"A": 0, "B": 0, "GATE": 0, "GATE_N": 0}, {"A": 1, "B": 1},
                            M({"GATE_N": 1}), M({"GATE_N": 0})))]
    if k == "latch":
        return [SeqArc("combinational", "D", "Q", "positive_unate",
                       prog({"D": 0, "GATE": 1}, M({"D": 1}), M({"D": 0}))),
                SeqArc("rising_edge", "GATE", "Q", "non_unate",
                       prog({"D": 0, "GATE": 1}, {"GATE": 0}, {"D": 1}, M({"GATE": 1}),
                            {"GATE": 0}, {"D": 0}, M({"GATE": 1})))]
    raise CellError(cell.name, "arcs", "not a known state-holding cell (pin signature)")


def pin_programs(cell):
    """Per input pin: a program in which the pin rises and falls while the output does not
    change (hold): the pin's capacitance and its internal (input) energy.  C-element data pins
    take their capacitance from their arc instead (output switching, as the combinational cells)."""
    k = kind_of(cell)
    if k == "celem":
        return {}
    if k == "celem_gated":
        on = {"A": 0, "B": 0, "GATE": 0, "GATE_N": 1}
        return {"GATE": prog(on, M({"GATE": 1}), M({"GATE": 0})),
                "GATE_N": prog({**on, "GATE_N": 0}, M({"GATE_N": 1}), M({"GATE_N": 0}))}
    if k == "latch":
        return {"D": prog({"D": 0, "GATE": 1}, {"GATE": 0}, M({"D": 1}), M({"D": 0})),
                "GATE": prog({"D": 0, "GATE": 1}, M({"GATE": 0}), M({"GATE": 1}))}
    raise CellError(cell.name, "arcs", "not a known state-holding cell")


def leakage_programs(cell):
    """[(when, program, forced)] one per static state.  A C-element whose inputs differ (or a
    gated one not driving) holds Y by charge only, which drifts for microseconds after any edge
    (coupling, then leakage); its state is measured with Y held at its value by an ideal source
    (forced = 0/1), whose current is the leakage that would discharge the node."""
    k = kind_of(cell)
    out = []
    if k in ("celem", "celem_gated"):
        ins = inputs_of(cell)
        for bits in range(1 << len(ins)):
            v = {p: (bits >> (len(ins) - 1 - n)) & 1 for n, p in enumerate(ins)}
            if k == "celem_gated" and v["GATE_N"] == v["GATE"]:
                continue                 # the two clock phases are complementary in use
            w = "&".join(p if v[p] else f"!{p}" for p in ins)
            o = model(k, v, "Z")
            if o != "Z":
                out.append((w, prog(v), None))
                continue
            for y in (0, 1):
                out.append((w + f"&{'' if y else '!'}Y", prog(v), y))
        return out
    if k == "latch":
        for d in (0, 1):
            out.append((f"{'' if d else '!'}D&GATE", prog({"D": d, "GATE": 1}), None))
        for q in (0, 1):
            for d in (0, 1):
                steps = [{"GATE": 0}] + ([{"D": d}] if d != q else [])
                out.append((f"{'' if d else '!'}D&!GATE&{'' if q else '!'}Q",
                            prog({"D": q, "GATE": 1}, *steps), None))
        return out
    raise CellError(cell.name, "arcs", "not a known state-holding cell")


def slot_times(corner, slews):
    """(fast step slot, measured window) in ns."""
    rmax = max(slews) / (HI - LO)
    win = 1.2 * rmax + (12.0 if corner.name == "slow" else 8.0)
    return (3.0 if corner.name == "slow" else 2.0), win


def pwl_points(wave, vdd):
    """PWL time/value tokens of a wave: (v0, [(t_start, ramp, value), ...]) in ns and logic
    levels, or ("raw", [(t, fraction of VDD), ...])."""
    v0, events = wave
    if v0 == "raw":
        return [f"{t:.6g}n {f * vdd:.6g}" for t, f in events]
    pts, level = [f"0 {v0 * vdd:g}"], v0
    for t, r, v in events:
        if v == level:
            continue
        pts.append(f"{t:.6g}n {level * vdd:g} {t + r:.6g}n {v * vdd:g}")
        level = v
    return pts


class SeqDeck:
    """Many instances of one cell, each with its own supply, input sources and load."""

    def __init__(self, cell, corner, netlist_source="pex"):
        self.cell, self.corner, self.vdd = cell, corner, corner.vdd
        self.lines = [header(corner, f"{cell.name} at {corner.name}"), cell_netlist(cell, netlist_source)]
        self.meas = []
        self.n = 0
        self.tstop = 0.0

    def add(self, waves, load, extra_cap=0.0):
        """waves: {pin: [(t_start, ramp, value), ...]} plus 'init' values; returns k."""
        k = self.n
        self.n += 1
        vdd = self.vdd
        self.lines.append(f"Vdd{k} vdd{k} 0 {vdd}")
        nets = {}
        for p in self.cell.pins:
            if p == "VDD":
                nets[p] = f"vdd{k}"
            elif p == "VSS":
                nets[p] = "0"
            else:
                nets[p] = f"{p.lower()}{k}"
        self.lines.append(f"X{k} {' '.join(nets[p] for p in self.cell.pins)} {self.cell.name}")
        for p, wave in waves.items():
            self.lines.append(f"Vin{k}_{p} {nets[p]} 0 PWL({' '.join(pwl_points(wave, vdd))})")
        for p in outputs_of(self.cell):
            if load:
                self.lines.append(f"Cl{k}_{p} {nets[p]} 0 {load}p")
        return k, nets

    def text(self, tmax=TMAX):
        return "\n".join(self.lines + self.meas + [f".tran {tmax}n {self.tstop:.6g}n", ".end", ""])


def schedule(program, corner, slew, win, slot, t0=T0):
    """Times of a program: ({pin: (v0, [(t, ramp, v)])}, [(step, t_start, t_end)], t_end).
    The 50 % point of the related pin's measured edge is at t_start + ramp / 2."""
    waves = {p: (v, []) for p, v in program.init}
    steps, t = [], t0
    for st in program.steps:
        s = slew if st.measure else FAST_SLEW
        r = s / (HI - LO)
        for p, v in st.changes:
            waves[p][1].append((t, r, v))
        span = win if st.measure else slot
        steps.append((st, t, t + span, r))
        t += span
    return waves, steps, t


def trace(kind, program):
    """(value before, value after, driven after) of the output over the program's steps, from
    the reference model; the init vector must set the state."""
    v = dict(program.init)
    y = model(kind, v, None)
    if y is None or y == "Z":
        raise ValueError("program init does not set the state")
    out = []
    for st in program.steps:
        v.update(dict(st.changes))
        o = model(kind, v, y)
        n = y if o == "Z" else o
        out.append((y, n, o != "Z"))
        y = n
    return out


# A latch's transient starts from a DC operating point with D = 0 (and GATE = 1): with D = 1 the
# Newton solver has to settle the whole write cascade of enq_ldavpm_1 at once, which failed at the
# fast corner ("Transient op failed") depending on tolerances.  A program that starts elsewhere
# gets its init vector as a first set-up step instead.
DC_START = {"latch": {"D": 0, "GATE": 1}}


def from_dc(kind, program):
    dc = DC_START.get(kind)
    init = dict(program.init)
    if not dc or all(init.get(p) == v for p, v in dc.items()):
        return program
    return Program(tuple({**init, **dc}.items()), (Step(tuple(init.items())),) + program.steps)


def add_program(deck, cell, program, slew, load, win, slot, tag, measure_timing=True):
    """Instance running `program`; .meas for every measured step. Returns (k, meta list)."""
    kind = kind_of(cell)
    program = from_dc(kind, program)
    vdd = deck.vdd
    waves, steps, tend = schedule(program, deck.corner, slew, win, slot)
    k, nets = deck.add(waves, load)
    deck.tstop = max(deck.tstop, tend + 0.2)
    (out,) = outputs_of(cell)
    metas = []
    for e, ((st, ts, te, r), (ob, oa, driven)) in enumerate(zip(steps, trace(kind, program))):
        if not st.measure:
            continue
        (pin, val), = st.changes
        name = f"{tag}_{k}_{e}"
        m = deck.meas
        edge_in = "RISE" if val else "FALL"
        m.append(f".meas tran q_{name} INTEG i(Vdd{k}) FROM={ts}n TO={te}n")
        m.append(f".meas tran l_{name} AVG i(Vdd{k}) FROM={te - 0.3}n TO={te}n")
        m.append(f".meas tran c_{name} INTEG i(Vin{k}_{pin}) FROM={ts}n TO={te}n")
        m.append(f".meas tran v_{name} FIND v({nets[out]}) AT={te}n")
        timed = measure_timing and driven and oa != ob
        if timed:
            edge_out = "RISE" if oa else "FALL"
            lo, hi = (LO * vdd, HI * vdd) if oa else (HI * vdd, LO * vdd)
            td = f"TD={ts}n"
            m.append(f".meas tran d_{name} TRIG v({nets[pin]}) VAL={vdd / 2} {td} {edge_in}=1 "
                     f"TARG v({nets[out]}) VAL={vdd / 2} {td} {edge_out}=1")
            m.append(f".meas tran t_{name} TRIG v({nets[out]}) VAL={lo} {td} {edge_out}=1 "
                     f"TARG v({nets[out]}) VAL={hi} {td} {edge_out}=1")
        metas.append({"name": name, "pin": pin, "in": val, "before": ob, "after": oa,
                      "driven": driven, "timed": timed, "win": te - ts})
    return k, metas


def read_step(vals, meta, vdd, load, cell, step):
    n = meta["name"]
    q, lk, c, v = check_measured(vals, [f"q_{n}", f"l_{n}", f"c_{n}", f"v_{n}"], cell, step)
    want = meta["after"] * vdd
    if not meta["driven"]:
        # undriven (three-state) output: its node keeps its charge, which the input edges couple
        # into; the logic level must hold (funcsim's thresholds)
        if (v < HI * vdd) if meta["after"] else (v > LO * vdd):
            raise CellError(cell, step, f"{n}: undriven output at {v:.3f} V at the end of its window "
                                        f"lost its held value {meta['after']}")
    elif abs(v - want) > 0.02 * vdd:
        raise CellError(cell, step, f"{n}: output at {v:.3f} V at the end of its window, "
                                    f"expected {want:g} V (not settled / wrong state)")
    r = {"cap": abs(c) / vdd * 1e12,
         "energy": (-(q - lk * meta["win"] * 1e-9) * vdd) * 1e12
         - (load * vdd * vdd if meta["timed"] and meta["after"] else 0.0)}
    if meta["timed"]:
        d, t = check_measured(vals, [f"d_{n}", f"t_{n}"], cell, step)
        r["delay"], r["transition"] = d * 1e9, t * 1e9
    return r


# --- constraint searches (latches) -------------------------------------------------------------
def constraint_program(what, d_new, gslew, dslew, offset, slot, win):
    """Waves of one setup / hold / pulse-width trial, its end, the expected final Q, and from when
    Q must stay on its side of VDD/2 (hold).  Offsets between 50 % points, in ns:
    setup: GATE falls `offset` after D changes to d_new (while transparent); Q must end at d_new.
    hold: D changes to d_new `offset` after GATE falls (Q holds !d_new); Q must end at !d_new and
          never cross VDD/2.
    mpw: D = d_new set while holding !d_new; GATE high for `offset` (50 %-50 %); Q must end at d_new.
    As every latch program (DC_START), the trial starts at D = 0 with GATE = 1; where the old value
    is 1, D rises first (fast) and everything else comes one slot later."""
    rg, rd = gslew / (HI - LO), dslew / (HI - LO)
    rf = FAST_SLEW / (HI - LO)
    old = 1 - d_new
    t0 = T0 + (slot if old else 0.0)
    first = [(T0, rf, 1)] if old else []
    if what in ("setup", "hold"):
        tg = t0 + slot + 2.0         # GATE's falling 50 % point
        td = tg - offset if what == "setup" else tg + offset
        waves = {"GATE": (1, [(tg - rg / 2, rg, 0)]), "D": (0, first + [(td - rd / 2, rd, d_new)])}
        return waves, tg + max(abs(offset), 0) + win, (d_new if what == "setup" else old), t0 + slot
    if what == "mpw":
        t_up = t0 + slot + 1.0
        # linear edges of slope VDD / rg, 50 % points `offset` apart; a pulse shorter than rg
        # is a triangle that peaks below VDD
        peak = min(1.0, 0.5 + offset / (2 * rg))
        a, b = t_up - rg / 2, t_up + offset + rg / 2
        top = [(a + peak * rg, peak), (b - peak * rg, peak)] if peak >= 1.0 else [((a + b) / 2, peak)]
        waves = {"GATE": ("raw", [(0, 1), (t0, 1), (t0 + rf, 0), (a, 0)] + top + [(b, 0)]),
                 "D": (0, first + [(t0 + slot / 2, rf, d_new)])}
        return waves, t_up + offset + win, d_new, t0 + slot
    raise ValueError(what)


SEARCH_RANGE = {"setup": (-1.0, 2.0), "hold": (-1.5, 1.5), "mpw": (0.01, 3.0)}


def _trial_deck(cell, corner, p, slot, win, netlist_source):
    """One instance set up for a constraint trial (its sources are altered per trial)."""
    deck = SeqDeck(cell, corner, netlist_source)
    waves, tend, _, _ = constraint_program(*p, 0.0, slot, win)
    deck.add(waves, CONSTRAINT_LOAD)
    deck.tstop = tend
    return deck


SEARCH_TOL = 0.006        # ns: a search ends when its pass/fail bracket is this narrow
PILOT_HALF = 0.25         # ns: later searches of a kind start from the pilot's result +- this
# The searches decide pass/fail of a write, not a waveform: ngspice's default reltol (1e-3) moved
# no result of enq_ldavpm_1 (typ) by more than SEARCH_TOL against the delay tables' 1e-4,
# at 0.55x the time (docs/characterization.md).
SEARCH_RELTOL = 1e-3


def constraint_points(cslews):
    """[(what, d_new, gslew, dslew)]: setup and hold for D rising/falling over the related x
    constrained slews, and the GATE pulse width writing 1 and 0."""
    return [(w, dn, gs, ds) for w in ("setup", "hold") for dn in (1, 0) for gs in cslews for ds in cslews] + \
           [("mpw", dn, MPW_SLEW, FAST_SLEW) for dn in (1, 0)]


def search_constraints(cell, corner, points, workdir, netlist_source="pex"):
    """Bisection.  One instance per circuit (runs with several trials were slower per trial by
    far: every trial's edges set time steps for all; 8 trials took 10x one), and one ngspice
    session per search (enqlatch.char.spice.Session): each trial alters the sources and reruns.
    The first point of each kind (the pilot) is searched over SEARCH_RANGE, checked at both ends
    (lower end must fail, upper end pass); the other points start from the pilot's value
    +- PILOT_HALF, widened (doubling) until their ends fail and pass, within SEARCH_RANGE.
    Searches run concurrently through the slot runner.
    points: [(what, d_new, gslew, dslew)] -> {point: smallest passing offset found, ns}:
    setup (D before GATE falls), hold (D after GATE falls), mpw (GATE high pulse width)."""
    slot, win = slot_times(corner, (max(CSLEWS),))
    win = min(win, 6.0)
    vdd = corner.vdd
    step = f"constraints {corner.name}"

    def search(n, p, start=None):
        deck = _trial_deck(cell, corner, p, slot, win, netlist_source)

        def trial(off):
            # sources and the Q net are named as SeqDeck.add names them for instance 0
            waves, tend, final, settled = constraint_program(*p, off, slot, win)
            for pin, wave in waves.items():
                session.cmd(f"alter @vin0_{pin.lower()}[pwl] = [ {' '.join(pwl_points(wave, vdd))} ]")
            session.cmd(f"tran {TMAX}n {tend + 0.1:.6g}n")
            f = session.meas("f", f"find v(q0) at={tend:.6g}n")
            ok = abs(f - final * vdd) < 0.2 * vdd
            if p[0] == "hold":
                x = session.meas("x", f"{'max' if final == 0 else 'min'} v(q0) from={settled:.6g}n to={tend:.6g}n")
                ok &= (x < vdd / 2) if final == 0 else (x > vdd / 2)
            session.cmd("destroy all")
            return ok

        rlo, rhi = SEARCH_RANGE[p[0]]
        fail = f"{p[0]} (D -> {p[1]}, slews {p[2]}/{p[3]} ns): no pass/fail boundary in [{rlo}, {rhi}] ns"
        with Session(deck.text(), cell.name, step, os.path.join(workdir, f"s{n}")) as session:
            session.cmd(f"option reltol={SEARCH_RELTOL:g}")
            if start is None:
                lo, hi = rlo, rhi
                if trial(lo) or not trial(hi):
                    raise CellError(cell.name, step, fail)
            else:
                half = PILOT_HALF
                lo, hi = max(rlo, start - half), min(rhi, start + half)
                while trial(lo):
                    if lo <= rlo:
                        raise CellError(cell.name, step, fail)
                    hi, half = lo, 2 * half
                    lo = max(rlo, lo - half)
                while not trial(hi):
                    if hi >= rhi:
                        raise CellError(cell.name, step, fail)
                    lo, half = hi, 2 * half
                    hi = min(rhi, hi + half)
            while hi - lo > SEARCH_TOL:
                mid = (lo + hi) / 2
                if trial(mid):
                    hi = mid
                else:
                    lo = mid
        print(f"{cell.name} {corner.name}: {p[0]} D->{p[1]} slews {p[2]}/{p[3]} ns: {hi:.3f} ns",
              file=sys.stderr, flush=True)
        return hi

    pilots = {}
    for p in points:
        pilots.setdefault(p[0], p)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(points))) as ex:
        found = {p: f.result() for p, f in [(p, ex.submit(search, points.index(p), p)) for p in pilots.values()]}
        rest = [(p, ex.submit(search, points.index(p), p, found[pilots[p[0]]])) for p in points if p not in found]
        found.update({p: f.result() for p, f in rest})
    return found


# --- the characterization --------------------------------------------------------------------
# Instances per deck: ngspice's cost grows faster than the instance count when the instances'
# edges fall at different times (7 enq_ldavpm_1 instances: 9x one instance), so a deck holds at
# most about this many extracted devices (one latch, or a dozen C-elements).
DECK_DEVICES = 150


def devices_of(cell, netlist_source="pex"):
    text = cell_netlist(cell, netlist_source)
    return sum(1 for line in text.splitlines() if line[:1].upper() in ("X", "M"))


class DeckSet:
    """Instances spread over decks of at most DECK_DEVICES devices; add_program() returns (deck
    index, metas) so that measurements are read back from the right run."""

    def __init__(self, cell, corner, netlist_source):
        self.cell, self.corner, self.source = cell, corner, netlist_source
        self.per_deck = max(1, DECK_DEVICES // max(1, devices_of(cell, netlist_source)))
        self.decks = []

    def deck(self):
        if not self.decks or self.decks[-1].n >= self.per_deck:
            self.decks.append(SeqDeck(self.cell, self.corner, self.source))
        return len(self.decks) - 1, self.decks[-1]

    def add_program(self, program, slew, load, win, slot, tag):
        d, deck = self.deck()
        _, metas = add_program(deck, self.cell, program, slew, load, win, slot, tag)
        return d, metas


def characterize_seq(cell, corner_name, netlist_source="pex", slews=None, loads=None, workdir=None,
                     full=True, cslews=CSLEWS):
    """The delay/transition/energy tables; full: also the pin programs (capacitance, input
    energy), the leakage states and, for a latch, the constraint searches."""
    from .measure import LOADS, SLEWS
    kind = kind_of(cell)
    slews, loads = tuple(slews or SLEWS), tuple(loads or LOADS)
    corner = CORNERS[corner_name]
    vdd = corner.vdd
    arcs = seq_arcs(cell)
    workdir = workdir or os.path.join(BUILD, "char", corner_name, cell.name)
    slot, win = slot_times(corner, slews)
    step = f"characterize {corner_name}"
    t_start = time.time()

    timing = DeckSet(cell, corner, netlist_source)
    arc_pts = []                                  # (arc index, i, j, deck index, metas)
    for a, arc in enumerate(arcs):
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                d, metas = timing.add_program(arc.program, s, c, win, slot, f"a{a}")
                arc_pts.append((a, i, j, d, metas))
    pin_pts = {}                                  # pin -> [(i, deck index, metas)]
    for pin, pr in (pin_programs(cell) if full else {}).items():
        for i, s in enumerate(slews):
            d, metas = timing.add_program(pr, s, CAP_LOAD, win, slot, f"p{pin.lower()}")
            pin_pts.setdefault(pin, []).append((i, d, metas))
    # Leakage: its own deck, long enough for the floating (held) nodes to settle.
    ldeck = SeqDeck(cell, corner, netlist_source)
    leak = []
    for when, pr, forced in (leakage_programs(cell) if full else []):
        pr = from_dc(kind, pr)
        waves, steps, tend = schedule(pr, corner, FAST_SLEW, win, slot)
        k, nets = ldeck.add(waves, 0.0)
        final = dict(pr.init)
        for st in pr.steps:
            final.update(dict(st.changes))
        highs = [f"Vin{k}_{p}" for p, v in final.items() if v]
        if forced is not None:
            (o,) = outputs_of(cell)
            ldeck.lines.append(f"Vhold{k} {nets[o]} 0 {forced * vdd}")
            if forced:
                highs.append(f"Vhold{k}")
        leak.append((when, k, tend, highs))
        ldeck.tstop = max(ldeck.tstop, tend + LEAK_SETTLE)
    # static power of the state = VDD x (supply current + the current of every input held at 1),
    # as the combinational cells, whose high inputs are tied to their instance's supply
    for when, k, _, highs in leak:
        for n, src in enumerate([f"Vdd{k}"] + highs):
            ldeck.meas.append(f".meas tran lk_{k}_{n} AVG i({src}) FROM={ldeck.tstop - LEAK_AVG}n TO={ldeck.tstop}n")

    def go(d):
        return run(timing.decks[d].text(TMAX), cell.name, step, os.path.join(workdir, f"d{d}"))

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(timing.decks) + 2) as ex:
        cfut = None
        if full and kind == "latch":
            cfut = ex.submit(search_constraints, cell, corner, constraint_points(cslews),
                             os.path.join(workdir, "constraints"), netlist_source)
        lfut = ex.submit(run, ldeck.text(LEAK_TMAX), cell.name, step, os.path.join(workdir, "leak")) if leak else None
        futs = [ex.submit(go, d) for d in range(len(timing.decks))]
        n = len(futs)
        for done, _ in enumerate(concurrent.futures.as_completed(futs), 1):
            if n >= 20 and done % (n // 4) == 0:       # progress on the long (latch) runs
                print(f"{cell.name} {corner_name}: {done}/{n} table runs done, "
                      f"{time.time() - t_start:.0f} s", file=sys.stderr, flush=True)
        results = [f.result() for f in futs]
        leak_vals = lfut.result() if lfut else {}
        cres = cfut.result() if cfut else None

    out = {"cell": cell.name, "corner": corner_name, "vdd": vdd, "temp": corner.temp,
           "model": corner.model, "netlist": netlist_source, "seq_kind": kind,
           "slews": list(slews), "loads": list(loads), "arcs": [], "pins": {}, "leakage": []}
    ci = min(range(len(slews)), key=lambda i: abs(slews[i] - CAP_SLEW))
    cj = min(range(len(loads)), key=lambda j: abs(loads[j] - CAP_LOAD))
    for a, arc in enumerate(arcs):
        tabs, caps = {}, {}
        for _, i, j, d, metas in (p for p in arc_pts if p[0] == a):
            for meta in metas:
                r = read_step(results[d], meta, vdd, loads[j], cell.name, step)
                if i == ci and j == cj:
                    caps[meta["in"]] = r["cap"]
                if not meta["timed"]:
                    continue
                edge = "rise" if meta["after"] else "fall"
                for t, v in ((f"cell_{edge}", r["delay"]), (f"{edge}_transition", r["transition"]),
                             (f"{edge}_power", r["energy"])):
                    tabs.setdefault(t, [[None] * len(loads) for _ in slews])[i][j] = v
        entry = {"kind": arc.kind, "related": arc.related, "pin": arc.pin, "sense": arc.sense,
                 "side": []}
        entry.update(tabs)
        out["arcs"].append(entry)
        if kind == "celem" or (kind == "celem_gated" and arc.kind == "combinational"):
            out["pins"].setdefault(arc.related, {"rise_capacitance": caps[1], "fall_capacitance": caps[0],
                                                 "measured": "arc edges, output switching"})
    for pin, lst in pin_pts.items():
        rp, fp = [], []
        for i, d, metas in lst:
            rs = {m["in"]: read_step(results[d], m, vdd, CAP_LOAD, cell.name, step) for m in metas}
            rp.append(rs[1]["energy"])
            fp.append(rs[0]["energy"])
            if i == ci:
                out["pins"][pin] = {"rise_capacitance": rs[1]["cap"], "fall_capacitance": rs[0]["cap"],
                                    "measured": "output holding"}
        out["pins"][pin]["rise_power"] = rp
        out["pins"][pin]["fall_power"] = fp
    for p in inputs_of(cell) if full else ():
        if p not in out["pins"]:
            raise CellError(cell.name, step, f"input {p}: no capacitance measured")
    for when, k, _, highs in leak:
        i = sum(check_measured(leak_vals, [f"lk_{k}_{n}" for n in range(1 + len(highs))], cell.name, step))
        out["leakage"].append({"when": when, "value": round(-i * vdd * 1e12, 3) + 0.0})
    if cres is not None:
        cons = {}
        for (w, dn, gs, ds), v in cres.items():
            if w == "mpw":
                cons["min_pulse_width_high"] = max(cons.get("min_pulse_width_high", 0.0), v)
                continue
            key = f"{w}_falling"
            t = cons.setdefault(key, {"rise_constraint": [[None] * len(cslews) for _ in cslews],
                                      "fall_constraint": [[None] * len(cslews) for _ in cslews]})
            t["rise_constraint" if dn else "fall_constraint"][cslews.index(gs)][cslews.index(ds)] = v
        out["constraints"] = cons
        out["cslews"] = list(cslews)
    return out, round(time.time() - t_start, 1)
