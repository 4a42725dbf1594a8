# Work in progress, not yet in the build

`sequential-characterization.patch` (apply with `git apply wip/sequential-characterization.patch`):
characterization and functional simulation of the state-holding cells (C-elements with a
statetable, the clock-gated C-element as three_state, latches with `latch` groups, setup/hold,
min pulse width), extraction of the kit's sg13g2_dlhq_1 for measurement, `make compare`.
Kept out of `make test` because, measured on the extracted netlists:
- enq_ldavpm_1 fails its functional simulation at slow (GATE falls with D = Q = 1: Q = 0.82 V,
  threshold 0.864 V) and its slow setup search finds no pass/fail point in [-1, 2] ns;
- enq_mce2_1/2 hold a floating 0 (A = 1, B = 0) for 0.56-1.0 us at slow, below the 1 us limit;
- `make liberty` with these cells took 35 min on 8 cores (one latch arc deck 520-595 s).
These are cell findings to fix (latch write strength / sizes, C-element hold), not checks to relax.
Once applied, `make liberty` regenerates lib/*.lib with the new cells.
