# Antenna diodes (flows/diode): reverse leakage, forward conduction at 1 mA and DIODE pin
# capacitance at tt/ss on the Magic-extracted library cells (flows/diode/diode.py states the
# limits; one ngspice run per corner per profile, the kit's diode_2 measured alongside), plus
# damaged copies that must fail (flows/diode/damage.py): the diode marker removed (nodiode) and
# the diode contacts removed (nocontact).
# `make diode-report` rewrites reports/diode.md from the measured tables; `make test` rebuilds it from
# its own run's tables into $(REPORTS)/diode.md and compares it with the committed one
# (diode-report-equal); a copy with one reverse current edited is caught.
.PHONY: diode diode-report
TEST_TARGETS += diode
DIODE_FAULTS = nodiode nocontact
# the first measured row's reverse current with a 9 put before it (a sed script with a comma lives in
# a variable: make's $(call) splits on commas)
DIODE_REPORT_DAMAGE := 0,/^| wicktap__diode_1 | relaxed | tt | \([0-9]\)/s//| wicktap__diode_1 | relaxed | tt | 9\1/
diode: library kit-pex
	@mkdir -p $(BUILD)/reports
	@for p in $(PROFILES); do $(call record,diode-dc-cap-$$p,$(PYTHON_EXE) flows/diode/diode.py check $(BUILD)/$$p/wicktap.gds $(BUILD)/$$p/cells.txt $(BUILD)/diode/$$p $(BUILD)/reports/diode $$p --kit-pex $(KIT_PEX) --table $(BUILD)/diode/$$p.tsv,^CHECK-COMPLETE spice/diode/); done
	@$(call record,diode-report-equal,$(PYTHON_EXE) flows/diode/report.py $(foreach p,$(PROFILES),$(BUILD)/diode/$(p).tsv) > $(REPORTS)/diode.md && tests/same.sh reports/diode.md $(REPORTS)/diode.md,^SAME-COMPLETE)
	@$(call record,fault-diode-report-edited-caught,sed '$(DIODE_REPORT_DAMAGE)' reports/diode.md > $(REPORTS)/diode-damaged.md && ! cmp -s reports/diode.md $(REPORTS)/diode-damaged.md && tests/expect-fail.sh 'diode-damaged.md .* differ' -- tests/same.sh $(REPORTS)/diode-damaged.md $(REPORTS)/diode.md,^CAUGHT)
	@for k in $(DIODE_FAULTS); do $(call record,fault-diode-$$k-caught,$(PYTHON_EXE) flows/diode/damage.py $(BUILD)/minimum/wicktap.gds $(BUILD)/diode/dmg-$$k.gds $$k __diode_ && $(PYTHON_EXE) flows/diode/diode.py check $(BUILD)/diode/dmg-$$k.gds $(BUILD)/minimum/cells.txt $(BUILD)/diode/dmg-$$k $(BUILD)/reports/diode minimum --kit-pex $(KIT_PEX) --expect-fail,^CHECK-COMPLETE spice/diode/); done

diode-report: diode
	$(PYTHON_EXE) flows/diode/report.py $(foreach p,$(PROFILES),$(BUILD)/diode/$(p).tsv) > reports/diode.md
