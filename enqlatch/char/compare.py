"""One bench for all latches: our latches and the kit's sg13g2_dlhq_1, extracted the same way
(Magic C, flattened; the kit cell cut out of the kit's GDS into build/ at run time, measured
only, never part of our library), at typ and slow.

    python -m enqlatch.char.compare OUT.md OUT.png

Per latch and corner: area; D->Q and GATE->Q (mean of rise and fall, input slew 0.1 ns, 5 fF);
setup and hold (GATE falling, both slews 0.1 ns, the larger of D rising / D falling); average
supply power at 100 MHz with Q toggling every cycle (5 fF on Q); leakage (mean over the static
states).  Ratios to sg13g2_dlhq_1, and our LDAVPM/TMR ratios beside the paper's Table 1.
"""
import json
import os
import sys
import time

from .. import CellError
from ..cells import all_cells
from ..extract import KitCell, extract
from . import BUILD, CORNERS
from .liberty import CELL_H, SITE_W
from .seq import FAST_SLEW, HI, LO, SeqDeck, characterize_seq, kind_of
from .spice import check_measured, run

KIT = "sg13g2_dlhq_1"
SLEW, LOAD = 0.1, 0.005
FREQ_MHZ = 100.0
POWER_CYCLES = 4          # measured after one warm-up cycle
CORNER_NAMES = ("typ", "slow")
# The paper's Table 1 (GF 22 nm, 0.8 V): LDAVPM and TMR rows.
PAPER = {"area": (16.93, 4.46), "dq": (2.96, 35.79), "gq": (2.98, 35.79), "power": (2.62, 1.52)}


def latches():
    ours = [c for n, c in sorted(all_cells().items()) if kind_of(c) == "latch"]
    return ours + [KitCell(KIT)]


def area(cell):
    return cell.area if isinstance(cell, KitCell) else cell.sites * SITE_W * CELL_H


def power_100mhz(cell, corner, workdir):
    """Average VDD power (uW) over POWER_CYCLES cycles of a 100 MHz GATE (50 % duty), D toggling
    in every low phase so that Q toggles on every GATE rise; 5 fF on Q, 0.1 ns edges."""
    vdd = corner.vdd
    period = 1e3 / FREQ_MHZ
    r = SLEW / (HI - LO)
    deck = SeqDeck(cell, corner)
    cycles = POWER_CYCLES + 1
    gate, d = [], []
    t0 = 1.0
    for c in range(cycles):
        t = t0 + c * period
        gate += [(t, r, 1), (t + period / 2, r, 0)]
        d.append((t + 0.75 * period, r, (c + 1) % 2))
    # DC with GATE = 1, D = 0 (seq.DC_START), then GATE low and D = 1 before the first rise,
    # which writes 1; warm-up cycle, then measured cycles
    k, nets = deck.add({"GATE": (1, [(t0 / 2, r, 0)] + gate), "D": (0, [(0.7 * t0, r, 1)] + d)}, LOAD)
    deck.tstop = t0 + cycles * period
    a, b = t0 + period, t0 + cycles * period
    deck.meas.append(f".meas tran pw AVG i(Vdd{k}) FROM={a}n TO={b}n")
    deck.meas.append(f".meas tran qmax MAX v({nets['Q']}) FROM={a}n TO={b}n")
    deck.meas.append(f".meas tran qmin MIN v({nets['Q']}) FROM={a}n TO={b}n")
    vals = run(deck.text(), cell.name, f"power {corner.name}", workdir)
    i, qmax, qmin = check_measured(vals, ["pw", "qmax", "qmin"], cell.name, f"power {corner.name}")
    if qmax < 0.9 * vdd or qmin > 0.1 * vdd:
        raise CellError(cell.name, f"power {corner.name}", f"Q did not toggle rail to rail "
                                                           f"({qmin:.3f}..{qmax:.3f} V)")
    return -i * vdd * 1e6


