"""Functional check of the extracted netlist against the cell's Verilog model, and DC tests.

    python -m enqlatch.char.funcsim CELL CORNER REPORT        (CORNER: typ | slow)

Logic cells: the inputs walk an Eulerian circuit of the complete directed graph on all input
vectors, so every vector and every transition between two different vectors occurs at least
once (1 input: 0 1 0; 2 inputs: 13 vectors).  Each vector is held PERIOD ns behind a 50 ps edge;
every output drives LOAD_FF; outputs are sampled SAMPLE ns before the next edge: above 80 % of
VDD reads 1, below 20 % reads 0, anything else X (a mismatch).  The same stimulus runs in Icarus
Verilog on the family's model; the two sample lists must be equal.

Cells without logic get the DC tests stated in DC_LIMITS instead.
"""
import os
import subprocess
import sys
import tempfile

from .. import CellError
from ..cells import get
from . import BUILD, CORNERS
from .logic import inputs_of, outputs_of
from .spice import cell_netlist, check_measured, header, run

PERIOD = 2.0      # ns per vector
EDGE = 0.05       # ns, 0-100 % input edge
SAMPLE = 0.1      # ns before the next edge
LOAD_FF = 10.0    # fF on every output

# DC tests of the cells without logic, stated before they were measured:
TIE_LOAD_UA = 10.0        # tie output sourcing/sinking 10 uA to the opposite rail ...
TIE_MAX_DROP = 0.10       # ... stays within 10 % of VDD of its rail; unloaded within 1 mV
DC_LIMITS = {"fill": 1e-12, "tap": 1e-12, "decap": 5e-9}   # A: largest static supply current


