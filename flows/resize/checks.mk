# The chosen rows of reports/resize.md re-measured by `make test` (issue 23: fresh figures only).
# `make resize` (every spare gate at every nfet width of gate::RESIZE_WN, ~500 CPU s) stays out of
# `make test`; resize-chosen-equal redraws only the width each row chose (`wicktap resize-candidates
# --cells inv_1__wn420,...`), extracts and benches those cells exactly as `make resize` does (the logic
# bench at 9.52 fF and FO4) and holds the committed chosen figures (ratio / worst ps / Cin fF) to them
# within flows/resize/resize.py TOL; its re-measurement goes to $(RESIZE_CHOSEN)/measured.json and the
# comparison to $(REPORTS)/resize-chosen.md. (The balance the unmet list judges is measured at the
# drawn widths, reports/spare-vs-kit.md; resize.md's chosen widths are not drawn.)
# Damaged copies, judged by the same verdict on this run's measurement (no new simulation): a stale
# figure planted in a copy of the committed report must FAIL naming it; one chosen ratio moved to
# 1.01 / 0.99 x TOL above and below the re-measured one must FAIL / PASS.
RESIZE_PY := $(PYTHON_EXE) flows/resize/resize.py
RESIZE_CHOSEN = $(BUILD)/resize-chosen
RESIZE_MEASURED = $(RESIZE_CHOSEN)/measured.json
RESIZE_EDGE := relaxed wicktap__nand2_1
# $(call resize_verdict,REPORT,OUT.md): the verdict on REPORT against this run's re-measurement
resize_verdict = $(RESIZE_PY) verdict $(1) $(RESIZE_MEASURED) --out $(2)
# $(call resize_move,NAME,FACTOR): copy NAME of the committed report with RESIZE_EDGE's ratio moved
resize_move = $(RESIZE_PY) move reports/resize.md $(RESIZE_MEASURED) $(RESIZE_CHOSEN)/$(1).md $(RESIZE_EDGE) $(2)
# the relaxed inv_1 row as the report stood before issue 23 regenerated it (worst 121 ps, Cin 2.08 fF: before the
# PEX fix of issue 13 and the 5 ps timing step)
RESIZE_STALE := s/^| relaxed | wicktap__inv_1 | 1\.40 \/ 120 \/ 1\.95 |/| relaxed | wicktap__inv_1 | 1.40 \/ 121 \/ 2.08 |/
# (reasons with a comma live in variables: make's $(call) splits on commas)
RESIZE_STALE_REASON := ^RESIZE-VERDICT FAIL relaxed wicktap__inv_1 wn 420 cin_fF committed 2\.08, measured 1\.95
RESIZE_EDGE_REASON = ^RESIZE-VERDICT FAIL $(RESIZE_EDGE) wn [0-9]+ ratio committed [0-9.]+, measured [0-9.]+, \|diff\| 0\.006[0-9]* > 0\.006$$
TEST_TARGETS += resize-chosen
.PHONY: resize-chosen
resize-chosen: library
	@mkdir -p $(REPORTS) $(RESIZE_CHOSEN)
	@rm -f $(REPORTS)/resize-chosen.md
	@$(call record,resize-chosen-equal,$(RESIZE_PY) chosen reports/resize.md $(BUILD) $(RESIZE_CHOSEN) $(RESIZE_MEASURED) --out $(REPORTS)/resize-chosen.md --wicktap $(WICKTAP),^VERDICT PASS )
	@$(call record,fault-resize-stale-caught,tests/plant.sh reports/resize.md $(RESIZE_CHOSEN)/stale.md '$(RESIZE_STALE)' && tests/expect-fail.sh '$(RESIZE_STALE_REASON)' -- $(call resize_verdict,$(RESIZE_CHOSEN)/stale.md,$(RESIZE_CHOSEN)/stale-out.md),^CAUGHT)
	@$(call record,fault-resize-ratio-high-past-caught,$(call resize_move,ratio-high-past,1.01) && tests/expect-fail.sh '$(RESIZE_EDGE_REASON)' -- $(call resize_verdict,$(RESIZE_CHOSEN)/ratio-high-past.md,$(RESIZE_CHOSEN)/ratio-high-past-out.md),^CAUGHT)
	@$(call record,resize-ratio-high-inside-passes,$(call resize_move,ratio-high-inside,0.99) && $(call resize_verdict,$(RESIZE_CHOSEN)/ratio-high-inside.md,$(RESIZE_CHOSEN)/ratio-high-inside-out.md),^VERDICT PASS )
	@$(call record,fault-resize-ratio-low-past-caught,$(call resize_move,ratio-low-past,-1.01) && tests/expect-fail.sh '$(RESIZE_EDGE_REASON)' -- $(call resize_verdict,$(RESIZE_CHOSEN)/ratio-low-past.md,$(RESIZE_CHOSEN)/ratio-low-past-out.md),^CAUGHT)
	@$(call record,resize-ratio-low-inside-passes,$(call resize_move,ratio-low-inside,-0.99) && $(call resize_verdict,$(RESIZE_CHOSEN)/ratio-low-inside.md,$(RESIZE_CHOSEN)/ratio-low-inside-out.md),^VERDICT PASS )
