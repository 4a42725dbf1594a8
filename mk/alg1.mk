# Algorithm 1 (MNU-recovery verification, enqlatch/alg1): tests and benchmark.
# Included by the top Makefile, which defines PY and VENV_STAMP.
ALG1_MATRIX := tests/cases/alg1/ldavpm.matrix

.PHONY: test-alg1 bench-alg1

test-alg1: $(VENV_STAMP)
	$(PY) -m pytest -q tests/alg1

bench-alg1: $(VENV_STAMP)
	$(PY) -m enqlatch.alg1 bench $(ALG1_MATRIX)
