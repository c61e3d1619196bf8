# wicktap: `make` builds the generator and the whole library into build/;
# `make test` runs every check (unit tests, view checks, DRC, LVS, SPICE, faults).

SHELL := /bin/bash
BUILD ?= build
PROFILES ?= relaxed minimum
PYTHON_EXE ?= python3
WICKTAP := target/release/wicktap
CHECKS = $(BUILD)/reports/checks.txt
# Record one check: $(call record,name,command)
record = if ( set -o pipefail; $(2) ) > $(BUILD)/reports/$(1).log 2>&1; then echo "PASS $(1)" >> $(CHECKS); echo "PASS $(1)"; \
         else echo "FAIL $(1)" >> $(CHECKS); echo "FAIL $(1) (log: $(BUILD)/reports/$(1).log)"; tail -20 $(BUILD)/reports/$(1).log; fi

.PHONY: all library lib test unit views docs-check lib-check redundancy placements kit-xor verilog cli-errors decap decap-sizing resize summary clean

all: library

$(WICKTAP): Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name '*.toml' -o -name '*.tsv')
	@[ -n "$$PDK_ROOT" ] || { echo "error: PDK_ROOT is not set"; exit 1; }
	cargo build --release --locked
	@touch $@

# The library is rebuilt whole whenever the generator changes.
$(foreach p,$(PROFILES),$(BUILD)/$(p)/cells.txt $(BUILD)/$(p)/wicktap.gds) &: $(WICKTAP)
	$(WICKTAP) build --profile all --out $(BUILD)

library: $(foreach p,$(PROFILES),$(BUILD)/$(p)/cells.txt)

# Committed views: LEF and Verilog per profile.
lib: library
	@for p in $(PROFILES); do mkdir -p lib/$$p; cp $(BUILD)/$$p/wicktap.lef $(BUILD)/$$p/wicktap.v lib/$$p/; done
	@echo "lib/: LEF and Verilog copied for $(PROFILES)"
	$(WICKTAP) redundancy --profile all --out $(BUILD) > reports/redundancy.md
	$(WICKTAP) placements > reports/placement.md

