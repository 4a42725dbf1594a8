"""SPICE/CDL reader: the schematic and the extracted-style netlist give the reconstructed matrix."""

import re

import pytest

from enqlatch.alg1 import LatchError, read_netlist, verify


def as_matrix_names(latch):
    """Netlist node names in the matrix file's spelling (Q is N13)."""
    return [("N13" if n.lower() == "q" else n.upper()) for n in latch.nodes]


def same_latch(a, b_matrix):
    idx = b_matrix.index(as_matrix_names(a))
    return (a.matrix() == b_matrix.matrix()[idx][:, idx]).all()


@pytest.mark.parametrize("name", ["ldavpm.cdl", "ldavpm_extracted.spice"])
def test_netlist_gives_the_reconstruction(cases, ldavpm, name):
    net = read_netlist((cases / name).read_text())
    assert len(net.latch.nodes) == 22
    assert same_latch(net.latch, ldavpm)
    s = net.structures
    assert {o.lower() for o in s.clocked} == {"q"}
    assert len(s.inverters) == 8 and len(s.tgates) == 5
    assert net.polarity_error() is None
    # The switches write D onto N1, N9, N11, N13 (Q) and N15, on CLK (nmos) / NCK (pmos).
    assert sorted(b.lower() for _, b, _, _ in s.tgates) == ["n1", "n11", "n15", "n9", "q"]
    assert {(n, p) for _, _, n, p in s.tgates} == {("clk", "nck")}


def test_inverters_sit_where_the_paper_says(cases):
    net = read_netlist((cases / "ldavpm.cdl").read_text())
    inverted = {(src, out) for src, out, inv in net.wires if inv == 1}
    assert ("N11", "N1") in inverted and ("N1", "N17") in inverted
    outer = {f"N{i}" for i in range(1, 12)}
    assert sum(out in outer for _, out in inverted) == 1      # outer square: one inverter
    assert sum(out not in outer for _, out in inverted) == 7  # inner square: seven


def test_resistors_carry_connectivity(cases):
    text = (cases / "ldavpm_extracted.spice").read_text()
    without = "\n".join(ln for ln in text.splitlines() if not ln.startswith("R"))
    with pytest.raises(LatchError):
        read_netlist(without)


def test_supply_names_can_be_overridden(cases):
    text = re.sub(r"\bVDD\b", "VPWR_CORE", (cases / "ldavpm.cdl").read_text())
    with pytest.raises(LatchError, match="no power net"):
        read_netlist(text)
    net = read_netlist(text, power=("vpwr_core",))
    assert len(net.latch.nodes) == 22


def test_vpwr_vgnd_are_known_supplies(cases):
    text = (cases / "ldavpm.cdl").read_text()
    text = re.sub(r"\bVSS\b", "VGND", re.sub(r"\bVDD\b", "VPWR", text))
    assert len(read_netlist(text).latch.nodes) == 22


def test_clock_gated_mce_must_conduct_in_hold_mode(cases):
    # Swapping the clocks inside the clock-gated MCE makes it fight the switch instead.
    text = (cases / "ldavpm.cdl").read_text()
    text = text.replace("Mp0 xp0 CLK", "Mp0 xp0 NCK").replace("Mn0 xn0 NCK", "Mn0 xn0 CLK")
    with pytest.raises(LatchError, match="neither an inverter nor a C-element"):
        read_netlist(text)


def test_top_selection(cases):
    text = (cases / "ldavpm.cdl").read_text()
    assert len(read_netlist(text, top="LDAVPM").latch.nodes) == 22
    with pytest.raises(LatchError, match="no subckt named"):
        read_netlist(text, top="nope")
    two_tops = text + "\n.SUBCKT spare A Y VDD VSS\nXI A Y VDD VSS / inv\n.ENDS\n"
    with pytest.raises(LatchError, match="several top-level subckts"):
        read_netlist(two_tops)


def test_empty_netlist(cases):
    with pytest.raises(LatchError, match="empty netlist"):
        read_netlist((cases / "empty.cdl").read_text())


def test_unknown_subckt(cases):
    text = (cases / "ldavpm.cdl").read_text().replace("/ inv", "/ inverter_x", 1)
    with pytest.raises(LatchError, match="unknown subckt 'inverter_x'"):
        read_netlist(text)


def test_inverters_only_are_no_latch(cases):
    text = (cases / "ldavpm.cdl").read_text()
    only_inv = "\n".join(ln for ln in text.splitlines() if not ln.startswith(("XMCE", "XTG")))
    with pytest.raises(LatchError, match="no C-elements"):
        read_netlist(only_inv, top="ldavpm")


def test_mce_input_from_a_non_storage_net(cases):
    text = (cases / "ldavpm.cdl").read_text().replace("XMCE3 N2 N14", "XMCE3 N2 D")
    with pytest.raises(LatchError, match="input traces to D"):
        read_netlist(text)


def test_netlist_mutants(cases, ldavpm):
    mce14 = read_netlist((cases / "ldavpm_mutant_mce14.cdl").read_text())
    inv3 = read_netlist((cases / "ldavpm_mutant_inv3.cdl").read_text())
    for net, mce, was, now in ((mce14, "N14", "N9", "N10"), (inv3, "N19", "N3", "N4")):
        assert not verify(net.latch, range(1, 5)).good
        ins = {net.latch.nodes[i] for i in net.latch.inputs[net.latch.index([mce])[0]]}
        assert now in ins and was not in ins
    # A bypassed inverter keeps the structure: Algorithm 1 passes, the polarity check does not.
    noinv = read_netlist((cases / "ldavpm_mutant_noinv17.cdl").read_text())
    assert same_latch(noinv.latch, ldavpm) and verify(noinv.latch, range(1, 5)).good
    assert "inverter is missing or extra" in noinv.polarity_error()
