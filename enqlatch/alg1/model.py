"""Latch model of the LDAVPM paper (Section 2.3): nodes, C-element inputs, loops, error closure.

A latch is a list of storage nodes, each the output of one 2-input C-element (MCE), and for each
node the two nodes feeding its MCE (inverters in between are transparent to errors, so they are
not modelled).  Matrix[i, j] = 1 means node i feeds an input of the MCE whose output is node j.
"""

from __future__ import annotations

import itertools
import math
import re
from dataclasses import dataclass, field
from typing import Iterable, Iterator, Sequence

import networkx as nx
import numpy as np


class LatchError(ValueError):
    """Input that does not describe a latch of 2-input C-elements."""


def natural_key(name: str):
    return [int(t) if t.isdigit() else t.lower() for t in re.split(r"(\d+)", name)]


@dataclass(frozen=True)
class Latch:
    nodes: tuple[str, ...]
    inputs: tuple[tuple[int, int], ...]  # inputs[j]: indices of the two nodes feeding MCE j

    def __post_init__(self):
        if not self.nodes:
            raise LatchError("the latch has no nodes")
        if len(set(self.nodes)) != len(self.nodes):
            raise LatchError("duplicate node names")
        if len(self.inputs) != len(self.nodes):
            raise LatchError(f"{len(self.nodes)} nodes but {len(self.inputs)} C-elements")
        n = len(self.nodes)
        for j, ins in enumerate(self.inputs):
            if len(ins) != 2:
                raise LatchError(f"C-element {self.nodes[j]} has {len(ins)} inputs; "
                                 "every C-element has exactly two")
            if not all(0 <= i < n for i in ins):
                raise LatchError(f"C-element {self.nodes[j]} has an input out of range")

    @classmethod
    def from_names(cls, inputs: dict[str, Sequence[str]]) -> "Latch":
        """Build from {output node: (input node, input node)}; nodes in natural order."""
        nodes = tuple(sorted(inputs, key=natural_key))
        index = {n: i for i, n in enumerate(nodes)}
        for out, ins in inputs.items():
            if len(ins) != 2:
                raise LatchError(f"C-element {out} has {len(ins)} inputs ({', '.join(ins)}); "
                                 "every C-element has exactly two")
            for name in ins:
                if name not in index:
                    raise LatchError(f"C-element {out}: unknown node name {name!r}")
        return cls(nodes, tuple(tuple(index[i] for i in inputs[n]) for n in nodes))

    def index(self, names: Iterable[str]) -> list[int]:
        names = list(names)
        lookup = {n.lower(): i for i, n in enumerate(self.nodes)}
        unknown = [n for n in names if n.lower() not in lookup]
        if unknown:
            raise LatchError(f"unknown node name {unknown[0]!r}")
        return [lookup[n.lower()] for n in names]

    def matrix(self) -> np.ndarray:
        m = np.zeros((len(self.nodes),) * 2, dtype=np.uint8)
        for j, ins in enumerate(self.inputs):
            for i in ins:
                m[i, j] = 1
        return m

    def graph(self) -> nx.DiGraph:
        g = nx.DiGraph()
        g.add_nodes_from(range(len(self.nodes)))
        g.add_edges_from((i, j) for j, ins in enumerate(self.inputs) for i in ins)
        return g


def parse_matrix(text: str) -> Latch:
    """Read the paper's matrix layout: a header of node names, then one labelled row per node."""
    rows = [ln.split() for ln in text.splitlines()
            if ln.strip() and not ln.lstrip().startswith("#")]
    if not rows:
        raise LatchError("empty matrix file")
    header, body = rows[0], rows[1:]
    if len(body) != len(header):
        raise LatchError(f"matrix is not square: {len(header)} columns, {len(body)} rows")
    cols = {n: j for j, n in enumerate(header)}
    if len(cols) != len(header):
        raise LatchError("duplicate node names in the matrix header")
    m = np.zeros((len(header),) * 2, dtype=np.uint8)
    seen = set()
    for row in body:
        name, values = row[0], row[1:]
        if name not in cols:
            raise LatchError(f"row label {name!r} is an unknown node name (not in the header)")
        if name in seen:
            raise LatchError(f"row {name!r} appears twice")
        seen.add(name)
        if len(values) != len(header):
            raise LatchError(f"matrix is not square: row {name} has {len(values)} entries, "
                             f"expected {len(header)}")
        if any(v not in ("0", "1") for v in values):
            raise LatchError(f"row {name}: entries must be 0 or 1")
        m[cols[name]] = [int(v) for v in values]
    return Latch.from_names({header[j]: [header[i] for i in np.flatnonzero(m[:, j])]
                             for j in range(len(header))})


