# The chosen rows of reports/decap-sizing.md against this run's own measurement (issue 23: the unmet list
# reads fresh figures only). `make decap-sizing` (~3000 candidates) stays out of `make test`; the chosen
# candidates are the library's decaps, which `make decap` measures anyway. decap-sizing-chosen-equal:
# the kit's decaps (KIT_DECAPS, extracted by the run's one kit extraction, `make kit-pex`) on the same
# tt bench (decap.py kit, one ngspice run), then flows/decap/chosen.py rebuilds the chosen tables into
# $(REPORTS)/decap-chosen.md (C/area like for like: ours against the kit's decap extracted and simulated
# the same way; the unmet list reads decap.c_area.* and decap.leakage.* there) and holds the committed rows
# to them (L and W equal, every C and ratio within chosen.py TOL = 0.25 %, leakage within 1 pA).
# Damaged copies: a stale C planted in a copy of the committed report must FAIL naming it; C moved to
# 1.01 / 0.99 x TOL above and below this run's figure must FAIL / PASS (the verdict only: no simulation).
KIT_DECAPS := $(foreach n,3 4 6 8 12,sky130_fd_sc_hd__decap_$(n))
DECAP_CHOSEN := $(PYTHON_EXE) flows/decap/chosen.py
DECAP_CHOSEN_OUT = $(BUILD)/decap/chosen
# $(call decap_chosen,COMMITTED,OUT.md): the verdict on COMMITTED against this run's tables
decap_chosen = $(DECAP_CHOSEN) $(1) $(BUILD) $(BUILD)/decap/kit.tsv $(2)
# $(call decap_chosen_move,NAME,PROFILE CELL FACTOR): copy NAME of the committed report with one C moved
decap_chosen_move = $(DECAP_CHOSEN) move reports/decap-sizing.md $(DECAP_CHOSEN_OUT)/$(1).md $(BUILD) $(2)
# (reasons with a comma live in variables: make's $(call) splits on commas)
DECAP_STALE_REASON := ^DECAP-CHOSEN FAIL minimum wicktap__decap_12 C: committed 61\.63, measured 63\.6
DECAP_EDGE_REASON := ^DECAP-CHOSEN FAIL minimum wicktap__decap_12 C: committed [0-9.]+, measured [0-9.]+, 0\.25[0-9] % > 0\.25 %
TEST_TARGETS += decap-chosen
.PHONY: decap-chosen
decap-chosen: decap kit-pex
	@mkdir -p $(REPORTS) $(DECAP_CHOSEN_OUT)
	@rm -f $(BUILD)/decap/kit.tsv $(REPORTS)/decap-chosen.md
	@$(call record,decap-sizing-chosen-equal,$(PYTHON_EXE) flows/decap/decap.py kit $(KIT_PEX) $(BUILD)/decap/kit.tsv $(KIT_DECAPS) && $(call decap_chosen,reports/decap-sizing.md,$(REPORTS)/decap-chosen.md),^VERDICT PASS )
	@$(call record,fault-decap-sizing-stale-caught,tests/plant.sh reports/decap-sizing.md $(DECAP_CHOSEN_OUT)/stale.md 's/^| wicktap__decap_12 | e | 1 | 4.700 | 1 | 0.655\/1.000 | 63.63 |/| wicktap__decap_12 | e | 1 | 4.700 | 1 | 0.655\/1.000 | 61.63 |/' && tests/expect-fail.sh '$(DECAP_STALE_REASON)' -- $(call decap_chosen,$(DECAP_CHOSEN_OUT)/stale.md,$(DECAP_CHOSEN_OUT)/stale-out.md),^CAUGHT)
	@$(call record,fault-decap-sizing-c-high-past-caught,$(call decap_chosen_move,c-high-past,minimum wicktap__decap_12 1.01) && tests/expect-fail.sh '$(DECAP_EDGE_REASON)' -- $(call decap_chosen,$(DECAP_CHOSEN_OUT)/c-high-past.md,$(DECAP_CHOSEN_OUT)/c-high-past-out.md),^CAUGHT)
	@$(call record,decap-sizing-c-high-inside-passes,$(call decap_chosen_move,c-high-inside,minimum wicktap__decap_12 0.99) && $(call decap_chosen,$(DECAP_CHOSEN_OUT)/c-high-inside.md,$(DECAP_CHOSEN_OUT)/c-high-inside-out.md),^VERDICT PASS )
	@$(call record,fault-decap-sizing-c-low-past-caught,$(call decap_chosen_move,c-low-past,minimum wicktap__decap_12 -1.01) && tests/expect-fail.sh '$(DECAP_EDGE_REASON)' -- $(call decap_chosen,$(DECAP_CHOSEN_OUT)/c-low-past.md,$(DECAP_CHOSEN_OUT)/c-low-past-out.md),^CAUGHT)
	@$(call record,decap-sizing-c-low-inside-passes,$(call decap_chosen_move,c-low-inside,minimum wicktap__decap_12 -0.99) && $(call decap_chosen,$(DECAP_CHOSEN_OUT)/c-low-inside.md,$(DECAP_CHOSEN_OUT)/c-low-inside-out.md),^VERDICT PASS )
