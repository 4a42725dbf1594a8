"""The reconstructed LDAVPM matrix against every statement of the paper's text."""

import json

import numpy as np

from enqlatch.alg1 import closure, find_loop, isolated_nodes, ring_latch, verify


def inputs_of(latch, node):
    return {latch.nodes[i] for i in latch.inputs[latch.index([node])[0]]}


def test_every_mce_two_inputs_every_node_two_fanouts(ldavpm):
    m = ldavpm.matrix()
    assert m.shape == (22, 22)
    assert (m.sum(axis=0) == 2).all() and (m.sum(axis=1) == 2).all()
    assert not m.diagonal().any()


def test_connections_named_in_the_text(ldavpm):
    assert inputs_of(ldavpm, "N1") == {"N11", "N12"}
    assert inputs_of(ldavpm, "N2") == {"N1", "N13"}
    assert inputs_of(ldavpm, "N3") == {"N2", "N14"}
    m = ldavpm.matrix()
    assert {ldavpm.nodes[j] for j in np.flatnonzero(m[0])} == {"N2", "N17"}


def test_n14_n16_follow_from_switch_written_nodes(ldavpm):
    # Transparent mode: the switches write N1, N9, N11, N13, N15; N2, N14, N16 follow from them.
    written = {"N1", "N9", "N11", "N13", "N15"}
    for node in ("N2", "N14", "N16"):
        assert inputs_of(ldavpm, node) <= written


def test_outer_inner_interlock(ldavpm):
    # Each outer MCE output feeds one inner MCE input and vice versa.
    outer = {f"N{i}" for i in range(1, 12)}
    for node in ldavpm.nodes:
        ins = inputs_of(ldavpm, node)
        assert len(ins & outer) == 1 and len(ins - outer) == 1


def test_matches_two_ring_generator(ldavpm):
    assert (ring_latch(11, 5).matrix() == ldavpm.matrix()).all()


def test_no_isolated_node_and_qnu_recovery(ldavpm):
    assert isolated_nodes(ldavpm) == []
    report = verify(ldavpm, range(1, 5))
    assert report.tried == {1: 22, 2: 231, 3: 1540, 4: 7315}
    assert report.kept == []


def test_five_flips_not_recoverable(ldavpm):
    report = verify(ldavpm, [5])
    assert report.kept
    assert ["N3", "N4", "N8", "N14", "N18"] in [k.flipped for k in report.kept]


def test_fig7_worked_example(ldavpm, cases):
    ex = json.loads((cases / "worked_examples.json").read_text())["fig7"]
    real = closure(ldavpm, ex["flipped"])
    assert real == ex["closure"]  # same nodes, added in the order the text adds them
    assert find_loop(ldavpm, real) is None


def test_fig8_worked_example(ldavpm, cases):
    ex = json.loads((cases / "worked_examples.json").read_text())["fig8"]
    real = closure(ldavpm, ex["flipped"])
    # One sweep in node order adds N19, N20 and then N9; the paper lists N9 first.
    assert sorted(real) == sorted(ex["closure"]) and len(real) == len(ex["closure"])
    assert real[:5] == ex["flipped"]
    loop = ex["loop"]
    graph = ldavpm.graph().subgraph(ldavpm.index(real))
    steps = list(zip(loop, loop[1:] + loop[:1]))
    assert all(graph.has_edge(*ldavpm.index([a, b])) for a, b in steps)
    assert find_loop(ldavpm, real) is not None
