"""The C-elements' Verilog models against their hand schematics and the paper's behaviour.

The layout is tied to the schematic by LVS; these tests tie the schematic to the Verilog model
(switch-level evaluation of the CDL for every input vector) and check the model's hold
behaviour in simulation with iverilog.
"""
import itertools
import shutil
import subprocess
from pathlib import Path

import pytest

from enqlatch.cells import all_cells

CELEM = [c for c in all_cells().values() if c.family == "celem"]
MODEL = Path(CELEM[0].verilog)
needs_iverilog = pytest.mark.skipif(not shutil.which("iverilog"), reason="iverilog not on PATH")


def read_cdl(path):
    """(subckt ports, [(kind, drain, gate, source)]) of a one-subckt kit-style CDL."""
    ports, devices = None, []
    for line in Path(path).read_text().splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT":
            ports = f[2:]
        elif f[0][0].upper() == "M":
            devices.append(("nmos" if "nmos" in f[5] else "pmos", f[1], f[2], f[3]))
    return ports, devices


def switch_level(devices, levels):
    """'1' / '0' if Y conducts to exactly one rail, 'z' if to none; raise on a fight."""
    parent = {}

    def root(n):
        while parent.setdefault(n, n) != n:
            n = parent[n]
        return n

    for kind, d, g, s in devices:
        if levels[g] == (1 if kind == "nmos" else 0):
            parent[root(d)] = root(s)
    high, low = root("Y") == root("VDD"), root("Y") == root("VSS")
    assert not (high and low), f"Y shorts VDD to VSS at {levels}"
    return "1" if high else "0" if low else "z"


def simulate(top, ports, vectors, tmp_path):
    """Y after each input vector, from iverilog."""
    inputs = [p for p in ports if p not in ("Y", "VDD", "VSS")]
    steps = "\n".join(f"    {{{', '.join(inputs)}}} = {len(inputs)}'b{''.join(map(str, v))}; #1 $display(\"%b\", Y);"
                      for v in vectors)
    tb = tmp_path / "tb.v"
    tb.write_text(f"""module tb;
  reg {', '.join(inputs)};
  wire Y;
  {top} dut ({', '.join(f'.{p}({p})' for p in inputs)}, .Y(Y), .VDD(), .VSS());
  initial begin
{steps}
    $finish;
  end
endmodule
""")
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(MODEL), str(tb)], check=True)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True).stdout
    return [line.strip() for line in out.splitlines() if line.strip() in ("0", "1", "x", "z")]


@pytest.mark.parametrize("cell", CELEM, ids=lambda c: c.name)
def test_schematic_ports_follow_the_cell(cell):
    ports, devices = read_cdl(cell.schematic)
    assert ports == list(cell.pins)
    assert devices


@needs_iverilog
@pytest.mark.parametrize("cell", CELEM, ids=lambda c: c.name)
def test_model_matches_schematic_at_switch_level(cell, tmp_path):
    """Every input vector, each applied after both hold states: where the schematic's Y floats
    the model must keep the previous value (plain cells) or release Y (clock-gated one)."""
    ports, devices = read_cdl(cell.schematic)
    inputs = [p for p in ports if p not in ("Y", "VDD", "VSS")]
    gated = "GATE" in inputs
    drive = {"GATE": 0, "GATE_N": 1}
    # Set Y to 1 then 0 (A = B), then the vector under test.
    presets = [{**drive, "A": 0, "B": 0}, {**drive, "A": 1, "B": 1}]
    vectors, expected = [], []
    for preset, held in zip(presets, "10"):
        for bits in itertools.product((0, 1), repeat=len(inputs)):
            levels = dict(zip(inputs, bits))
            y = switch_level(devices, {**levels, "VDD": 1, "VSS": 0})
            vectors += [[preset[p] for p in inputs], list(bits)]
            expected += [held, held if y == "z" and not gated else y]
    got = simulate(cell.name, ports, vectors, tmp_path)
    assert got == expected


@needs_iverilog
def test_gated_cell_releases_y_for_the_transmission_gate(tmp_path):
    """In the latch, GATE = 1 opens the transmission gate onto Y: the cell must not drive Y
    then (no fight), and must restore Y as soon as GATE falls."""
    tb = tmp_path / "tb.v"
    tb.write_text("""module tb;
  reg A, B, GATE, D;
  wire Y;
  assign Y = GATE ? D : 1'bz;   // the latch's transmission gate
  enq_mce2g_1 dut (.A(A), .B(B), .GATE(GATE), .GATE_N(~GATE), .Y(Y), .VDD(), .VSS());
  initial begin
    A = 0; B = 0; GATE = 1; D = 0; #1 $display("%b", Y);   // TG writes 0 over the cell's 1
    GATE = 0; #1 $display("%b", Y);                         // hold: the cell drives !A = 1
    A = 1; #1 $display("%b", Y);                            // A != B: the cell lets go
    B = 1; #1 $display("%b", Y);                            // A = B = 1: drives 0
  end
endmodule
""")
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(MODEL), str(tb)], check=True)
    out = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True).stdout.split()
    assert out == ["0", "1", "z", "0"]