def format_matrix(latch: Latch) -> str:
    w = max(len(n) for n in latch.nodes) + 1
    lines = [" " * w + " ".join(n.rjust(w) for n in latch.nodes)]
    for name, row in zip(latch.nodes, latch.matrix()):
        lines.append(name.ljust(w) + " ".join(str(v).rjust(w) for v in row))
    return "\n".join(lines) + "\n"


def isolated_nodes(latch: Latch) -> list[str]:
    """Nodes on no feedback loop (Alg. 1 lines 1-3).

    A node lies on some cycle exactly when its strongly connected component has more than one node
    or it feeds itself, so the loops need not be listed one by one.
    """
    g = latch.graph()
    on_loop = {v for c in nx.strongly_connected_components(g) if len(c) > 1 for v in c}
    on_loop |= {v for v in g if g.has_edge(v, v)}
    return [latch.nodes[v] for v in g if v not in on_loop]


def closure(latch: Latch, flipped: Iterable[str]) -> list[str]:
    """real_list of Alg. 1 lines 6-15, in the order the algorithm adds the nodes."""
    real = list(dict.fromkeys(latch.index(flipped)))
    inside = set(real)
    added = True
    while added:
        added = False
        for j, (a, b) in enumerate(latch.inputs):
            if j not in inside and a in inside and b in inside:
                real.append(j)
                inside.add(j)
                added = True
    return [latch.nodes[i] for i in real]


def _row(latch: Latch, names: Iterable[str]) -> np.ndarray:
    x = np.zeros((1, len(latch.nodes)), dtype=bool)
    x[0, latch.index(names)] = True
    return x


def closure_rounds(latch: Latch, flipped: Iterable[str]) -> int:
    """How many rounds of lines 6-15 add nodes before the closure is complete (each round: every
    C-element whose two inputs are both wrong flips); in the circuit each round is a C-element
    delay, racing the restoration of the struck nodes that keep no wrong input."""
    x, b, rounds = _row(latch, flipped), _Batch(latch), 0
    while True:
        y = x | (x[:, b.a] & x[:, b.b])
        if np.array_equal(x, y):
            return rounds
        x, rounds = y, rounds + 1


def holds(latch: Latch, wrong: Iterable[str]) -> bool:
    """Whether the C-element model holds `wrong` as a state: no node outside it has both inputs
    in it (closed under lines 6-15) and every node in it keeps an input in it (a C-element whose
    inputs disagree keeps its output).  A kept set's closure need not be the only such state
    inside it; a simulation may settle in any of them."""
    x = _row(latch, wrong)
    b = _Batch(latch)
    return bool(x.any() and np.array_equal(b.close(x), x) and np.array_equal(b.loop_core(x), x))


def find_loop(latch: Latch, nodes: Iterable[str]) -> list[str] | None:
    """One feedback loop inside the sub-matrix of `nodes`, rotated to start at its first node."""
    sub = latch.graph().subgraph(latch.index(nodes))
    try:
        loop = [u for u, _ in nx.find_cycle(sub)]
    except nx.NetworkXNoCycle:
        return None
    k = loop.index(min(loop))
    return [latch.nodes[i] for i in loop[k:] + loop[:k]]


@dataclass
class Kept:
    flipped: list[str]
    closure: list[str]
    loop: list[str]


