"""Characterization package: logic/arcs, stimulus coverage, Liberty reader/writer, and that the
functional and DC checks fail on a wrong model (ngspice tests need build/pex, made by make pex)."""
import dataclasses
import itertools
import os

import pytest

from enqlatch.cells import all_cells, get
from enqlatch.char import BUILD, CORNERS
from enqlatch.char.__main__ import supported
from enqlatch.char.funcsim import dc_test, euler_vectors, functional
from enqlatch.char.liberty import interpolate, parse, timing_tables, write
from enqlatch.char.logic import Arc, arcs_of, evaluate
from enqlatch.char.measure import LOADS, SLEWS
from enqlatch.extract import devices, parse_subckt, schematic_devices


def test_evaluate():
    env = {"A": 1, "B": 0, "C": 1}
    assert evaluate("!A", env) == 0
    assert evaluate("A&B", env) == 0 and evaluate("A B", env) == 0 and evaluate("A*C", env) == 1
    assert evaluate("(A&B)|C", env) == 1 and evaluate("!(A+C)", env) == 0
    assert evaluate("A^C", env) == 0 and evaluate("B'", env) == 1 and evaluate("1", env) == 1
    with pytest.raises(ValueError):
        evaluate("A&D", env)


def _fake(function, ins):
    pins = {p: "input" for p in ins}
    pins.update({o: "output" for o in function})
    pins.update({"VDD": "inout", "VSS": "inout"})
    return dataclasses.replace(get("enq_inv_1"), name="fake", pins=pins, function=function)


def test_arcs():
    assert arcs_of(get("enq_inv_1")) == [Arc("combinational", "A", "Y", "negative_unate", ())]
    assert arcs_of(get("enq_buf_1"))[0].sense == "positive_unate"
    nand = arcs_of(_fake({"Y": "!(A&B)"}, ["A", "B"]))
    assert [(a.related, a.sense, a.side) for a in nand] == [
        ("A", "negative_unate", (("B", 1),)), ("B", "negative_unate", (("A", 1),))]
    xor = arcs_of(_fake({"Y": "A^B"}, ["A", "B"]))
    assert {a.sense for a in xor} == {"non_unate"}
    assert arcs_of(get("enq_tiehi")) == [] and arcs_of(get("enq_fill_1")) == []


@pytest.mark.parametrize("n", [1, 2, 3])
def test_euler_covers_every_transition(n):
    seq = euler_vectors(n)
    pairs = set(zip(seq, seq[1:]))
    want = {(a, b) for a, b in itertools.product(range(1 << n), repeat=2) if a != b}
    assert pairs == want and len(seq) == len(want) + 1


def test_grid_covers_kit_range():
    # kit sg13g2_stdcell tables: slew 0.0186-2.5074 ns, load 0.001-0.3 pF
    assert SLEWS[0] <= 0.0186 and SLEWS[-1] >= 2.5074 and len(SLEWS) >= 5
    assert LOADS[0] <= 0.001 and LOADS[-1] >= 0.3 and len(LOADS) >= 5


def _result(cell="enq_inv_1"):
    f = lambda i, j: 0.01 + 0.1 * SLEWS[i] + 3.0 * LOADS[j]
    table = [[f(i, j) for j in range(len(LOADS))] for i in range(len(SLEWS))]
    arc = {"kind": "combinational", "related": "A", "pin": "Y", "sense": "negative_unate", "side": []}
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        arc[t] = table
    return {"cell": cell, "slews": list(SLEWS), "loads": list(LOADS), "arcs": [arc],
            "pins": {"A": {"rise_capacitance": 0.004, "fall_capacitance": 0.0042}},
            "leakage": [{"when": "!A", "value": 40.0}, {"when": "A", "value": 80.0}]}, f


def test_liberty_roundtrip_and_interpolation(tmp_path):
    res, f = _result()
    out = write("typ", [res], str(tmp_path / "t.lib"))
    lib = parse(open(out).read())
    tabs = timing_tables(lib, "enq_inv_1", "Y", "A")
    for i, j in [(0, 0), (3, 4), (6, 6)]:
        assert interpolate(tabs["cell_rise"], SLEWS[i], LOADS[j]) == pytest.approx(f(i, j), rel=1e-4)
    # the test function is bilinear, so interpolation off the grid is exact too
    x, y = 0.17, 0.02
    assert interpolate(tabs["cell_fall"], x, y) == pytest.approx(0.01 + 0.1 * x + 3.0 * y, rel=1e-4)


def test_committed_liberty_has_every_characterized_cell():
    cells = all_cells()
    want = sorted(n for n, c in cells.items() if supported(c)[0])
    for corner in CORNERS.values():
        lib = parse(open(corner.libfile).read())
        assert lib["args"] == [corner.libname]
        names = sorted(g["args"][0] for g in lib["groups"] if g["type"] == "cell")
        assert names == want, corner.libfile
        for n in want:
            for arc in arcs_of(cells[n]):
                tabs = timing_tables(lib, n, arc.pin, arc.related)
                assert all(len(tabs[t][2]) >= 5 and len(tabs[t][2][0]) >= 5 for t in tabs)
                # delays grow with load at every slew
                assert all(row[-1] > row[0] for row in tabs["cell_rise"][2])


def _pex(name):
    path = os.path.join(BUILD, "pex", f"{name}.spice")
    if not os.path.exists(path):
        pytest.skip(f"{path} not built (make pex)")
    return path


@pytest.mark.parametrize("name", ["enq_inv_1", "enq_buf_1", "enq_tiehi"])
def test_extracted_devices_match_schematic(name):
    cell = get(name)
    _, body = parse_subckt(open(_pex(name)).read(), name)
    got = devices(body)
    assert got == schematic_devices(cell)
    assert any(m == "sg13_lv_pmos" for m, _, _ in got) and any(m == "sg13_lv_nmos" for m, _, _ in got)


def test_functional_check_catches_a_wrong_model(tmp_path):
    _pex("enq_inv_1")
    inv = get("enq_inv_1")
    ok, _ = functional(inv, CORNERS["typ"], str(tmp_path / "good"))
    assert ok
    wrong = tmp_path / "inv.v"
    wrong.write_text(open(inv.verilog).read().replace("~A", "A"))
    class WrongModel(type(inv)):
        @property
        def verilog(self):
            return str(wrong)

    ok, lines = functional(WrongModel(**dataclasses.asdict(inv)), CORNERS["typ"], str(tmp_path / "bad"))
    assert not ok and any("MISMATCH" in l for l in lines)


def test_dc_check_catches_a_wrong_tie_level(tmp_path):
    _pex("enq_tiehi")
    hi = get("enq_tiehi")
    ok, _ = dc_test(hi, CORNERS["typ"], str(tmp_path / "good"))
    assert ok
    # the tiehi netlist claimed to be a tie-low must fail
    liar = dataclasses.replace(hi, function={"L_HI": "0"})
    ok, lines = dc_test(liar, CORNERS["typ"], str(tmp_path / "bad"))
    assert not ok and "FAIL" in lines[0]
