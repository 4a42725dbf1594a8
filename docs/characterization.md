# Extraction, simulation against Verilog, and Liberty characterization

Code: `enqlatch/extract.py`, `enqlatch/char/`; make targets in `mk/char.mk`; tests in `tests/char/`.
Outputs: `build/pex/<cell>.spice`, `build/sim/<corner>/<cell>.txt`, `build/char/<corner>/<cell>.json`,
`build/liberty/*.lib` (regenerated) and the committed `lib/enqlatch_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib`.

| target | what |
|---|---|
| `make pex` | Magic extraction of every registry cell |
| `make sim` | extracted netlist vs Verilog model (logic cells), DC tests (tie/fill/tap/decap), at typ and slow |
| `make liberty` | characterize all three corners and copy the Liberty files to `lib/` (commit them) |
| `make check-liberty` | regenerated == committed (byte for byte), OpenSTA reads each with no warning, yosys maps onto it |
| `make resim` | one arc of each logic cell re-simulated off the grid, within 10 % of the committed table |
| `make char-figures` | the closing-note figures below |
| `make bench-char` | our characterizer vs lctime on one cell (`BENCH_CELL=enq_inv_1`) |
| `make test-char` | sim + check-liberty + resim + char-figures + `pytest tests/char` |

After any layout or schematic change of a cell, run `make liberty` and commit `lib/*.lib`:
`check-liberty` fails otherwise, by design.

## Extraction: Magic, C only

`magic` 8.3.629 with the kit's `ihp-sg13g2.magicrc`: `extract all; ext2spice lvs; ext2spice cthresh 0`.
Why Magic C rather than klayout-pex or Magic RC:

* It is already on every machine that runs the flow, and takes 0.4 s a cell. klayout-pex needs
  a second Python (3.12) and venv just for it.
* The cells are at most a few um of Metal1/GatPoly per net; the wire resistance is tens of ohms,
  so wire RC time constants are well under 1 ps next to the 15-2000 ps delays. The kit's
  measurements on a latch (toolchain notes) put Magic RC 5 % *below* Magic C, so C only is the
  pessimistic choice of the two.
* Magic before 8.3.679 is said to double-count sidewall capacitance with this tech (klayout-pex's
  warning). That also errs on the slow side; the pre/post figures below show its size.

Two things the recipe must do, both found on these cells:

1. **Flatten first.** The device generator puts each transistor in its own subcell, while the
   template draws NWell and pSD in the top cell. Extracted hierarchically, Magic typed every PMOS
   as `sg13_lv_nmos` (its pfet rule needs Activ, GatPoly, pSD and NWell in one cell). The GDS is
   flattened with klayout.db before Magic reads it.
2. **Wells and substrate.** Cells are tapless; in a row enq_tap ties the NWell to VDD and the
   substrate to VSS. So Magic's NWell nodes (`w_*`) become VDD and its substrate node `sub` VSS;
   the coupling to them turns into capacitance to the rails.