@dataclass
class Report:
    nodes: tuple[str, ...]
    isolated: list[str]
    tried: dict[int, int] = field(default_factory=dict)
    kept: list[Kept] = field(default_factory=list)

    def kept_count(self, size: int) -> int:
        return sum(len(k.flipped) == size for k in self.kept)

    @property
    def good(self) -> bool:
        return not self.isolated and not self.kept

    def summary(self) -> str:
        if self.isolated:
            return f"not a good latch: isolated node(s) {', '.join(self.isolated)}"
        lines = [f"{'flips':>5} {'sets tried':>11} {'sets kept':>10}"]
        lines += [f"{k:>5} {n:>11} {self.kept_count(k):>10}" for k, n in self.tried.items()]
        return "\n".join(lines)

    def to_json(self) -> dict:
        return {
            "nodes": list(self.nodes),
            "isolated": self.isolated,
            "good_latch": not self.isolated,
            "summary": [{"flips": k, "tried": n, "kept": self.kept_count(k)}
                        for k, n in self.tried.items()],
            "kept": [{"flipped": k.flipped, "closure": k.closure, "loop": k.loop}
                     for k in self.kept],
        }


class _Batch:
    """Closure and loop test of many flip sets at once, as boolean rows over the nodes."""

    def __init__(self, latch: Latch):
        ins = np.array(latch.inputs, dtype=np.intp)
        self.a, self.b = ins[:, 0], ins[:, 1]

    def close(self, x: np.ndarray) -> np.ndarray:
        while True:
            y = x | (x[:, self.a] & x[:, self.b])
            if np.array_equal(x, y):
                return x
            x = y

    def loop_core(self, x: np.ndarray) -> np.ndarray:
        """Peel nodes with no erroneous input; every survivor has a surviving input, so a
        non-empty row holds a loop."""
        while True:
            y = x & (x[:, self.a] | x[:, self.b])
            if np.array_equal(x, y):
                return y
            x = y

    def walk_loop(self, core: np.ndarray) -> list[int]:
        """Follow surviving inputs backwards from one survivor until a node repeats."""
        path, seen = [int(np.flatnonzero(core)[0])], {}
        while path[-1] not in seen:
            seen[path[-1]] = len(path) - 1
            v = path[-1]
            path.append(int(self.a[v] if core[self.a[v]] else self.b[v]))
        loop = path[seen[path[-1]]:-1][::-1]
        k = loop.index(min(loop))
        return loop[k:] + loop[:k]


def flip_sets(n: int, size: int, chunk: int = 1 << 16) -> Iterator[np.ndarray]:
    """All `size`-subsets of range(n) as boolean rows, in chunks."""
    combos = itertools.combinations(range(n), size)
    while True:
        idx = np.fromiter(itertools.chain.from_iterable(itertools.islice(combos, chunk)),
                          dtype=np.intp).reshape(-1, size)
        if not len(idx):
            return
        x = np.zeros((len(idx), n), dtype=bool)
        np.put_along_axis(x, idx, True, axis=1)
        yield x


def verify(latch: Latch, sizes: Iterable[int], stop_on_kept: bool = False) -> Report:
    """Algorithm 1 over every flip set of each size; keeps every set whose closure holds a loop.

    With stop_on_kept, sizes after the first one that keeps a set are skipped.
    """
    report = Report(latch.nodes, isolated_nodes(latch))
    if report.isolated:
        return report
    batch, n = _Batch(latch), len(latch.nodes)
    for size in sizes:
        if not 1 <= size <= n:
            raise LatchError(f"cannot flip {size} of {n} nodes")
        report.tried[size] = math.comb(n, size)
        for x in flip_sets(n, size):
            core = batch.loop_core(batch.close(x))
            hit = core.any(axis=1)
            for row, row_core in zip(x[hit], core[hit]):
                flipped = [latch.nodes[i] for i in np.flatnonzero(row)]
                loop = [latch.nodes[i] for i in batch.walk_loop(row_core)]
                report.kept.append(Kept(flipped, closure(latch, flipped), loop))
        if stop_on_kept and report.kept:
            break
    return report


def ring_latch(half: int, shift: int) -> Latch:
    """Two interlocked rings of `half` MCEs, the LDAVPM topology generalised.

    Outer MCE j (0-based) takes outer j-1 and inner j; inner MCE k takes inner k-1 and
    outer (k - shift).  half=11, shift=5 is the reconstructed LDAVPM latch.
    """
    outer = [f"N{j + 1}" for j in range(half)]
    inner = [f"N{half + k + 1}" for k in range(half)]
    inputs = {outer[j]: (outer[j - 1], inner[j]) for j in range(half)}
    inputs |= {inner[k]: (inner[k - 1], outer[(k - shift) % half]) for k in range(half)}
    return Latch.from_names(inputs)