def bench(cell, corner_name):
    corner = CORNERS[corner_name]
    work = os.path.join(BUILD, "compare", corner_name, cell.name)
    r, _ = characterize_seq(cell, corner_name, slews=(SLEW,), loads=(LOAD,), workdir=work,
                            cslews=(SLEW,))
    arcs = {a["related"]: a for a in r["arcs"]}
    mean = lambda a: (a["cell_rise"][0][0] + a["cell_fall"][0][0]) / 2 * 1e3
    c = r["constraints"]
    return {"area": area(cell), "dq": mean(arcs["D"]), "gq": mean(arcs["GATE"]),
            "setup": max(c["setup_falling"]["rise_constraint"][0][0], c["setup_falling"]["fall_constraint"][0][0]) * 1e3,
            "hold": max(c["hold_falling"]["rise_constraint"][0][0], c["hold_falling"]["fall_constraint"][0][0]) * 1e3,
            "mpw": c["min_pulse_width_high"] * 1e3,
            "power": power_100mhz(cell, corner, os.path.join(work, "power")),
            "leak": sum(x["value"] for x in r["leakage"]) / len(r["leakage"]) / 1e3,
            "leak_states": r["leakage"]}


COLS = [("area", "area um2", "{:.1f}"), ("dq", "D->Q ps", "{:.1f}"), ("gq", "GATE->Q ps", "{:.1f}"),
        ("setup", "setup ps", "{:.1f}"), ("hold", "hold ps", "{:.1f}"),
        ("power", "power @100 MHz uW", "{:.2f}"), ("leak", "leakage nW", "{:.3f}")]


def ratio(a, b):
    if a is None or b is None or b <= 0 or a < 0:
        return None
    return a / b


def fmt_ratio(a, b):
    r = ratio(a, b)
    return "n/a (sign)" if r is None else f"{r:.2f}"


QCRIT = os.path.join(BUILD, "seu", "results", "qcrit.json")
QCRIT5 = os.path.join(BUILD, "seu", "results", "qcrit5.json")
QCRIT5_ALL = os.path.join(BUILD, "seu", "results", "qcrit5_all_{}.json")
QCRIT5_WEAK = os.path.join(BUILD, "seu", "results", "qcrit5_weak_{}.json")


def upset_hardness(cell, corner_name):
    """(weakest upsetting charge per struck node in fC or None, text) from the SEU results."""
    if cell == "enq_ldavpm_1":
        return weakest_kept_set(corner_name)
    rows = json.load(open(QCRIT)).get(f"{cell}/{corner_name}") if os.path.exists(QCRIT) else None
    if not rows:
        return None, "not measured (make seu-qcrit)"
    for size in (1, 2):
        hit = [r for r in rows if len(r["nodes"]) == size and r["qcrit"] is not None]
        if hit:
            w = min(hit, key=lambda r: r["qcrit"])
            return w["qcrit"], (f"{'node' if size == 1 else 'pair'} {'+'.join(w['nodes'])} "
                                f"(D={w['stored']}): {w['qcrit']:.2f} fC")
    return None, "no single node or pair upsets it below 150 fC"


