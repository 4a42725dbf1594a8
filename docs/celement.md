# Muller C-elements (cells/celem)

The 2-input Muller C-elements (MCE) of the LDAVPM latch paper, Fig. 2: (a) the plain MCE,
(b) the clock-gated MCE used for MCE13, the element that drives Q.

| cell | function | pins | size | area |
|---|---|---|---|---|
| enq_mce2_1 | Y = !A when A == B, else Y holds | A B Y VDD VSS | 4 sites, 1.92 x 7.56 um | 14.52 um2 |
| enq_mce2_2 | same, twice the drive | A B Y VDD VSS | 8 sites, 3.84 x 7.56 um | 29.03 um2 |
| enq_mce2g_1 | same while GATE = 0 and GATE_N = 1; Y high-impedance while GATE = 1 and GATE_N = 0 | A B GATE GATE_N Y VDD VSS | 5 sites, 2.40 x 7.56 um | 18.14 um2 |

Schematics: `cells/celem/<cell>.cdl`; models: `cells/celem/celem.v`; layout: `cells/celem/cell.py`
with the stack blocks `series_stack`, `gate_pad`, `gap_row_y`, `stack_output` of `enqlatch/blocks.py`.

## Circuit

As in the paper's Fig. 2a: PMOS A and B in series from VDD to Y, NMOS A and B in series from Y
to VSS. **No keeper**: the paper's MCE has none ("its output can temporarily have the previous
correct value due to parasitic capacitance"), so while A != B the output node floats and holds
by its charge (dynamic hold). In the paper's latch the MCEs are wired in redundant feedback loops,
so their inputs differ only transiently (an upset, or the MCE13 high-impedance state the paper
discusses).

The clock-gated cell (Fig. 2b) adds one device to each stack: PMOS gated by GATE, NMOS gated by
GATE_N, each next to Y (stack order rail-A-B-clock-Y), so that a gated-off cell shows Y only
the drains of the clock devices, not the stack's internal nodes (less load and no charge sharing
for the transmission gate that writes Y in transparent mode).

### Clock pins: GATE and GATE_N

The kit names a latch's enable GATE (sg13g2_dlhq: transparent while GATE = 1) and an active-low
enable GATE_N; CLK is for flip-flops. This cell is a latch part, so it takes the latch names: it
drives Y exactly while the latch holds, i.e. while GATE = 0 and GATE_N = 1. The paper's CLK is
our GATE, its NCK our GATE_N. Both phases are inputs, not one derived inside: the latch needs
both phases anyway for its five transmission gates, and an inverter inside the cell would make
its own skewed copy of GATE_N, so the MCE could start driving Q while the transmission gate is
still on (contention), and it would cost two more devices per cell.

## Sizes, and why

- Every series device is as wide as enq_inv_1's: NMOS 0.74 um, PMOS 1.12 um, L = 0.13 um.
  A stack of two devices of width W has roughly the drive of one device of W/2, so two stacks in
  parallel have enq_inv_1's ideal drive. The template allows at most 0.80 / 1.12 um per finger
  in a half (room for the gate pads between NMOS and PMOS), and the cell is double height anyway,
  so the second stack is the upper half's mirror copy: no extra width for the x1 drive.
- enq_mce2_2: four stacks (two per half, mirrored about Y so that each pair shares the Y track).
- enq_mce2g_1: stacks of three, two in parallel: about 2/3 of enq_inv_1's ideal drive. It drives
  only Q's own node in hold and restores it after an upset; Q is written by the transmission gate
  in transparent mode, so its drive is not on the latch's D -> Q path. Full x1 would need a third
  stack, i.e. a wider cell.
- Hold node: Y carries the drains of 2 (x1, gated) or 4 (x2) NMOS and PMOS devices plus the
  load (not extracted yet). No keeper means nothing fights the stacks when they
  switch, and nothing restores Y against leakage when A != B.

