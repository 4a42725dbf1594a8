"""Block order for routed cells: which half each block goes in and in what order, so that the
router's single Metal3 layer has enough tracks (the channel density, i.e. the largest number of
nets spanning one x, must stay below the track count) and the halves are equally wide.

Simulated annealing with a fixed seed: the same blocks give the same order on every machine.
"""
import math
import random
from dataclasses import dataclass


@dataclass(frozen=True)
class Block:
    kind: str
    args: tuple
    width: int          # in tracks
    nets: tuple         # nets with a terminal in this block


def _spans(halves):
    """{net: (x_lo, x_hi)} with each block's terminals taken at its centre."""
    spans = {}
    for half in halves:
        x = 0
        for b in half:
            c = x + b.width / 2
            for n in b.nets:
                lo, hi = spans.get(n, (c, c))
                spans[n] = (min(lo, c), max(hi, c))
            x += b.width
    return spans


def density(halves, ignore=()):
    events = sorted((x, d) for n, (lo, hi) in _spans(halves).items() if n not in ignore and hi > lo
                    for x, d in ((lo, 1), (hi, -1)))
    best = cur = 0
    for _, d in events:          # -1 sorts before +1 at one x: touching spans do not overlap
        cur += d
        best = max(best, cur)
    return best


def cost(halves, ignore):
    widths = [sum(b.width for b in h) for h in halves]
    spans = _spans(halves)
    wire = sum(hi - lo for n, (lo, hi) in spans.items() if n not in ignore)
    return 100 * density(halves, ignore) + 20 * max(widths) + 0.1 * wire


def arrange(halves, fixed_first, ignore=(), iterations=20000, seed=1):
    """Reorder blocks across the two halves. fixed_first: blocks that stay first in their half
    (e.g. the clock inverter at the pin edge). ignore: nets left out of the density (supplies)."""
    rng = random.Random(seed)
    head = [[b for b in h if b in fixed_first] for h in halves]
    body = [[b for b in h if b not in fixed_first] for h in halves]
    full = lambda bd: [head[0] + bd[0], head[1] + bd[1]]
    current = cost(full(body), ignore)
    best, best_body = current, [list(h) for h in body]
    for i in range(iterations):
        temp = 50 * (1 - i / iterations) + 0.1
        trial = [list(h) for h in body]
        src = rng.randrange(2)
        if not trial[src]:
            continue
        blk = trial[src].pop(rng.randrange(len(trial[src])))
        dst = src if rng.random() < 0.7 else 1 - src
        trial[dst].insert(rng.randrange(len(trial[dst]) + 1), blk)
        c = cost(full(trial), ignore)
        if c <= current or rng.random() < math.exp((current - c) / temp):
            body, current = trial, c
            if c < best:
                best, best_body = c, [list(h) for h in trial]
    return full(best_body)
