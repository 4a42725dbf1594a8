"""Algorithm 1 of the LDAVPM paper: structural MNU-recovery verification of a C-element latch."""

from .model import (Kept, Latch, LatchError, Report, closure, closure_rounds, find_loop,
                    format_matrix, holds, isolated_nodes, parse_matrix, ring_latch, verify)
from .mutants import Mutant, Verdict, judge, single_rewirings
from .netlist import NetlistLatch, read_netlist

__all__ = ["Kept", "Latch", "LatchError", "Mutant", "NetlistLatch", "Report", "Verdict",
           "closure", "closure_rounds", "find_loop", "format_matrix", "holds", "isolated_nodes",
           "judge", "parse_matrix", "read_netlist", "ring_latch", "single_rewirings", "verify"]
