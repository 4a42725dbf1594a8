"""Matrix input, closure, loop finding, and the batched engine against the one-set algorithm."""

import itertools

import networkx as nx
import pytest

from enqlatch.alg1 import (Latch, LatchError, closure, closure_rounds, format_matrix, holds, parse_matrix,
                           single_rewirings, verify)


@pytest.mark.parametrize("name, message", [
    ("bad_three_inputs.matrix", "C has 3 inputs"),
    ("bad_not_square.matrix", "not square"),
    ("bad_unknown_node.matrix", "'X' is an unknown node name"),
])
def test_bad_matrix_is_rejected(cases, name, message):
    with pytest.raises(LatchError, match=message):
        parse_matrix((cases / name).read_text())


def test_empty_and_non_binary_matrix():
    with pytest.raises(LatchError, match="empty"):
        parse_matrix("# nothing\n")
    with pytest.raises(LatchError, match="0 or 1"):
        parse_matrix("A B\nA 0 2\nB 1 0\n")


def test_unknown_node_in_flip_set(ldavpm):
    with pytest.raises(LatchError, match="unknown node name 'N23'"):
        closure(ldavpm, ["N1", "N23"])


def test_one_input_mce_is_rejected():
    with pytest.raises(LatchError, match="exactly two"):
        Latch.from_names({"A": ["B"], "B": ["A", "A"]})


def test_isolated_node_stops_the_check(cases):
    latch = parse_matrix((cases / "isolated.matrix").read_text())
    report = verify(latch, range(1, 3))
    assert report.isolated == ["D"] and report.tried == {} and not report.good
    assert "not a good latch" in report.summary()


def test_format_round_trip(ldavpm):
    again = parse_matrix(format_matrix(ldavpm))
    assert again == ldavpm


def scalar_kept(latch, size):
    """Algorithm 1 one set at a time, as the paper writes it, with networkx's cycle test."""
    graph = latch.graph()
    return [list(s) for s in itertools.combinations(latch.nodes, size)
            if not nx.is_directed_acyclic_graph(graph.subgraph(latch.index(closure(latch, s))))]


def check_batch_against_scalar(latch, sizes):
    report = verify(latch, sizes)
    for size in sizes:
        assert [k.flipped for k in report.kept if len(k.flipped) == size] == \
            scalar_kept(latch, size)
    graph = latch.graph()
    for k in report.kept:
        assert set(k.loop) <= set(k.closure)
        idx = latch.index(k.loop)
        assert all(graph.has_edge(a, b) for a, b in zip(idx, idx[1:] + idx[:1]))
    return report


def test_batch_equals_scalar_on_ldavpm(ldavpm):
    report = check_batch_against_scalar(ldavpm, [1, 2, 3, 4, 5])
    assert len(report.kept) > 0


def test_batch_equals_scalar_on_a_weak_mutant(ldavpm):
    # A mutant with kept sets already at two flips exercises the loop reporting.
    mutant = next(m for m in single_rewirings(ldavpm) if m.mce == "N2" and m.now == "N3")
    report = check_batch_against_scalar(mutant.latch, [1, 2, 3])
    assert report.kept


def test_holds_a_self_sustaining_closed_set_only(ldavpm):
    loop = ["N1", "N17", "N6", "N22", "N12"]                # each fed by the one before it
    assert holds(ldavpm, loop)
    assert not holds(ldavpm, ["N1"])                       # both inputs of N1 correct: restored
    assert not holds(ldavpm, [])                           # the correct state is no upset
    # the loop plus N2 keeps a wrong input everywhere, but N18 (inputs N2, N17) would flip too:
    # not closed, not held; its closure (N18, then what N18 completes) is held
    assert not holds(ldavpm, loop + ["N2"])
    grown = closure(ldavpm, loop + ["N2"])
    assert "N18" in grown and holds(ldavpm, grown)


def test_closure_rounds_counts_the_c_element_stages(ldavpm):
    loop = ["N1", "N17", "N6", "N22", "N12"]
    assert closure_rounds(ldavpm, loop) == 0                # closed already
    assert closure_rounds(ldavpm, ["N1"]) == 0              # nothing has two wrong inputs
    # round 1: N18 (inputs N2, N17); round 2: N7 (inputs N6, N18); then nothing more
    assert closure(ldavpm, loop + ["N2"])[-2:] == ["N18", "N7"]
    assert closure_rounds(ldavpm, loop + ["N2"]) == 2
