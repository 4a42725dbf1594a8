# SEU proof (enqlatch/seu, docs/seu.md). Included by the top Makefile (PY, VENV_STAMP, BUILD, CELLS).
# ngspice runs take the flock slots of enqlatch.char.spice (<= nproc/2 at once, machine-wide).
SEU_CELLS := enq_ldavpm_1 enq_dice_1 enq_tmr_1
.PHONY: seu-test seu-full seu-report seu-spacing seu-reproduce seu-qcrit

seu-test: $(VENV_STAMP) $(BUILD)/pex/enq_ldavpm_1.spice
	ENQ_BUILD=$(BUILD) $(PY) -m enqlatch.seu test
	$(PY) -m pytest -q tests/seu

# >= 20 of Algorithm 1's kept 5-node sets at 75 fC per node, wrong nodes at the end vs its closure.
seu-reproduce: $(VENV_STAMP) $(BUILD)/pex/enq_ldavpm_1.spice
	ENQ_BUILD=$(BUILD) $(PY) -m enqlatch.seu reproduce

# Critical charge at typical (SEU_QCRIT_CORNERS="typ slow" for both corners).
SEU_QCRIT_CORNERS ?= typ
seu-qcrit: $(VENV_STAMP) $(SEU_CELLS:%=$(BUILD)/pex/%.spice)
	ENQ_BUILD=$(BUILD) $(PY) -m enqlatch.seu qcrit --corners $(SEU_QCRIT_CORNERS)

seu-spacing: $(VENV_STAMP) $(SEU_CELLS:%=$(BUILD)/gds/%.gds)
	ENQ_BUILD=$(BUILD) $(PY) -m enqlatch.seu spacing

seu-full: $(VENV_STAMP) $(SEU_CELLS:%=$(BUILD)/pex/%.spice) $(SEU_CELLS:%=$(BUILD)/gds/%.gds)
	ENQ_BUILD=$(BUILD) $(PY) -m enqlatch.seu full
	$(MAKE) --no-print-directory seu-report

seu-report: $(VENV_STAMP)
	ENQ_BUILD=$(BUILD) $(PY) -m enqlatch.seu report