# Checks run by `make test` before the sign-off; each area's fragment adds its own.
TEST_TARGETS := unit views docs-check lib-check redundancy placements kit-xor verilog cli-errors decap
include flows/signoff.mk
-include $(wildcard flows/*/checks.mk)
signoff: library

test: library
	@mkdir -p $(BUILD)/reports; rm -f $(CHECKS)
	@$(MAKE) --no-print-directory -k $(TEST_TARGETS); true
	@$(MAKE) --no-print-directory -j$$(nproc) signoff; echo "$$?" > $(BUILD)/reports/signoff.rc; true
	@$(MAKE) --no-print-directory summary

unit:
	@$(call record,unit-tests,cargo test --release --locked)
	@grep -E "^test result" $(BUILD)/reports/unit-tests.log | awk '{p+=$$4; f+=$$6} END {print "  cargo test: " p " passed, " f " failed"}'

views:
	@$(call record,template-and-lef-pins,$(WICKTAP) check --profile all --out $(BUILD) && grep -q . $(BUILD)/relaxed/cells.txt)

# The relaxed-profile document is generated from the rule table; a hand edit is caught.
docs-check:
	@$(call record,docs-equal-table,$(WICKTAP) rules --markdown | diff - docs/relaxed-profile.md)
	@$(call record,fault-docs-edited-caught,sed 's/| 190 |/| 180 |/' docs/relaxed-profile.md > $(BUILD)/reports/doc-damaged.md && ! $(WICKTAP) rules --markdown | diff -q - $(BUILD)/reports/doc-damaged.md)

# Committed LEF/Verilog equal the regenerated ones byte for byte; an edited copy is caught.
lib-check:
	@$(call record,lib-equal-build,for p in $(PROFILES); do cmp $(BUILD)/$$p/wicktap.lef lib/$$p/wicktap.lef && cmp $(BUILD)/$$p/wicktap.v lib/$$p/wicktap.v || exit 1; done)
	@$(call record,fault-lef-edited-caught,sed 's/RECT 0.000 -0.240/RECT 0.000 -0.250/' lib/relaxed/wicktap.lef > $(BUILD)/reports/lef-damaged.lef && ! cmp -s $(BUILD)/relaxed/wicktap.lef $(BUILD)/reports/lef-damaged.lef)

# Cut redundancy read back from GDS: committed report equals the regenerated one.
redundancy:
	@$(call record,redundancy-report-equal,$(WICKTAP) redundancy --profile all --out $(BUILD) | diff - reports/redundancy.md)

# Placement search answers (best, runner-up, drawn) equal the committed report; an edited score is caught.
PLACEMENT_DAMAGE := s/| 1 (0/| 2 (0/
placements:
	@$(call record,placement-report-equal,$(WICKTAP) placements | diff - reports/placement.md)
	@$(call record,fault-placement-edited-caught,sed '$(PLACEMENT_DAMAGE)' reports/placement.md > $(BUILD)/reports/placement-damaged.md && ! cmp -s reports/placement.md $(BUILD)/reports/placement-damaged.md && ! $(WICKTAP) placements | diff -q - $(BUILD)/reports/placement-damaged.md)

# No cell may equal a kit cell (diff, poly, met1 XOR against every kit cell of its width).
kit-xor:
	@$(call record,kit-xor-no-equal,for p in $(PROFILES); do $(PYTHON_EXE) flows/xor/kit_xor.py $(BUILD)/$$p/wicktap.gds $(BUILD)/reports/kit-xor-$$p.md | tee /dev/stderr | grep -q KIT-XOR-DONE || exit 1; done)
	@$(call record,fault-kit-copy-caught,$(PYTHON_EXE) flows/xor/kit_copy.py sky130_fd_sc_hd__tap_2 wicktap__tap_2 $(BUILD)/reports/kit-copy.gds && $(PYTHON_EXE) flows/xor/kit_xor.py $(BUILD)/reports/kit-copy.gds $(BUILD)/reports/kit-xor-fault.md --expect-equal | grep -q KIT-XOR-DONE)

verilog:
	@$(call record,verilog-models,for p in $(PROFILES); do tests/verilog/run.sh $(BUILD)/$$p/wicktap.v $(BUILD)/verilog/$$p || exit 1; done)
	@$(call record,fault-verilog-constant-caught,sed "s/1'b1/1'b0/" $(BUILD)/relaxed/wicktap.v > $(BUILD)/reports/v-damaged.v && ! tests/verilog/run.sh $(BUILD)/reports/v-damaged.v $(BUILD)/verilog/damaged)

# Bad input: a one-line error, non-zero exit, and no library left behind.
cli-errors:
	@$(call record,cli-bad-input,tests/cli_errors.sh $(WICKTAP) $(BUILD)/cli)

# Decaps: charge (C) and leakage tests at tt/ss on the Magic-extracted library cells
# (flows/decap/decap.py states the limits), plus damaged copies that must fail.
# kind:profile -- the leak damage needs a row with two contact columns (style i: relaxed decap_4..7).
DECAP_FAULTS = gatecuts:minimum leak:relaxed short:minimum
decap:
	@for p in $(PROFILES); do $(call record,decap-charge-leakage-$$p,$(PYTHON_EXE) flows/decap/decap.py check $(BUILD)/$$p/wicktap.gds $(BUILD)/$$p/cells.txt $(BUILD)/decap/$$p $(BUILD)/reports/decap $$p); done
	@for kp in $(DECAP_FAULTS); do k=$${kp%%:*}; p=$${kp##*:}; $(call record,fault-decap-$$k-caught,$(PYTHON_EXE) flows/decap/damage.py $(BUILD)/$$p/wicktap.gds $(BUILD)/decap/dmg-$$k.gds $$k __decap_ && $(PYTHON_EXE) flows/decap/decap.py check $(BUILD)/decap/dmg-$$k.gds $(BUILD)/$$p/cells.txt $(BUILD)/decap/dmg-$$k $(BUILD)/reports/decap $$p --expect-fail); done

# Re-sizing of the spare gates for rise/fall balance at FO4 on the extracted netlist
# (not in `make test`; ~5 min); writes reports/resize.md.
resize: library
	$(WICKTAP) resize-candidates --profile all --out $(BUILD)/resize
	$(PYTHON_EXE) flows/resize/resize.py $(BUILD)/resize $(BUILD) $(BUILD)/resize/work reports/resize.md

# The exhaustive decap enumeration (not in `make test`: ~3000 candidates); rewrites reports/decap-sizing.md.
decap-sizing: $(WICKTAP)
	$(WICKTAP) decap-candidates --profile all --out $(BUILD)/decap-sizing
	@for p in $(PROFILES); do $(PYTHON_EXE) flows/decap/decap.py sweep $(BUILD)/decap-sizing/$$p/candidates.gds $(BUILD)/decap-sizing/$$p/candidates.tsv $(BUILD)/decap-sizing/$$p/work $(BUILD)/decap-sizing/$$p/measured.tsv || exit 1; done
	$(PYTHON_EXE) flows/decap/report.py $(BUILD)/decap-sizing $(BUILD)/decap > reports/decap-sizing.md

summary:
	@tests/summary.sh $(BUILD)/reports

clean:
	rm -rf $(BUILD)
