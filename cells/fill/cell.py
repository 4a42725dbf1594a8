"""Fill cells: rails, NWell and pSD bands only, to keep wells and implants continuous."""
from enqlatch.cells import Cell


def build(cl):
    """The template frame is the whole cell."""


CELLS = [Cell(f"enq_fill_{n}", "fill", n, {"VDD": "inout", "VSS": "inout"}, build, role="fill",
              doc=f"Filler, {n} site(s)") for n in (1, 2, 4)]
