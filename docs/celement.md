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