def weakest_kept_set(corner_name):
    """Our latch: no set of 1-4 nodes stays upset, so its hardness is the charge per node at which
    the weakest 5-node set of Algorithm 1 stays: of all kept sets where `make seu-qcrit5-all` ran
    at this corner, else of the bisected ones of `make seu-qcrit5` (a screened sample)."""
    every, weak = QCRIT5_ALL.format(corner_name), QCRIT5_WEAK.format(corner_name)
    if os.path.exists(every):
        fine, which = json.load(open(every))["fine"], "weakest of all kept 5-node sets"
    elif os.path.exists(weak):
        # another corner's weakest sets bisected here: an upper bound, so no ratio
        hit = [r for r in json.load(open(weak))["fine"] if r["qcrit"] is not None]
        if hit:
            w = min(hit, key=lambda r: r["qcrit"])
            return None, (f"no 1-4 node set stays; 5 nodes {'+'.join(w['nodes'])} (D={w['stored']}): "
                          f"at most {w['qcrit']:.2f} fC each (the typ-weakest sets struck here: an "
                          "upper bound on the weakest)")
        fine, which = [], ""
    else:
        fine = json.load(open(QCRIT5))["fine"] if os.path.exists(QCRIT5) else []
        fine, which = [r for r in fine if r["corner"] == corner_name], "weakest of a screened sample"
    hit = [r for r in fine if r["qcrit"] is not None]
    if not hit:
        return None, "no 1-4 node set stays; 5-node sets not measured (make seu-qcrit5)"
    w = min(hit, key=lambda r: r["qcrit"])
    return w["qcrit"], (f"no 1-4 node set stays; 5 nodes {'+'.join(w['nodes'])} (D={w['stored']}): "
                        f"{w['qcrit']:.2f} fC each ({which})")