The netlist is written canonically (devices sorted, parallel capacitors merged, fixed order):
Magic's own line order changes from run to run, and that alone changed ngspice's results in the
fifth digit, which broke the byte-for-byte Liberty comparison. Every extraction is checked against
the hand schematic (device count, type, W, L, with the schematic's own subckts expanded), which
catches lost wells, typed-wrong devices and merged nets before any simulation.

## Simulation against the Verilog model (`make sim`)

Each logic cell's inputs walk an Eulerian circuit of the complete directed graph on all input
vectors: every vector and every transition between two different vectors occurs (1 input: 3
vectors; 2 inputs: 13; 3 inputs: 57). 2 ns per vector, 50 ps edges, 10 fF on every output,
sampled 0.1 ns before the next edge (above 80 % VDD is 1, below 20 % is 0, otherwise X). The same
vectors run in Icarus Verilog on the family's `.v` model; the sample lists must be equal. Corners:
typ (mos_tt, 1.20 V, 25 C) and slow (mos_ss, 1.08 V, 125 C). A test swaps the inverter model for a
buffer and checks that the comparison fails.

DC tests for the cells without logic, limits fixed before measuring:

| cell | test | limit | typ | slow |
|---|---|---|---|---|
| enq_tiehi | L_HI unloaded; sinking 10 uA to VSS | 1 mV; 10 % VDD from VDD | 1.2000 V; 1.1745 V | 1.0800 V; 1.0420 V |
| enq_tielo | L_LO unloaded; sourcing 10 uA from VDD | 1 mV; 10 % VDD from VSS | 0.0000 V; 14.9 mV | 0.0000 V; 23.7 mV |
| enq_decap_5 | static VDD current | 5 nA | 31 pA | 8.4 pA |
| enq_fill_1/2/4, enq_tap | static VDD current | 1 pA | 0 | 0 |

## Characterization (`make liberty`)

One ngspice run per cell and corner. Every (arc, slew, load) point is its own instance of the cell
in one deck, with its own supply source (for its energy), its own input ramp and load; one
transient measures all 49 points of an arc plus one static instance per input state for leakage.
The input rises and then falls; each edge has a settle window sized for the slowest point, and
an output not within 2 % of its rail at the end of the window is an error, not a number.

* Grid (7 x 7, covering the kit's 0.0186-2.5074 ns and 0.001-0.3 pF):
  slew 0.01 0.04 0.1 0.25 0.6 1.3 2.6 ns (20-80 %), load 0.0005 0.003 0.01 0.03 0.08 0.16 0.32 pF.
* Delay 50 % -> 50 %; transition 20-80 % reported as is (`slew_derate_from_library : 1`);
  linear input ramps (0-100 % = slew / 0.6).
* Internal energy (pJ) = VDD x supply charge over the edge's window - leakage x window, minus
  C_load x VDD^2 for an output rise (what STA books as switching power). Fall values can be
  slightly negative: the input's charge through the gate-drain capacitance flows into VDD.
* Input capacitance = input-source charge over an edge / VDD at (0.1 ns, 10 fF), rise and fall.
* Leakage per input state = VDD x static supply current (pW, 0.001 pW resolution);
  `cell_leakage_power` is the mean over the states.
* Corners: typ mos_tt 1.20 V 25 C; slow mos_ss 1.08 V 125 C; fast mos_ff 1.32 V -40 C.
* Solver settings: `.options reltol=1e-4 chgtol=1e-16`, max step 50 ps. Every table entry of
  enq_inv_1 (typ) and enq_inv_4 (slow) was within 2 % of a run with a 2 ps maximum step, at 1/4 to
  1/9 of its time. Without the tighter `chgtol` (nodes hold a few fC), 50 ps steps gave transitions
  up to 14 % off.

Concurrency: every ngspice run holds one of max(1, nproc/2) slots (an `flock`ed file under
`build/.ngspice-slots`, override with `ENQ_NGSPICE_SLOTS`), so any `make -j` is safe.

Arcs are data (`enqlatch/char/logic.py`, `Arc(kind, related, pin, sense, side)`), derived from the
registry's Liberty function: for each output and input, the first side-input assignment that
sensitizes it. Only `combinational` is implemented. The C-elements and latches will add kinds
(enable-to-output edges, setup/hold constraints, minimum pulse width, three-state enable/disable);
cells that need them are listed as `CHAR_SKIPPED` by `python -m enqlatch.char cells`, and
`make sim`/`make liberty` name them ("NOT characterized ...") rather than skip them silently.

## Checks

* `check-liberty`: each regenerated Liberty file equals the committed one byte for byte; OpenSTA
  `read_liberty` prints no warning or error (checked to catch a bad related_pin); yosys
  `synth; abc -liberty; hilomap` maps a small design onto enq_inv_* / enq_tiehi / enq_tielo
  with no yosys-internal cell left.
* `resim`: the first arc of each logic cell, at slew 0.158 ns and load 17.3 fF (geometric
  midpoints of the middle grid intervals), all three corners, delay and transition of both edges,
  against the committed table's bilinear interpolation: limit 10 %. Measured: largest difference
  7.2 % (enq_inv_*, fast, fall transition); typ up to 6.0 %.

## Figures (this machine, 8 cores)

Delay at input slew 0.1 ns, load 5 fF, typ (`make char-figures`), ps:

| cell | edge | our Liberty | kit Liberty | schematic sim | extracted sim | extracted / schematic |
|---|---|---|---|---|---|---|
| enq_inv_1 | rise | 62.8 | 56.1 (sg13g2_inv_1) | 61.7 | 64.2 | 1.040 |
| enq_inv_1 | fall | 59.5 | 54.3 (sg13g2_inv_1) | 58.2 | 60.3 | 1.037 |
| enq_buf_1 | rise | 102.0 | 95.7 (sg13g2_buf_1) | 93.4 | 102.2 | 1.094 |
| enq_buf_1 | fall | 106.0 | 96.5 (sg13g2_buf_1) | 96.8 | 106.4 | 1.100 |

"Our Liberty" is interpolated (5 fF is not on our grid), "extracted sim" is a direct simulation at
the point; they differ by 2 %. Our cells are 6-11 % slower than the kit's at this point; the
extracted netlist adds 4 % (inverter) to 10 % (buffer, whose internal node carries the
extracted wiring) over the schematic.

Times (`rm -rf build/pex build/char build/sim build/resim build/liberty`, then `make test-char`):

| | wall |
|---|---|
| 8 cores, `make -j8 test-char` (13 cells, 4 ngspice slots) | 28-37 s |
| 2 cores (`taskset -c 0,1`, `make -j2`, `ENQ_NGSPICE_SLOTS=1`) | 94-115 s |
| `make -j8 liberty` alone | 26-31 s |
| one cell and corner (enq_inv_1 typ, 49 points, one run) | 1.3 s |
| enq_maj3_1 (3 arcs, 147 points + 8 states, one run), typ, alone | 43 s (about 2 CPUs) |
| 8 cores, `make -j8 test-char` with enq_maj3_1 added (14 cells, full re-characterization) | 157 s |

bench-char: lctime could not be installed: PyPI answered 403 for `lctime` on this machine, so no
ratio or delay difference was measured. `make bench-char` characterizes the cell with ours, prints
its time (enq_inv_1 typ: 1.3 s), then stops with an error naming the failed install.
