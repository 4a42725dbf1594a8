"""Fast checks of the SEU machinery (no long transients)."""
import os
import zlib

import pytest

from enqlatch import CellError
from enqlatch.seu import netlists, png
from enqlatch.seu.sim import TF, TR, pulse_pwl, read_raw

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCH = os.path.join(ROOT, "cells/ldavpm/enq_ldavpm_1.cdl")
MUTANT = os.path.join(ROOT, "tests/cases/seu/enq_ldavpm_1_mutant.cdl")


def test_pulse_charge_and_peak():
    pts = pulse_pwl(10.0)
    q = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))   # ns * uA = fC
    assert abs(q - 10.0) < 1e-9
    peak_t = max(pts, key=lambda p: p[1])[0]
    # analytic peak of exp(-t/tf) - exp(-t/tr)
    import math
    tp = TR * TF / (TF - TR) * math.log(TF / TR)
    assert abs(peak_t - tp) < 0.4 * tp


def test_net_map_finds_schematic_names_in_a_renamed_copy():
    text = open(SCH).read()
    flat = netlists.schematic_subckt(text, "enq_ldavpm_1")
    renamed = flat
    for k in range(1, 23):
        renamed = renamed.replace(f" n{k} ", f" net_{100 - k} ").replace(f" n{k}\n", f" net_{100 - k}\n")
    m = netlists.net_map(text, "enq_ldavpm_1", renamed, "enq_ldavpm_1", "t")
    assert m["n7"] == "net_93" and m["n22"] == "net_78" and m["q"] == "q"


def test_net_map_rejects_the_mutant():
    good = netlists.schematic_subckt(open(SCH).read(), "enq_ldavpm_1")
    with pytest.raises(CellError):
        netlists.net_map(open(MUTANT).read(), "enq_ldavpm_1", good, "enq_ldavpm_1", "t")


def test_png_writer(tmp_path):
    p = tmp_path / "a.png"
    png.plot(str(p), [("a", [0, 1, 2], [0, 1, 0])], (0, 2), (0, 1), "T")
    data = p.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 200_000


def test_read_raw(tmp_path):
    import numpy as np
    head = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
            "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n").encode()
    arr = np.array([[0, 1], [1, 2], [2, 3]], dtype="<f8")
    f = tmp_path / "x.raw"
    f.write_bytes(head + arr.tobytes())
    v = read_raw(str(f))
    assert list(v["v(a)"]) == [1, 2, 3]