def write(results, md, png, seconds):
    from ..png import bar_chart
    hardness = {cn: {n: upset_hardness(n, cn) for n in results[cn]} for cn in CORNER_NAMES}
    names = [c.name for c in latches()]
    L = ["# Latch comparison: one bench for all latches",
         "",
         "Generated by `make compare` (`python -m enqlatch.char.compare`); do not edit. Every latch is "
         "measured on its Magic-C extracted netlist (flattened GDS) with the same decks; "
         f"`{KIT}` is cut out of the kit's GDS into `build/kit/` at run time and extracted the same way "
         "(device check against the kit's CDL), measured only, never part of our library.",
         "",
         f"Conditions: D->Q and GATE->Q are the mean of the rise and fall delays (50 %-50 %) at input slew "
         f"{SLEW} ns, {LOAD * 1e3:g} fF on Q. Setup/hold: GATE falling, both slews {SLEW} ns, pass = Q ends at "
         "the right value (hold also: Q never crosses VDD/2), the larger of D rising / D falling, bisection "
         "to 6 ps. Power: average VDD power at 100 MHz on GATE (50 % duty), D toggling every cycle so "
         f"that Q toggles every cycle, {LOAD * 1e3:g} fF on Q (dynamic + static, the input sources' "
         "power not included). Leakage: mean over the static states (D, GATE, Q). Area: our cells' "
         "sites x 0.48 x 7.56 um, the kit cell's LEF size.",
         "",
         "Upset hardness: the critical charge (fC, 5/50 ps double-exponential pulses, bisection to "
         "0.05 fC) of the weakest single node and, where no single node upsets the cell below 150 fC, "
         "of the weakest node pair, from `make seu-qcrit` (build/seu/results/qcrit.json; docs/seu.md). "
         "enq_ldavpm_1: no set of 1 to 4 nodes stays upset (Algorithm 1 on the extracted netlist, and "
         "every such set struck at 50 fC per node in ngspice, docs/seu.md); its entry is the charge "
         "on each of five nodes struck at once at which the weakest kept 5-node set stays upset "
         "(`make seu-qcrit5-all`: all of Algorithm 1's kept sets, where it ran at that corner; else "
         "`make seu-qcrit5-at`: the weakest sets of typ struck at that corner, an upper bound, no "
         "ratio; else `make seu-qcrit5`: a screened sample, not a bound). Ratio: weakest upsetting "
         "charge per struck node over the kit latch's.",
         ""]
    for cn in CORNER_NAMES:
        corner = CORNERS[cn]
        ref = results[cn][KIT]
        L += [f"## {cn}: {corner.model}, {corner.vdd:.2f} V, {corner.temp:g} C", "",
              "| latch | " + " | ".join(h for _, h, _ in COLS) + " | upset hardness |",
              "|---|" + "---|" * (len(COLS) + 1)]
        for n in names:
            v = results[cn][n]
            L.append(f"| {n} | " + " | ".join(f.format(v[k]) for k, _, f in COLS) + f" | {hardness[cn][n][1]} |")
        L += ["", f"Ratios to {KIT} ({cn}; setup/hold ratios only where both are positive):", "",
              "| latch | " + " | ".join(h.rsplit(' ', 1)[0] if h.endswith(('ps', 'uW', 'nW', 'um2')) else h
                                       for _, h, _ in COLS) + " | upset hardness |",
              "|---|" + "---|" * (len(COLS) + 1)]
        for n in names:
            v = results[cn][n]
            hq = hardness[cn][n][0]
            L.append(f"| {n} | " + " | ".join(fmt_ratio(v[k], ref[k]) for k, _, _ in COLS) +
                     f" | {fmt_ratio(hq, hardness[cn][KIT][0]) if hq else 'n/a'} |")
        L.append("")
    if "enq_ldavpm_1" in results["typ"] and "enq_tmr_1" in results["typ"]:
        L += ["## Against the paper's Table 1 (LDAVPM / TMR)", "",
              "The paper (GF 22 nm, 0.8 V, room temperature) compares area, D-Q delay, CLK-Q delay and "
              "average power against its TMR latch; the same ratios, ours at typ and slow:", "",
              "| ratio LDAVPM / TMR | paper | ours typ | ours slow |", "|---|---|---|---|"]
        for k, label in (("area", "area"), ("dq", "D-Q delay"), ("gq", "CLK-Q (GATE->Q) delay"),
                         ("power", "power")):
            p = PAPER[k][0] / PAPER[k][1]
            o = [results[cn]["enq_ldavpm_1"][k] / results[cn]["enq_tmr_1"][k] for cn in CORNER_NAMES]
            L.append(f"| {label} | {p:.3f} ({PAPER[k][0]} / {PAPER[k][1]}) | {o[0]:.3f} | {o[1]:.3f} |")
        L.append("")
    L += ["Leakage per state (pW):", ""]
    for cn in CORNER_NAMES:
        for n in names:
            L.append(f"- {cn} {n}: " + ", ".join(f"{x['when']} {x['value']:.1f}" for x in results[cn][n]["leak_states"]))
    L += ["", f"Figure: `docs/{os.path.basename(png)}` (ratios to {KIT} at typ). Bench time: {seconds:.0f} s.", ""]
    os.makedirs(os.path.dirname(os.path.abspath(md)), exist_ok=True)
    open(md, "w").write("\n".join(L))
    metrics = [("area", "AREA"), ("dq", "D->Q"), ("gq", "GATE->Q"), ("power", "POWER"), ("leak", "LEAKAGE")]
    ours = [n for n in names if n != KIT]
    vals = [[ratio(results["typ"][n][k], results["typ"][KIT][k]) for n in ours] for k, _ in metrics]
    bar_chart(png, f"RATIO TO {KIT.upper()} AT TYP (1.20 V 25 C); DASHED = 1",
              [m for _, m in metrics], [n.replace("enq_", "").upper() for n in ours], vals)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    md, png = argv
    t0 = time.time()
    try:
        extract(KIT, os.path.join(BUILD, "pex", f"{KIT}.spice"))
        results = {cn: {} for cn in CORNER_NAMES}
        import concurrent.futures
        with concurrent.futures.ThreadPoolExecutor(max_workers=8) as ex:
            futs = {(cn, c.name): ex.submit(bench, c, cn) for cn in CORNER_NAMES for c in latches()}
            for (cn, n), f in futs.items():
                results[cn][n] = f.result()
    except CellError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    os.makedirs(os.path.join(BUILD, "compare"), exist_ok=True)
    json.dump(results, open(os.path.join(BUILD, "compare", "results.json"), "w"), indent=1)
    write(results, md, png, time.time() - t0)
    print(open(md).read())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
