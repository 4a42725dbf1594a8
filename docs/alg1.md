# Algorithm 1: MNU-recovery verification over the latch matrix

`enqlatch/alg1` reimplements Algorithm 1 of Yan et al., *LDAVPM: A Latch Design with
Algorithm-based Verification Protected against Multiple-Node-Upsets* (TCAD 2023, Section 2.3;
text in `/work/shared/references/000_26e28c8edb511e4a.txt`) with numpy and networkx.

| file | what |
|---|---|
| `enqlatch/alg1/model.py` | `Latch` (nodes + the two inputs of each C-element), matrix text I/O, isolated-node check, closure, loop search, batched `verify`, `ring_latch` generator |
| `enqlatch/alg1/netlist.py` | SPICE/CDL reader: transistors → inverters, C-elements, transmission gates → `Latch`; polarity check |
| `enqlatch/alg1/mutants.py` | every single-input rewiring of a latch and Algorithm 1's verdict on it |
| `enqlatch/alg1/__main__.py` | command line |
| `tests/cases/alg1/` | reconstructed matrix, CDL + extracted-style netlists, mutants, worked examples, bad inputs |

## The model

A node is the output of one 2-input Muller C-element (MCE). Inverters between an MCE output and
the next MCE input pass an error on at once, so the paper leaves them out of the model and so do
we. `Matrix[i][j] = 1` means node Ni feeds one input of the MCE whose output is Nj; every column
therefore has exactly two 1s.

Algorithm 1, as implemented:

1. *Loops / isolated nodes* (lines 1-3). A node lies on some feedback loop exactly when its strongly
   connected component has more than one node or it feeds itself, so the loops need not be listed
   (the 22-node latch has 1 983 simple cycles, a number that grows exponentially with the latch's
   size). A node on no loop ends the check:
   "not a good latch".
2. *Closure* (lines 6-15). Start from the flipped set; while some MCE outside the set has both
   inputs in it, add its output. `closure()` does it one set at a time in the algorithm's order.
3. *Kept error* (lines 16-20). The closure's sub-matrix holds a loop → the error is kept; the loop
   is reported. Unlike the paper's `break`, every offending set is reported.

`verify()` runs steps 2-3 on chunks of 65 536 flip sets at once as boolean numpy rows: the closure
is `x |= x[:, a] & x[:, b]` to a fixed point; the loop test peels nodes with no erroneous input
(`x &= x[:, a] | x[:, b]`) to a fixed point — a non-empty remainder is exactly a set that contains
a cycle, and walking back through surviving inputs yields one. A test checks the batched engine
against the one-set-at-a-time algorithm (networkx cycle test) on every set of 1-5 nodes.

## Reconstructing the latch matrix

### What is wrong with the printed Fig. 6

Reading the printed matrix by columns (inputs of each MCE):

| MCE | printed inputs | problem |
|---|---|---|
| 12 | N7, N12, N22 | three inputs, one of them its own output |
| 13 | N8 | one input |
| 16 | N15 | one input |
| 17 | N1, N11, N16 | three inputs |
| 18 | N17 | one input |
| 22 | N5, N6, N21 | three inputs |

It also contradicts both worked examples: closing {N1, N13, N14, N15} over the printed columns adds
N5 and N16 (the text gets N2, N3, N4 only), and closing {N3, N4, N8, N14, N18} adds N13 and misses
N9, N19, N20; the printed row 3 (N3 → MCE4, MCE20) lacks the edge N3 → N19 of the Fig. 8 loop.

### Evidence in the text

* Two squares of eleven MCEs each; "the output of an MCE in the outer square feeds a single input of
  an MCE in the inner square, and the output of an MCE in the inner square feeds a single input of
  the MCE in the outer square".
* Column 1: MCE1 = (N11 through an inverter, N12). Row 1: N1 feeds MCE2 and MCE17, MCE17 through an
  inverter. Fig. 7 text: MCE2 = (N1, N13), MCE3 = (N2, N14).
* Fig. 7: {N1, N13, N14, N15} closes to exactly {N1, N2, N3, N4, N13, N14, N15}, with no loop.
* Fig. 8: {N3, N4, N8, N14, N18} closes to {… , N9, N19, N20} with the loop
  N3 → N19 → N20 → N9 → N14 → N3.
* Transparent mode: the five switches write D onto N1, N9, N11, N13 (Q), N15, and N2, N14, N16 are
  then determined from those.
* Inverters: one in the outer square, seven in the inner square. MCE13 is clock-gated.
* The claim: every set of 1-4 flips recovers; some sets of 5 do not.

