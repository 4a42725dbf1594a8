"""Fast checks of the SEU machinery (no long transients)."""
import os
import zlib

import pytest

from enqlatch import CellError
from enqlatch import png
from enqlatch.seu import netlists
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


# --- the decision rule and the agreement check must be able to fail --------------------------

def _vec(det_of_t, q_of_t):
    import numpy as np
    from enqlatch.seu.sim import Plan
    plan = Plan(1, [(1, [{"n1": 50.0}])])           # typ: strike at 4.0 ns, slot 7 ns
    t = np.linspace(0.0, plan.T, 7001)               # ns
    return plan, {"time": t * 1e-9, "v(det0)": np.array([det_of_t(x) for x in t]),
                  "v(q0)": np.array([q_of_t(x) for x in t])}


def _decide(det_of_t, q_of_t=lambda t: 1.2):
    from enqlatch.seu.sim import decide, rec_limit_for
    plan, vec = _vec(det_of_t, q_of_t)
    return decide(vec, plan, None, "typ", rec_limit_for("typ"))[0][0]


def test_decide_recovered_after_short_dip():
    o = _decide(lambda t: -0.5 if 4.0 <= t < 4.6 else 0.6)
    assert o.write_ok and o.recovered and 0.5 < o.t_rec < 0.7 and o.det_min < 0


def test_decide_upset_that_stays_is_not_recovered():
    o = _decide(lambda t: -0.6 if t >= 4.0 else 0.6, lambda t: 0.0 if t >= 4.1 else 1.2)
    assert o.write_ok and not o.recovered and o.t_rec == float("inf") and o.q_wrong_end


def test_decide_late_recovery_is_not_recovered():
    # back for good 2.7 ns after the strike: beyond the stated 2.5 ns limit
    o = _decide(lambda t: 0.3 if 4.0 <= t < 6.7 else 0.6)
    assert o.write_ok and not o.recovered and 2.6 < o.t_rec < 2.8


def test_decide_write_failure_is_flagged():
    o = _decide(lambda t: 0.2 if 3.7 <= t < 3.8 else 0.6)
    assert not o.write_ok


def test_agreement_flags_both_kinds_of_disagreement():
    from enqlatch.seu.campaign import agreement
    kept = {frozenset(["n1", "n2", "n3", "n4", "n5"]): ([], [])}
    res = [{"set": ["n1"], "write_ok": True, "recovered": False},              # sim upset, Alg1 not
           {"set": ["n1", "n2", "n3", "n4", "n5"], "write_ok": True, "recovered": True},  # reverse
           {"set": ["n2"], "write_ok": True, "recovered": True},               # agree
           {"set": ["n3"], "write_ok": False, "recovered": True}]              # write failed
    bad = agreement(res, kept)
    assert [r["set"] for r in bad] == [["n1"], ["n1", "n2", "n3", "n4", "n5"], ["n3"]]
    assert res[2]["agree"] and not res[0]["agree"]


def test_qcrit_search_brackets_a_threshold_to_tol(monkeypatch):
    """Multi-section search against a synthetic cell that upsets from 12.3456 fC (D=1) and
    31.0 fC (D=0), and never for the second set."""
    from enqlatch.seu import qcrit as Q
    from enqlatch.seu.sim import Outcome
    thr = {1: 12.3456, 0: 31.0}

    def fake(target, corner, plan, reltol=None):
        res = []
        for i in range(plan.K):
            row = []
            for d, per in plan.slots:
                qv = max(per[i].values()) if per[i] else 0.0
                up = i == 0 and qv >= thr[d]
                row.append(Outcome(True, not up, 0.0, 0.0, up, -0.1 if up else 0.5))
            res.append(row)
        return res, None

    monkeypatch.setattr(Q, "simulate", fake)
    out = {(r.nodes, r.stored): r for r in Q.qcrit(None, "typ", [("a",), ("b",)], "q", hi=150.0)}
    for d, t in thr.items():
        r = out[(("a",), d)]
        assert r.lo < t <= r.qcrit and r.qcrit - r.lo <= Q.TOL and not r.noisy
    assert out[(("b",), 1)].qcrit is None and out[(("b",), 0)].qcrit is None
