# Antenna diodes (flows/diode): reverse leakage, forward conduction at 1 mA and DIODE pin
# capacitance at tt/ss on the Magic-extracted library cells (flows/diode/diode.py states the
# limits; one ngspice run per corner per profile, the kit's diode_2 measured alongside), plus
# damaged copies that must fail (flows/diode/damage.py): the junction cut down to a sliver around the
# pin's licon (nodiode: the device and the netlist stay, the pin C falls below its limit) and the diode
# contacts removed (nocontact: the pin is open, VF at 1 mA is 1e6 V). Each damaged copy goes through
# tests/expect-fail.sh: caught only by the check's FAIL verdict (exit 1) with the line naming the figure
# the damage moves; an ERROR (no netlist, a tool died: exit 2) is not a catch.
# `make diode-report` rewrites reports/diode.md from the measured tables; `make test` rebuilds it from
# its own run's tables into $(REPORTS)/diode.md and compares it with the committed one
# (diode-report-equal); a stale figure planted in a copy (one reverse current) is caught by that
# comparison on the line planted ($(call stale_figure) in the top Makefile).
.PHONY: diode diode-report
TEST_TARGETS += diode
# the reason each damage must be caught by (diode.py's FAIL line of the largest cell, whose limit is
# farthest above the li1 wiring's own ~0.3 fF); $(call diode_fault,KIND,REASON)
DIODE_NODIODE_REASON := wicktap__diode_8 area=1\.7408 um\^2: .* FAIL: .*tt: C [0-9.]+ fF < 1\.0 fF/um\^2 x 1\.7408 um\^2
DIODE_NOCONTACT_REASON := wicktap__diode_8 area=1\.7408 um\^2: .* FAIL: .*tt: VF 1e\+06 V > 1\.0 V at 1 mA
diode_fault = $(PYTHON_EXE) flows/diode/damage.py $(BUILD)/minimum/wicktap.gds $(BUILD)/diode/dmg-$(1).gds $(1) __diode_ && tests/expect-fail.sh '$(2)' -- $(PYTHON_EXE) flows/diode/diode.py check $(BUILD)/diode/dmg-$(1).gds $(BUILD)/minimum/cells.txt $(BUILD)/diode/dmg-$(1) $(BUILD)/reports/diode minimum --kit-pex $(KIT_PEX)
# the first measured row's reverse current with a 9 put before it (a sed script with a comma lives in
# a variable: make's $(call) splits on commas)
DIODE_REPORT_DAMAGE := 0,/^| wicktap__diode_1 | relaxed | tt | \([0-9]\)/s//| wicktap__diode_1 | relaxed | tt | 9\1/
diode: library kit-pex
	@mkdir -p $(BUILD)/reports
	@for p in $(PROFILES); do rm -f $(BUILD)/diode/$$p.tsv; $(call record,diode-dc-cap-$$p,$(PYTHON_EXE) flows/diode/diode.py check $(BUILD)/$$p/wicktap.gds $(BUILD)/$$p/cells.txt $(BUILD)/diode/$$p $(BUILD)/reports/diode $$p --kit-pex $(KIT_PEX) --table $(BUILD)/diode/$$p.tsv,^CHECK-COMPLETE spice/diode/); done
	@$(call record,diode-report-equal,$(PYTHON_EXE) flows/diode/report.py $(foreach p,$(PROFILES),$(BUILD)/diode/$(p).tsv) > $(REPORTS)/diode.md && tests/same.sh reports/diode.md $(REPORTS)/diode.md,^SAME-COMPLETE)
	@$(call record,fault-diode-report-edited-caught,$(call stale_figure,reports/diode.md,$(REPORTS)/diode-damaged.md,$(DIODE_REPORT_DAMAGE),\| wicktap__diode_1 \| relaxed \| tt \| 9[0-9.]+ \|,$(REPORTS)/diode.md),^CAUGHT)
	@$(call record,fault-diode-nodiode-caught,$(call diode_fault,nodiode,$(DIODE_NODIODE_REASON)),^CAUGHT )
	@$(call record,fault-diode-nocontact-caught,$(call diode_fault,nocontact,$(DIODE_NOCONTACT_REASON)),^CAUGHT )
	@# an error is not a catch: the marker deleted (no device, a netlist without devices) is diode.py's ERROR
	@# (exit 2), which tests/expect-fail.sh reports as ERROR (exit 1) even with the nodiode reason
	@$(call record,error-diode-nomarker-not-caught,{ $(call diode_fault,nomarker,$(DIODE_NODIODE_REASON)); [ $$? -eq 1 ]; },^ERROR: exit status 2 )
	@$(call record,fault-diode-vf-high-past-caught,$(call diode_move,vf-past,tt vf 1.01) && tests/expect-fail.sh '$(DIODE_EDGE_CELL) area=.* FAIL: .*tt: VF 1\.01 V > 1\.0 V at 1 mA' -- $(call diode_judge,vf-past),^CAUGHT)
	@$(call record,diode-vf-high-inside-passes,$(call diode_move,vf-inside,tt vf 0.99) && $(call diode_judge,vf-inside),^CHECK-COMPLETE spice/diode/)
	@$(call record,fault-diode-c-low-past-caught,$(call diode_move,c-past,tt c 0.99) && tests/expect-fail.sh '$(DIODE_EDGE_CELL) area=.* FAIL: .*tt: C [0-9.]+ fF < 1\.0 fF/um\^2 x ' -- $(call diode_judge,c-past),^CAUGHT)
	@$(call record,diode-c-low-inside-passes,$(call diode_move,c-inside,tt c 1.01) && $(call diode_judge,c-inside),^CHECK-COMPLETE spice/diode/)
	@$(call record,fault-diode-leakage-high-past-caught,$(call diode_move,leak-high-past,ss leak 1.01) && tests/expect-fail.sh '$(DIODE_EDGE_CELL) area=.* FAIL: .*ss: I_rev 1\.010e-10 A > 1e-10 A' -- $(call diode_judge,leak-high-past),^CAUGHT)
	@$(call record,diode-leakage-high-inside-passes,$(call diode_move,leak-high-inside,ss leak 0.99) && $(call diode_judge,leak-high-inside),^CHECK-COMPLETE spice/diode/)
	@$(call record,fault-diode-leakage-low-past-caught,$(call diode_move,leak-low-past,ss leak -1.01) && tests/expect-fail.sh '$(DIODE_EDGE_CELL) area=.* FAIL: .*ss: I_rev -1\.010e-10 A > 1e-10 A' -- $(call diode_judge,leak-low-past),^CAUGHT)
	@$(call record,diode-leakage-low-inside-passes,$(call diode_move,leak-low-inside,ss leak -0.99) && $(call diode_judge,leak-low-inside),^CHECK-COMPLETE spice/diode/)

# The diode recipe's last records, just past / just inside each limit (issue 17): the check's own verdict
# (diode.py verdict) on a copy of this run's relaxed measurement (the --table of diode-dc-cap-relaxed) with
# one figure of diode_1 moved to 1.01 / 0.99 x its limit: VF at tt (where it is highest), C at tt, the
# reverse current at ss both ways (|I_rev| is judged).
DIODE_EDGE_CELL := wicktap__diode_1
# $(call diode_move,NAME,CORNER FIGURE FACTOR) writes copy NAME; $(call diode_judge,NAME) judges it
diode_move = $(PYTHON_EXE) flows/diode/diode.py move $(BUILD)/diode/relaxed.tsv $(BUILD)/relaxed/cells.txt $(BUILD)/diode/edges/$(1).tsv $(DIODE_EDGE_CELL) $(2)
diode_judge = $(PYTHON_EXE) flows/diode/diode.py verdict $(BUILD)/diode/edges/$(1).tsv $(BUILD)/relaxed/cells.txt $(BUILD)/reports/diode-edges relaxed

diode-report: diode
	$(PYTHON_EXE) flows/diode/report.py $(foreach p,$(PROFILES),$(BUILD)/diode/$(p).tsv) > reports/diode.md