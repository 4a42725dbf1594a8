"""enq_ldavpm_1: the MNU-recoverable latch of Yan et al. (LDAVPM, TCAD 2023), re-sized for SG13G2.

Two interlocked rings of eleven 2-input C-elements (outer N1..N11 in the lower half of the cell,
inner N12..N22 in the upper half), eight inverters, a clock-gated C-element at Q (N13) and five
transmission gates from D onto N1, N9, N11, N13, N15. Connectivity: docs/alg1.md (the
reconstruction of the paper's Fig. 6). GATE high = transparent; the inverted clock is made inside.

Blocks, their arrangement in the two halves and the routing: enqlatch.routed.
"""
from enqlatch.cells import Cell
from enqlatch.routed import build_routed

# Sizes (um). C-element stacks: two series devices, so 1.5x the inverter's PMOS/NMOS ratio
# keeps rise and fall alike; the TGs are single devices as wide as a stack device, about twice
# a stack's strength, so D overwrites a C-element that still drives the old value.
MCE = (0.50, 0.75)
MCEG = (0.64, 1.12)   # Q: three in series and the output load
TG = (0.50, 0.75)
INV = (0.42, 0.64)
CLK = (0.60, 0.90)    # drives five TGs and the gated C-element


def node(i):
    """Net name of node Ni; N13 is the latch output Q."""
    return "Q" if i == 13 else f"N{i}"


def mce_inputs(i):
    """The two inputs of C-element i (docs/alg1.md): outer j = (N(j-1) or ~N11, N(j+11));
    inner k = (N(k-1) or ~N22, N(k-5)) for k <= 16, (N(k-1), ~N(k-16)) for k >= 17."""
    if i <= 11:
        return ("N11B" if i == 1 else node(i - 1)), node(i + 11)
    first = "N22B" if i == 12 else node(i - 1)
    return first, (node(i - 5) if i <= 16 else f"N{i - 16}B")


def c_element(i, row):
    a, b = mce_inputs(i)
    if i == 13:
        return ("gated_mce", a, b, node(i), "GATE", "GATE_N", *MCEG)
    return ("mce", a, b, node(i), row, *MCE)


def tg(i):
    return ("tg", "D", node(i), "GATE", "GATE_N", *TG)


def inverter(j):
    return ("inv", node(j), f"N{j}B", 1 - j % 2, *INV)


CLOCK_INVERTER = ("inv", "GATE", "GATE_N", 0, *CLK)
SITES = 95


def build(cl):
    """Outer ring, its inverters and three switches start in the lower half, the inner ring in
    the upper half; the arrangement then moves blocks between and within the halves. The clock
    inverter stays first, beside the GATE pin."""
    lower = [CLOCK_INVERTER] + [c_element(j, j % 2) for j in range(1, 12)] + \
            [inverter(j) for j in (1, 2, 3, 4, 5, 6, 11)] + [tg(1), tg(9), tg(11)]
    upper = [c_element(k, k % 2) for k in range(12, 23)] + [inverter(22), tg(13), tg(15)]
    build_routed(cl, lower, upper, pins=("D", "GATE", "Q"), fixed_first=[CLOCK_INVERTER])


CELLS = [Cell("enq_ldavpm_1", "ldavpm", SITES,
              {"D": "input", "GATE": "input", "Q": "output", "VDD": "inout", "VSS": "inout"},
              build, needs_taps=False,
              doc="MNU-recoverable latch (LDAVPM), positive level (GATE high = transparent)",
              kit_equivalent="sg13g2_dlhq_1")]
