"""Wiring-fault mutants: one C-element input tied to the wrong node, and Algorithm 1's verdict."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Iterator

from .model import Latch, verify


@dataclass
class Mutant:
    mce: str        # output node of the rewired C-element
    was: str        # node that fed the input
    now: str        # node it is tied to instead
    latch: Latch

    @property
    def label(self) -> str:
        return f"MCE {self.mce}: {self.was} -> {self.now}"


def single_rewirings(latch: Latch) -> Iterator[Mutant]:
    """Every way to move one C-element input to another node, its own output and the
    C-element's other input included."""
    n = len(latch.nodes)
    for j, ins in enumerate(latch.inputs):
        for slot, old in enumerate(ins):
            for new in range(n):
                if new == old:
                    continue
                rewired = list(ins)
                rewired[slot] = new
                inputs = latch.inputs[:j] + (tuple(rewired),) + latch.inputs[j + 1:]
                yield Mutant(latch.nodes[j], latch.nodes[old], latch.nodes[new],
                             Latch(latch.nodes, inputs))


@dataclass
class Verdict:
    mutant: Mutant
    isolated: list[str]
    first_kept: list[str] | None   # smallest flip set whose error is kept
    loop: list[str] | None

    @property
    def caught(self) -> bool:
        return bool(self.isolated or self.first_kept)

    def describe(self) -> str:
        if self.isolated:
            return f"{self.mutant.label}: isolated {', '.join(self.isolated)}"
        if self.first_kept:
            return (f"{self.mutant.label}: keeps {{{', '.join(self.first_kept)}}} "
                    f"in loop {' -> '.join(self.loop)}")
        return f"{self.mutant.label}: not caught"


def judge(mutant: Mutant, max_flips: int) -> Verdict:
    report = verify(mutant.latch, range(1, max_flips + 1), stop_on_kept=True)
    first = report.kept[0] if report.kept else None
    return Verdict(mutant, report.isolated, first and first.flipped, first and first.loop)
