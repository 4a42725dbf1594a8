# Algorithm 1 (MNU-recovery verification, enqlatch/alg1): tests and benchmark.
# Included by the top Makefile, which defines PY and VENV_STAMP.
ALG1_MATRIX := tests/cases/alg1/ldavpm.matrix

.PHONY: test-alg1 bench-alg1 alg1-latch

test-alg1: $(VENV_STAMP)
	$(PY) -m pytest -q tests/alg1

bench-alg1: $(VENV_STAMP)
	$(PY) -m enqlatch.alg1 bench $(ALG1_MATRIX)

# The latch's hand schematic and its extracted netlist must both recover from every 1..4 flip.
ALG1_LATCH := enq_ldavpm_1
alg1-latch: $(VENV_STAMP) $(BUILD)/pex/$(ALG1_LATCH).spice
	@for n in cells/ldavpm/$(ALG1_LATCH).cdl $(BUILD)/pex/$(ALG1_LATCH).spice; do \
	  $(PY) -m enqlatch.alg1 verify --format spice --top $(ALG1_LATCH) --max-flips 4 $$n > $(BUILD)/alg1-$$(basename $$n).txt; \
	  grep -q "recovers from every set tried" $(BUILD)/alg1-$$(basename $$n).txt \
	    || { cat $(BUILD)/alg1-$$(basename $$n).txt; echo "Algorithm 1 FAILS on $$n"; exit 1; }; \
	  echo "Algorithm 1: $$n recovers from every set of 1..4 flips"; done
