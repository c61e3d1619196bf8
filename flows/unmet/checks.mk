# The one list of figures not yet met (flows/unmet/unmet.py; targets in docs/targets.tsv):
# reports/unmet.md equals the list regenerated from this run's own measurement of the cells as drawn
# (every figure is read from the run folder: the reports make test rebuilds and compares with the
# committed ones -- spare-vs-kit, redundancy, diode, char --, the re-measured chosen decaps
# (decap-chosen.md) and the sign-off's tie levels; so it runs after the sign-off and char-docs-equal),
# and `make test` prints the regenerated list at its end (tests/summary.py --unmet).
# Damaged copies that must FAIL (exit 1, the diff names the row): a row deleted, a measured value
# flipped to met, a gate's rise/fall edited into the balanced range, a limit loosened. Inputs taken
# away must be refused as an ERROR (exit 2, naming the input; never a catch): a column renamed, a
# report or the whole run folder missing.
# After a report changes: $(PYTHON_EXE) flows/unmet/unmet.py write reports/unmet.md --build build
UNMET_FAULTS := row-deleted value-flipped balance-edited limit-loosened
UNMET_ERRORS := column-renamed report-missing build-missing
POST_SIGNOFF_TARGETS += unmet
.PHONY: unmet
unmet: char-docs-equal
	@$(call record,unmet-boundaries,$(PYTHON_EXE) tests/cases/unmet/test_unmet.py,^UNMET-UNIT-COMPLETE)
	@$(call record,unmet-list-equal,$(PYTHON_EXE) flows/unmet/unmet.py check reports/unmet.md --build $(BUILD) --out $(REPORTS)/unmet.md,^UNMET-CHECK-COMPLETE$$)
	@for k in $(UNMET_FAULTS); do $(call record,fault-unmet-$$k-caught,$(PYTHON_EXE) flows/unmet/unmet.py damaged $$k $(BUILD)/unmet-damaged/$$k --build $(BUILD),^UNMET-DAMAGED-COMPLETE 1 of 1 judged as planted \($$k: FAIL\)); done
	@for k in $(UNMET_ERRORS); do $(call record,unmet-$$k-is-error,$(PYTHON_EXE) flows/unmet/unmet.py damaged $$k $(BUILD)/unmet-damaged/$$k --build $(BUILD),^UNMET-DAMAGED-COMPLETE 1 of 1 judged as planted \($$k: ERROR\)); done