The printed matrix agrees with two rings, outer N1 → N2 → … → N11 → N1 and inner
N12 → N13 → … → N22 → N12 (row 12's self-entry is the ring edge N12 → N13 shifted by one), and with
inner node N(j+11) feeding outer MCE j for every j. What is left is the outer → inner map σ
(outer node Ni feeds inner MCE σ(i)), a bijection because of the "single input" sentence.
The text fixes σ(1) = 17 (row 1), σ(3) = 19 and σ(9) = 14 (Fig. 8 loop).

### Search over the rest

All 8! = 40 320 bijections for the other eight outer nodes were tried (one-off script using this
package, 27 s): 4 080 reproduce both worked examples (closures and the presence/absence of a loop);
**exactly one** of those also recovers from every set of 1-4 flips, the cyclic shift

    σ(i) = 12 + ((i + 4) mod 11):  N1→17 N2→18 N3→19 N4→20 N5→21 N6→22 N7→12 N8→13 N9→14 N10→15 N11→16

It agrees with the printed rows 1, 6, 7, 8, 9, 10, and the transparent-mode sentence follows from it
without being used: MCE14 = (N13, N9) and MCE16 = (N15, N11), both pairs written by switches.

### Inverters and polarity

Every MCE inverts, so with node polarities p (value = D xor p) a wire Ni → MCEj needs an inverter
when p(Ni) = p(Nj). With N1, N9, N11, N13, N15 at polarity 0 (written by D), the fewest inverters
over all choices of the free inner polarities is 8 = 1 + 7, matching the paper's count. Seven
placements reach 8; one of them has its seven non-outer inverters all in front of inner MCEs and
includes both inverters the text names (N11 → MCE1, N1 → MCE17). That is the one used.

### Result: the reconstructed connectivity

(`tests/cases/alg1/ldavpm.matrix`; `~` = through an inverter; **cg** = clock-gated MCE)

| node | MCE inputs | | node | MCE inputs |
|---|---|---|---|---|
| N1 | ~N11, N12 | | N12 | ~N22, N7 |
| N2 | N1, N13 | | N13 = Q (**cg**) | N12, N8 |
| N3 | N2, N14 | | N14 | N13, N9 |
| N4 | N3, N15 | | N15 | N14, N10 |
| N5 | N4, N16 | | N16 | N15, N11 |
| N6 | N5, N17 | | N17 | N16, ~N1 |
| N7 | N6, N18 | | N18 | N17, ~N2 |
| N8 | N7, N19 | | N19 | N18, ~N3 |
| N9 | N8, N20 | | N20 | N19, ~N4 |
| N10 | N9, N21 | | N21 | N20, ~N5 |
| N11 | N10, N22 | | N22 | N21, ~N6 |

Switches (nmos gate CLK, pmos gate NCK) connect D to N1, N9, N11, N13, N15. Against the printed
matrix, six entries move: row 2 19→18, row 3 20→19, row 4 21→20, row 5 22→21, row 11 17→16,
row 12 12→13. `ring_latch(11, 5)` generates the same matrix.

Only MCE13 is clock-gated, as the paper says; the switch-written N1, N9, N11, N15 are driven by
plain MCEs in `ldavpm.cdl`. Whether those should be clock-gated too (to avoid contention in
transparent mode) is a circuit decision for the schematic; the matrix does not change.

### Worked examples (tests/cases/alg1/worked_examples.json)

* Fig. 7, {N1, N13, N14, N15}: closure N1, N13, N14, N15, N2, N3, N4 — the same nodes in the same
  order as the text; no loop.
* Fig. 8, {N3, N4, N8, N14, N18}: closure {N3, N4, N8, N14, N18, N9, N19, N20}, same set; one sweep
  in node order adds N19, N20 and then N9 (the paper prints N9 first). The paper's loop
  N3 → N19 → N20 → N9 → N14 → N3 is a loop of the sub-matrix; `find_loop` returns another one of the
  same sub-matrix, N3 → N4 → N20 → N9 → N14 → N3.
* The example loop in Section 2.2 ("N1 → N11 → N12 → N1 → N2 → …") is garbled in the text and was not
  used.

Algorithm 1 on the reconstruction: no isolated node; 0 kept sets out of 22 / 231 / 1 540 / 7 315
sets of 1 / 2 / 3 / 4 flips; 1 606 of the 26 334 sets of 5 flips keep the error (the Fig. 8 set
among them), in line with the paper.

## Mutants: one C-element input tied to the wrong node

`single_rewirings` moves one input of one MCE to any other node, including the MCE's own output and
its other input: 22 MCEs × 2 inputs × 21 nodes = **924 mutants. All 924 are caught** with at most
4 flips (none by an isolated node; each keeps some flip set in a loop), so none is structurally
still fine:

| kind of rewiring | mutants | smallest kept set |
|---|---|---|
| input tied to the MCE's own output | 44 | 1 flip |
| input tied to another node | 88 | 2 flips |
| input tied to another node | 132 | 3 flips |
| input tied to another node | 616 | 4 flips |
| both inputs on the same node | 44 | 4 flips |

(`python -m enqlatch.alg1 mutants tests/cases/alg1/ldavpm.matrix`; test `test_mutants_cli.py`.)

Netlist mutants in `tests/cases/alg1/`: `ldavpm_mutant_mce14.cdl` (MCE14 reads N10 instead of N9)
and `ldavpm_mutant_inv3.cdl` (the inverter feeding MCE19 reads N4) are both rejected.
`ldavpm_mutant_noinv17.cdl` bypasses the inverter N1 → MCE17: the matrix is unchanged, so
Algorithm 1 cannot see it. The netlist reader therefore also checks polarity (every wire must
satisfy p(out) = p(src) xor inverters xor 1 for one assignment p); that check flags it, and
`verify` on a netlist fails on a polarity error.

## Netlist reader

Input: CDL `M<name> d g s b <model> W= L=` or extracted `X<name> d g s b <model> w= l= [as ad ps pd
m ng …]`; the model must end in `nmos`/`pmos` (e.g. `sg13_lv_nmos`). Also `.subckt/.ends`,
hierarchical `X` calls (flattened, CDL's `/` allowed), `+` continuations, `*` comments, any case.
`R` elements merge their two nets (union-find, the plainest name names the net), `C` and others
are ignored.

* Supplies by name: `VDD VPWR VCC` / `VSS VGND GND 0`, or `--vdd NAME --vss NAME`.
* Top: top-level devices if any, else `--top`, else the only subckt nobody instantiates.
* Parallel devices with the same type, gate and terminals are one (nf > 1 fingers).
* Transmission gate: one nmos and one pmos between the same two non-rail nets, different gates.
  Their nmos/pmos gates are the clock pair (CLK/NCK).
* Nets touching only one channel type, no gate, rail or port are stack-internal. For every other
  net the gate multisets of all channel paths to the rail (through internal nets only) are
  collected, so stack order and finger splits do not matter:
  pull-up = pull-down = {a} → inverter; = {a, b} → MCE; {a, b, CLK} / {a, b, NCK} → clock-gated MCE
  (the pmos clock must be the switches' nmos gate, so it conducts in hold mode). Anything else, or
  a device on no recognised path, is an error naming the net or devices.
* Matrix nodes are the MCE outputs; each MCE input is traced back through inverters to an MCE
  output (else an error). Names are reported as first spelled in the file.

## Command line

    python -m enqlatch.alg1 verify LATCH [--max-flips 4] [--json out.json] [--show 20]
    python -m enqlatch.alg1 check LATCH N1 N13 N14 N15     # closure and loop of one set
    python -m enqlatch.alg1 matrix NETLIST                 # print the matrix of a netlist
    python -m enqlatch.alg1 mutants LATCH [--max-flips 4] [--json out.json]
    python -m enqlatch.alg1 bench tests/cases/alg1/ldavpm.matrix

`LATCH` is a matrix file or a netlist (`.sp .spice .cir .cdl .net .ckt .spi`, or `--format`);
netlist options `--top`, `--vdd`, `--vss`. Exit status: 0 recovers, 1 an error is kept / isolated
node / polarity error, 2 bad input. `verify --json` writes for the SEU simulation:
`nodes`, `isolated`, `good_latch`, `summary` (per size: flips, tried, kept), `kept` (each with
`flipped`, `closure`, `loop`), and for netlists `polarity_error`.

Make: `make test-alg1`, `make bench-alg1` (fragment `mk/alg1.mk`).

## Benchmark (`make bench-alg1`, one core)

| latch | flip sizes | sets | kept | time | sets/s |
|---|---|---|---|---|---|
| LDAVPM, 22 nodes | 1-4 | 9 108 | 0 | 0.008 s | ~1.1 M |
| LDAVPM, 22 nodes | 1-5 | 35 442 | 1 606 | 0.08 s | ~430 k |
| `ring_latch(32, 14)`, 64 nodes | 1-4 | 679 120 | 0 | 1.23 s | ~550 k |

The 1-5 run spends most of its time describing the 1 606 kept sets (closure order and loop each).
The synthetic latch is the LDAVPM topology with two rings of 32 (outer → inner shift 14; of shifts 1-16,
1-4 and 16 keep some sets of at most 4 flips, 5-15 none).
