"""Monte Carlo mismatch: the kit's mos_tt_mismatch / mos_ss_mismatch (1.08 V, 125 C) corners.

One deck holds K instances of the cell; mismatch is drawn per device, so each instance is an
independent sample.  The deck is re-run for each seed (`setseed N; reset; run`), so a sample is
identified by (seed, instance).  Per stored value the slots are: a write/hold slot without strike,
every single storage node struck with STRIKE_FC, and a seeded sample of 4-node sets
(enq_ldavpm_1 only).  A sample fails if any write/hold check fails or any strike is not
recovered by the stated limit.
"""
import concurrent.futures as cf
import itertools
import os
import random
import shutil

from .campaign import STRIKE_FC
from .sim import Plan, build_deck, decide, read_raw, rec_limit_for, run_deck
from .targets import LDAVPM_NODES, STORAGE, target


def plan_for(cell, corner, K, n4=4, seed=7):
    sets = [(n,) for n in STORAGE[cell]]
    if cell == "enq_ldavpm_1" and n4:
        rng = random.Random(seed)
        sets += rng.sample(list(itertools.combinations(LDAVPM_NODES, 4)), n4)
    slots = []
    for d in (1, 0):
        slots.append((d, [{}] * K))
        for s in sets:
            slots.append((d, [dict.fromkeys(s, STRIKE_FC)] * K))
    return Plan.for_corner(corner, K, slots), sets


def run_mc(cell, corner, seeds, K, n4=4, workers=4):
    base = "slow" if corner.startswith("slow") else "typ"
    tgt = target(cell, corner=base)
    plan, sets = plan_for(cell, corner, K, n4)
    groups = [seeds[g::workers] for g in range(workers) if seeds[g::workers]]

    def one(group):
        work = run_deck(build_deck(tgt, corner, plan, seeds=group), cell, "mc")
        rows = []
        for sd in group:
            res = decide(read_raw(os.path.join(work, f"out.raw.{sd}")), plan, tgt, corner,
                         rec_limit_for(corner))
            for i in range(K):
                fails = []
                for k, (d, per) in enumerate(plan.slots):
                    o = res[i][k]
                    what = "+".join(sorted(per[i])) or "no strike"
                    if not o.write_ok:
                        fails.append(f"write/hold {d} before {what}")
                    elif per[i] and not o.recovered:
                        fails.append(f"strike {what} stored {d}: t_rec {o.t_rec:.2f} ns")
                rows.append({"seed": sd, "instance": i, "fails": fails})
        shutil.rmtree(work, ignore_errors=True)
        return rows

    out = []
    with cf.ThreadPoolExecutor(workers) as ex:
        for r in ex.map(one, groups):
            out += r
    return {"cell": cell, "corner": corner, "K": K, "seeds": list(seeds),
            "samples": len(out), "strike_sets": [list(s) for s in sets],
            "failed": [r for r in out if r["fails"]]}