Measured on the schematics (ngspice, kit models, 5 fF load, 20 ps input edges, A and B switching
together; no layout parasitics; A rise -> Y fall / A fall -> Y rise):

| corner | enq_inv_1 | enq_mce2_1 | enq_mce2_2 | enq_mce2g_1 (GATE = 0) |
|---|---|---|---|---|
| tt 1.2 V 25 C | 25 / 29 ps | 38 / 47 ps | 32 / 39 ps | 73 / 95 ps |
| tt 1.2 V 125 C | | 41 / 49 ps | | 80 / 99 ps |
| ff 1.2 V 25 C | | 33 / 39 ps | | 64 / 77 ps |

So a stack of two is about 1.6x slower than the inverter it was sized against (its internal
node, and the stacked device's body effect), not 1x: the "x1" and "x2" names give the number of
parallel stacks, not equal delay to enq_inv_1 / enq_inv_2. Dynamic hold of enq_mce2_1 (Y = 1, then
A rises with B = 0, 5 fF): Y is still 1.12-1.16 V after 20 us at tt and ff, 25 C and 125 C.
Full characterisation (Liberty) is to be added with the library's characterisation flow.

## Layout

- Lower half: one stack (x1) or two (x2) per device type, fingers aligned so each input's gate
  poly runs straight from the NMOS through the PMOS; the PMOS fingers continue across the VDD
  rail (poly, which may cross it) into the upper half's copy. The clock finger of enq_mce2g_1 is
  split: its NMOS part ends on the GATE_N pad in the lower gap, its PMOS part (both halves) on the
  GATE pad in the upper gap; the two NMOS clock fingers are joined by a poly line right of the
  diffusions, which crosses the VDD rail beside Y's Metal2.
- Pins on Metal1, each 0.30 um tall or more and containing a full 0.20 um Metal2 track:
  enq_mce2_1 A 0.48, B 0.96, Y 1.44; enq_mce2_2 A 0.96, B 1.44, Y 1.92;
  enq_mce2g_1 A 0.48, B 0.96, GATE_N 1.44, Y 1.92 (all in the lower gap), GATE 0.48-1.44 (a bar in
  the upper gap, so GATE has tracks besides GATE_N's).
- Y: Metal1 from the lower NMOS to the lower PMOS through the lower gap (the pin); the upper
  half's Y columns are reached by a **Metal2** on Y's own track (Via1 on the lower PMOS, upper
  PMOS and upper NMOS Y plates), from about y = 2.7 to 6.7 um. It is on no other pin's track;
  in the LEF it is an obstruction on Y's track, so a router reaches Y's pin on Metal2 from below
  the cell. In enq_mce2_2 the upper gap carries the A bar (Metal1, joining both A fingers) over
  the B bar (poly), which is why Y may not cross that gap in Metal1.
- Upper half devices are placed at their mirrored positions directly (the Magic devices are
  symmetric), not through CellLayout.transformed().
- DRC (kit, in context between taps and in the abutment array) and LVS (kit, against the .cdl)
  are clean; see build/reports/.

Not made: a non-inverting variant (C-element + output inverter), left for when a user needs one.

## Measured (extracted netlists, `make sim` / `make liberty`)

Magic C extraction of the layouts (docs/characterization.md), kit models; typ = mos_tt 1.20 V 25 C,
slow = mos_ss 1.08 V 125 C. Functional simulation against `celem.v` (every vector and transition;
the gated cell with a weak driver on Y for its high-Z states): all three cells PASS at typ and slow.

### Dynamic hold: how long a floating Y keeps its value

The inputs disagree, Y unloaded (its extracted node only), sampled 4 times per decade up to 1 ms
(`enqlatch.char.funcsim.hold_test`). "Kept" = above 80 % / below 20 % of VDD. Leakage = the
current out of (Y = 1) or into (Y = 0) the node when it is held at its rail by a source, i.e. what
discharges it. The limit, set before measuring: kept for at least 1 us at slow.

| cell | corner | Y=1, A=0 B=1 | Y=1, A=1 B=0 | Y=0, A=0 B=1 | Y=0, A=1 B=0 |
|---|---|---|---|---|---|
| enq_mce2_1 | typ | > 1 ms (1.124 V at 1 ms); 28.5 pA | 100-178 us; 67.8 pA | 17.8-31.6 us; 132.5 pA | 10-17.8 us; 76.6 pA |
| enq_mce2_1 | slow | > 1 ms (1.038 V at 1 ms); 211 pA | > 1 ms (1.037 V); 246 pA | 1.78-3.16 us; 880 pA | **0.56-1.0 us**; 1153 pA |
| enq_mce2_2 | typ | > 1 ms; 57.1 pA | 100-178 us; 135.5 pA | 17.8-31.6 us; 265.1 pA | 10-17.8 us; 153.2 pA |
| enq_mce2_2 | slow | > 1 ms; 423 pA | > 1 ms; 492 pA | 1.78-3.16 us; 1761 pA | **0.56-1.0 us**; 2306 pA |

Droop over the first microsecond (from the value 10 ns after the input edge, which the edge has
coupled beyond the rail by up to 0.13 V at typ): enq_mce2_1 slow 105-136 mV for Y = 1, 126 and
273 mV for Y = 0; typ 60-113 mV. At slow a floating Y settles near 1.04 V whatever it held (the
PMOS leakage wins at 125 C), so a held 1 is never lost and a held 0 is lost after 0.56-1.0 us
with A = 1, B = 0 (A's NMOS on, B's off: the node sees the B NMOS off-current to the internal node
and both PMOS stacks' leakage). **This fails the 1 us limit at slow** (both drives; x2 has twice
the node and twice the leakage, so the same time). Without a keeper the cell is fine for inputs
that disagree for a few hundred ns at 125 C, not for a microsecond.

### Delay and input capacitance

Direct simulation of the extracted netlist at input slew 0.1 ns (20-80 %), 5 fF on Y
(`characterize_seq` at that one point; arcs as in the Liberty: A->Y with B switching it, i.e. A
rises with B = 1, falls with B = 0; the gated cell with GATE = 0, GATE_N = 1). Capacitance at
(0.1 ns, 10 fF), mean of rise and fall, from the arc edges (output switching); GATE/GATE_N with Y
not switching.

| cell | corner | A->Y rise / fall ps | B->Y rise / fall ps | enable ps | C(A) / C(B) fF | C(GATE) / C(GATE_N) fF |
|---|---|---|---|---|---|---|
| enq_mce2_1 | typ | 73.7 / 67.5 | 84.3 / 74.9 | | 6.90 / 8.39 | |
| enq_mce2_1 | slow | 102.1 / 93.0 | 111.5 / 98.3 | | 6.56 / 8.04 | |
| enq_mce2_2 | typ | 64.0 / 59.9 | 75.3 / 67.6 | | 14.56 / 16.76 | |
| enq_mce2_2 | slow | 89.3 / 83.0 | 98.4 / 88.5 | | 13.86 / 16.07 | |
| enq_mce2g_1 | typ | 117.9 / 99.9 | 130.6 / 108.3 | GATE->Y rise 107.8, GATE_N->Y fall 92.6 | 6.88 / 7.85 | 3.68 / 2.36 |
| enq_mce2g_1 | slow | 171.0 / 145.2 | 186.5 / 154.7 | GATE->Y rise 152.6, GATE_N->Y fall 130.2 | 6.53 / 7.52 | 3.48 / 2.33 |

B (the input next to Y) is 8-14 % slower than A at this point; the x2 cell is 11-13 % faster
than x1 at 5 fF. Not comparable with the schematic table above (20 ps edges, both inputs switching
together, no parasitics).
