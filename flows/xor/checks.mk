# Near-copy guard (issue 23, flows/xor/kit_xor.py): every cell of both profiles against every kit cell of
# its size, as drawn and mirrored (MY), also moved onto it, by XOR area / union area over diff+tap, poly and
# li1 (the template's li1 rails cut out); a cell whose closest ratio is below the limit (kit_xor.py LIMIT,
# stated there once with its reason) fails, naming the kit cell. Its per-cell closest kit cell and ratio
# go to reports/kit-xor.md (`make kit-xor-report`), which `make test` rebuilds from its own measurement and
# compares. Damaged copies (flows/xor/kit_copy.py) must FAIL with the cell and the kit cell named; the
# limit has a just-past / just-inside pair on a copy of this run's table (docs/gates.tsv); a missing GDS
# and an unreadable kit file must be errors (exit 2), not verdicts.
.PHONY: kit-xor kit-xor-report
TEST_TARGETS += kit-xor
KIT_XOR = $(BUILD)/kit-xor
KIT_XOR_TABLES = $(foreach p,$(PROFILES),$(KIT_XOR)/$(p).tsv)
kit_xor_measure = for p in $(PROFILES); do $(PYTHON_EXE) flows/xor/kit_xor.py measure $(BUILD)/$$p/wicktap.gds $(KIT_XOR)/$$p.tsv --cells $(BUILD)/$$p/cells.txt --profile $$p || exit 2; done
# The damaged copies, KITCELL:OURNAME:DAMAGE:PLACED (PLACED: how the verdict must say it lies on the kit
# cell, a regex, `.` for a space): the kit's cell renamed; moved 5 nm; mirrored; with one li1 shape moved
# 5 nm (issue 23's nand2_1); with one extra li1 shape.
KIT_XOR_FAULTS := sky130_fd_sc_hd__tap_2:wicktap__tap_2:renamed:R0 \
                  sky130_fd_sc_hd__inv_1:wicktap__inv_1:shift5:R0.moved.5.0.nm \
                  sky130_fd_sc_hd__a21oi_1:wicktap__aoi21_1:mirror:MY \
                  sky130_fd_sc_hd__nand2_1:wicktap__nand2_1:li1move:R0 \
                  sky130_fd_sc_hd__nor2_1:wicktap__nor2_1:extra:R0
# the just-past / just-inside pair: our cell nearest the limit (reports/kit-xor.md), its ratio in a copy
# of this run's relaxed table set to 0.99 / 1.01 x the limit, judged by the check's own verdict
KIT_XOR_EDGE_CELL := wicktap__tielo_1
kit_xor_move = $(PYTHON_EXE) flows/xor/kit_xor.py move $(KIT_XOR)/relaxed.tsv $(KIT_XOR)/edge-$(1).tsv $(KIT_XOR_EDGE_CELL) $(2)
kit_xor_judge = $(PYTHON_EXE) flows/xor/kit_xor.py verdict $(KIT_XOR)/edge-$(1).tsv
# an unreadable kit file: the first 4 kB of the kit's GDS, under a made-up PDK_ROOT
KIT_XOR_NOKIT = $(KIT_XOR)/nokit
KIT_XOR_NOKIT_GDS = $(KIT_XOR_NOKIT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
kit-xor: library
	@mkdir -p $(KIT_XOR) $(REPORTS)
	@# no table from an earlier run may be judged
	@rm -f $(KIT_XOR_TABLES) $(KIT_XOR)/edge-*.tsv $(KIT_XOR)/dmg-*
	@$(call record,kit-xor-no-near-copy,$(kit_xor_measure) && $(PYTHON_EXE) flows/xor/kit_xor.py verdict $(KIT_XOR_TABLES),^VERDICT PASS )
	@$(call record,kit-xor-report-equal,$(PYTHON_EXE) flows/xor/kit_xor.py report $(REPORTS)/kit-xor.md $(KIT_XOR_TABLES) && tests/same.sh reports/kit-xor.md $(REPORTS)/kit-xor.md,^SAME-COMPLETE)
	@for f in $(KIT_XOR_FAULTS); do IFS=: read k n d at <<< "$$f"; $(call record,fault-kit-copy-$$d-caught,$(PYTHON_EXE) flows/xor/kit_copy.py $$k $$n $(KIT_XOR)/dmg-$$d.gds $$d && tests/expect-fail.sh "^VERDICT FAIL $$d $$n: near $$k .$$at.: XOR/union " -- $(PYTHON_EXE) flows/xor/kit_xor.py check $(KIT_XOR)/dmg-$$d.gds $(KIT_XOR)/dmg-$$d.tsv --profile $$d,^CAUGHT); done
	@$(call record,fault-kit-xor-limit-past-caught,$(call kit_xor_move,past,0.99) && tests/expect-fail.sh '^VERDICT FAIL relaxed $(KIT_XOR_EDGE_CELL): near .*XOR/union 0\.1287 < 0\.13$$' -- $(call kit_xor_judge,past),^CAUGHT)
	@$(call record,kit-xor-limit-inside-passes,$(call kit_xor_move,inside,1.01) && $(call kit_xor_judge,inside),^VERDICT PASS )
	@$(call record,kit-xor-missing-gds-errors,$(PYTHON_EXE) flows/xor/kit_xor.py check $(KIT_XOR)/no-such.gds $(KIT_XOR)/no-such.tsv; rc=$$?; echo "exit status $$rc"; [ $$rc = 2 ],^kit_xor.py: ERROR: our GDS .*/no-such\.gds does not exist)
	@$(call record,kit-xor-unreadable-kit-errors,mkdir -p $(dir $(KIT_XOR_NOKIT_GDS)) && head -c 4096 $$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds > $(KIT_XOR_NOKIT_GDS) && { PDK_ROOT=$(KIT_XOR_NOKIT) $(PYTHON_EXE) flows/xor/kit_xor.py check $(BUILD)/relaxed/wicktap.gds $(KIT_XOR)/nokit.tsv; rc=$$?; echo "exit status $$rc"; [ $$rc = 2 ]; },^kit_xor.py: ERROR: kit GDS .*/nokit/.* cannot be read)

# reports/kit-xor.md from a fresh measurement (after a change to the cells)
kit-xor-report: library
	@mkdir -p $(KIT_XOR)
	@$(kit_xor_measure)
	$(PYTHON_EXE) flows/xor/kit_xor.py report reports/kit-xor.md $(KIT_XOR_TABLES)
