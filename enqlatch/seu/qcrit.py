"""Critical charge by multi-section search: every run tries M charges per (node set, stored
value) at once (one instance per node set, one slot per charge), narrowing each interval by M
per run until it is at most TOL wide.  All nodes of a set receive the same charge at the same
time.  Criteria:
  'q'    the cell's output Q is on the wrong side of VDD/2 at the end of the recovery window;
  'stay' some checked node is still not back within 10 % of VDD at the recovery limit;
  'flip' the struck node (or any node) crosses VDD/2 at some time after the strike.
"""
from dataclasses import dataclass

from .. import CellError

from .sim import Plan, simulate

TOL = 0.05     # fC
M = 6


def upset(o, criterion):
    if criterion == "q":
        return o.q_wrong_end
    if criterion == "stay":
        return not o.recovered
    if criterion == "flip":
        return o.det_min < 0
    raise ValueError(criterion)


@dataclass
class QcritResult:
    nodes: tuple
    stored: int          # D value held when struck
    qcrit: float | None  # fC (upper end of the final interval); None: no upset up to hi
    lo: float
    hi: float
    runs: int
    noisy: bool = False  # the last run did not upset at the previous upper end (see qcrit());
                         # then lo is the highest charge below it that did not upset in that run


def qcrit(target, corner, sets, criterion="q", hi=150.0, tol=TOL, stored=(1, 0), m=M,
          reltol=1e-4):
    sets = [tuple(s) for s in sets]
    iv = {(i, d): [0.0, hi] for i in range(len(sets)) for d in stored}
    found = {k: False for k in iv}
    noisy = set()
    runs = 0
    first = True
    while True:
        open_ = [k for k in iv if (first or found[k]) and k not in noisy and iv[k][1] - iv[k][0] > tol]
        if not open_:
            break
        slots, where = [], []
        for d in stored:
            for j in range(1, m + 1):
                per = []
                for i, s in enumerate(sets):
                    lo, h = iv[(i, d)]
                    q = lo + (h - lo) * j / m
                    per.append({n: round(q, 4) for n in s} if (i, d) in open_ else {})
                slots.append((d, per))
                where.append((d, j))
        plan = Plan.for_corner(corner, len(sets), slots)
        res, _ = simulate(target, corner, plan, reltol=reltol)
        runs += 1
        for (i, d) in open_:
            lo, h = iv[(i, d)]
            qs = [lo + (h - lo) * j / m for j in range(1, m + 1)]
            ups = [upset(res[i][k], criterion) for k, (dd, j) in enumerate(where) if dd == d]
            if not all(res[i][k].write_ok for k, (dd, _) in enumerate(where) if dd == d):
                raise CellError(target.name, "qcrit", "write/hold failed before a strike")
            if any(ups):
                jj = ups.index(True)
                iv[(i, d)] = [qs[jj - 1] if jj else lo, qs[jj]]
                found[(i, d)] = True
            elif found[(i, d)]:
                # the upper end upset in an earlier run but no charge up to it does now (the same
                # charge in another slot: a threshold within the numerical sensitivity of the
                # transient): stop, flagged; lo = the highest charge that did not upset in this run
                iv[(i, d)] = [qs[-2], qs[-1]]
                noisy.add((i, d))
            else:
                iv[(i, d)] = [qs[-1], qs[-1]]
        first = False
    return [QcritResult(sets[i], d, round(iv[(i, d)][1], 3) if found[(i, d)] else None,
                        round(iv[(i, d)][0], 3), round(iv[(i, d)][1], 3), runs, (i, d) in noisy)
            for (i, d) in sorted(iv)]