def euler_vectors(n):
    """Vectors (tuples of bits) visiting every ordered pair (a, b), a != b, of n-bit vectors."""
    N = 1 << n
    if N == 1:
        return [0]
    succ = {v: [w for w in range(N) if w != v] for v in range(N)}
    stack, path = [0], []
    while stack:
        v = stack[-1]
        if succ[v]:
            stack.append(succ[v].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def bits(v, n):
    return [(v >> (n - 1 - k)) & 1 for k in range(n)]


def verilog_samples(cell, ins, outs, vectors):
    tb = ["`timescale 1ns/1ps", "module tb;", "supply1 vdd; supply0 vss;"]
    tb += [f"reg {p};" for p in ins] + [f"wire {p};" for p in outs]
    conns = [f".{p}({'vdd' if p == 'VDD' else 'vss' if p == 'VSS' else p})" for p in cell.pins]
    tb.append(f"{cell.name} dut ({', '.join(conns)});")
    tb.append("initial begin")
    for v in vectors:
        b = bits(v, len(ins))
        tb.append("  " + " ".join(f"{p} = 1'b{x};" for p, x in zip(ins, b)))
        tb.append(f"  #{PERIOD - SAMPLE};")
        tb.append(f'  $display("S {" ".join(["%b"] * len(outs))}", {", ".join(outs)});')
        tb.append(f"  #{SAMPLE};")
    tb += ["  $finish;", "end", "endmodule", ""]
    work = tempfile.mkdtemp(prefix=f"iv_{cell.name}_", dir=_tmp())
    tbf = os.path.join(work, "tb.v")
    open(tbf, "w").write("\n".join(tb))
    exe = os.path.join(work, "tb.vvp")
    try:
        r = subprocess.run(["iverilog", "-g2012", "-o", exe, "-s", "tb", tbf, cell.verilog],
                           capture_output=True, text=True)
        if r.returncode:
            raise CellError(cell.name, "verilog", f"iverilog failed: {r.stderr.strip()[:400]}")
        r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
    except FileNotFoundError as e:
        raise CellError(cell.name, "verilog", f"Icarus Verilog not on PATH: {e}")
    rows = [line.split()[1:] for line in r.stdout.splitlines() if line.startswith("S ")]
    if len(rows) != len(vectors):
        raise CellError(cell.name, "verilog", f"{len(rows)} samples for {len(vectors)} vectors")
    return [tuple(x.upper() for x in row) for row in rows]


def _tmp():
    d = os.path.join(BUILD, "tmp")
    os.makedirs(d, exist_ok=True)
    return d


def spice_samples(cell, corner, ins, outs, vectors, workdir, source="pex"):
    vdd = corner.vdd
    L = [header(corner, f"{cell.name} functional at {corner.name}"), cell_netlist(cell, source),
         f"Vdd vdd 0 {vdd}"]
    for k, p in enumerate(ins):
        pts, level = [], None
        for n, v in enumerate(vectors):
            b = bits(v, len(ins))[k] * vdd
            t = n * PERIOD
            if level is None:
                pts.append(f"0 {b}")
            elif b != level:
                pts.append(f"{t:.4f}n {level} {t + EDGE:.4f}n {b}")
            level = b
        L.append(f"Vi_{p} i_{p} 0 PWL({' '.join(pts)})")
    nets = {p: f"i_{p}" for p in ins}
    nets.update({p: f"o_{p}" for p in outs})
    nets.update({"VDD": "vdd", "VSS": "0"})
    L.append(f"X0 {' '.join(nets[p] for p in cell.pins)} {cell.name}")
    L += [f"Cl_{p} o_{p} 0 {LOAD_FF}f" for p in outs]
    names = []
    for n in range(len(vectors)):
        t = (n + 1) * PERIOD - SAMPLE
        for p in outs:
            names.append(f"s{n}_{p}")
            L.append(f".meas tran s{n}_{p} FIND v(o_{p}) AT={t:.4f}n")
    L += [f".tran 0.01n {len(vectors) * PERIOD}n", ".end", ""]
    vals = run("\n".join(L), cell.name, f"functional sim {corner.name}", workdir)
    got = check_measured(vals, names, cell.name, f"functional sim {corner.name}")
    rows, volts = [], []
    for n in range(len(vectors)):
        row = []
        for k, p in enumerate(outs):
            v = got[n * len(outs) + k]
            row.append("1" if v > 0.8 * vdd else "0" if v < 0.2 * vdd else "X")
            volts.append(v)
        rows.append(tuple(row))
    return rows


def functional(cell, corner, workdir):
    ins, outs = inputs_of(cell), outputs_of(cell)
    vectors = euler_vectors(len(ins))
    want = verilog_samples(cell, ins, outs, vectors)
    got = spice_samples(cell, corner, ins, outs, vectors, workdir)
    lines, ok = [], True
    for n, (v, w, g) in enumerate(zip(vectors, want, got)):
        mark = "ok" if w == g else "MISMATCH"
        ok &= w == g
        lines.append(f"  {n:3d} {''.join(map(str, bits(v, len(ins))))} -> verilog {''.join(w)} "
                     f"spice {''.join(g)} {mark}")
    head = (f"{cell.name} {corner.name}: functional {'PASS' if ok else 'FAIL'}: {len(vectors)} vectors "
            f"({', '.join(ins)} -> {', '.join(outs)}), every transition, {LOAD_FF:g} fF loads, "
            f"extracted netlist vs {os.path.relpath(cell.verilog)}")
    return ok, [head] + lines


def dc_test(cell, corner, workdir):
    vdd = corner.vdd
    L = [header(corner, f"{cell.name} DC at {corner.name}"), cell_netlist(cell)]
    outs = outputs_of(cell)
    if cell.role == "tie":
        (out,) = outs
        level = int(cell.function[out])
        # instance 0 unloaded, instance 1 loaded with TIE_LOAD_UA towards the other rail
        for k, load in ((0, 0.0), (1, TIE_LOAD_UA)):
            L.append(f"Vdd{k} vdd{k} 0 {vdd}")
            nets = {"VDD": f"vdd{k}", "VSS": "0", out: f"o{k}"}
            L.append(f"X{k} {' '.join(nets[p] for p in cell.pins)} {cell.name}")
            if load:
                # a current source from o to 0 sinks current from a high output; 0 to o sources
                L.append(f"Il{k} {'o1 0' if level else '0 o1'} DC {load}u")
        L += [".op", ".control", "run", "print v(o0) v(o1)", "let x0=v(o0)", "let x1=v(o1)",
              "echo vout0 = $&x0", "echo vout1 = $&x1", ".endc", ".end", ""]
        vals = run("\n".join(L), cell.name, f"DC test {corner.name}", workdir)
        v0, v1 = check_measured(vals, ["vout0", "vout1"], cell.name, f"DC test {corner.name}")
        rail = vdd if level else 0.0
        ok = abs(v0 - rail) <= 1e-3 and abs(v1 - rail) <= TIE_MAX_DROP * vdd
        return ok, [f"{cell.name} {corner.name}: DC {'PASS' if ok else 'FAIL'}: {out} = {v0:.4f} V unloaded "
                    f"(limit 1 mV from {rail:g} V), {v1:.4f} V with {TIE_LOAD_UA:g} uA load "
                    f"(limit {TIE_MAX_DROP * vdd * 1000:.0f} mV from the rail)"]
    if cell.role in DC_LIMITS:
        limit = DC_LIMITS[cell.role]
        L += [f"Vdd vdd 0 {vdd}", f"X0 {' '.join('vdd' if p == 'VDD' else '0' for p in cell.pins)} {cell.name}",
              ".op", ".control", "run", "let i=-i(Vdd)", "echo idd = $&i", ".endc", ".end", ""]
        vals = run("\n".join(L), cell.name, f"DC test {corner.name}", workdir)
        (i,) = check_measured(vals, ["idd"], cell.name, f"DC test {corner.name}")
        ok = abs(i) <= limit
        return ok, [f"{cell.name} {corner.name}: DC {'PASS' if ok else 'FAIL'}: static supply current "
                    f"{i:.3e} A (limit {limit:.0e} A, {cell.role})"]
    raise CellError(cell.name, f"DC test {corner.name}", f"no DC test for role {cell.role}")


def check(name, corner_name):
    cell = get(name)
    corner = CORNERS[corner_name]
    workdir = os.path.join(BUILD, "sim", corner_name, name)
    if cell.role == "logic":
        if not cell.function:
            raise CellError(name, "functional sim", "no combinational function: state-holding "
                                                    "cells are not supported by funcsim yet")
        return functional(cell, corner, workdir)
    return dc_test(cell, corner, workdir)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    name, corner, report = argv
    try:
        ok, lines = check(name, corner)
    except CellError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(os.path.abspath(report)), exist_ok=True)
    with open(report, "w") as f:
        f.write("\n".join(lines) + "\n")
    print(lines[0])
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
