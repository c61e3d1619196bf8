# wicktap: `make` builds the generator and the whole library into build/;
# `make test` runs every check (unit tests, view checks, DRC, LVS, SPICE, faults) and ends
# with the figures not yet met and `total: N passed, M failed`.

SHELL := /bin/bash
BUILD ?= build
PROFILES ?= relaxed minimum
PYTHON_EXE ?= python3
# the venv LibreLane is installed in (README "Using wicktap in LibreLane"; .ci/run installs it there)
export LIBRELANE_VENV ?= /opt/venvs/librelane-3.0.12
WICKTAP := target/release/wicktap
REPORTS = $(BUILD)/reports
CHECK_RESULTS = $(REPORTS)/checks
# Every tool step and check registers itself here while it runs (tests/watch.py names the
# ones that run for long: a hang is reported as the step that hung; time decides nothing).
export WICKTAP_RUNNING := $(abspath $(BUILD))/reports/running
# Seeds are fixed where they are used: proptest's runner in crates/geom/tests/algebra.rs
# (the PROPTEST_* variables have no effect there), OpenROAD's in flows/block and flows/access.

# Record one check: $(call record,NAME,COMMAND,MARKER). It passes only if COMMAND exits 0
# and prints a line matching the extended regex MARKER; the verdict goes to its own file
# $(CHECK_RESULTS)/NAME.result, which tests/summary.py holds against tests/expected-checks.txt.
# (MARKER goes in double quotes: it may name a make or shell variable, but no comma.)
# Its wall, user and system seconds (children included) go to NAME.time, its start to NAME.start:
# tests/ci_time.py reads them for reports/ci-time.md (informational, never a verdict).
record = tests/record.sh start $(1) $(CHECK_RESULTS); \
         { TIMEFORMAT='%R %U %S'; time { ( set -o pipefail; $(2) ) > $(REPORTS)/$(1).log 2>&1; }; } 2> $(CHECK_RESULTS)/$(1).time; \
         tests/record.sh end $(1) $$? "$(3)" $(CHECK_RESULTS) $(REPORTS)/$(1).log

.DEFAULT_GOAL := all
include tools/rust.mk

.PHONY: all library fragments lib test tools hygiene unit views docs-check lib-check redundancy placements verilog cli-errors decap decap-caps decap-sizing resize summary clean tools-check expected-unit-tests choices signoff-recorded ci-time kit-pex

all: library fragments

$(WICKTAP): Cargo.toml Cargo.lock rust-toolchain.toml $(shell find crates -name '*.rs' -o -name '*.toml' -o -name '*.tsv')
	@[ -n "$$PDK_ROOT" ] || { echo "error: PDK_ROOT is not set"; exit 1; }
	$(CARGO) build --release --locked
	@touch $@

# The library is rebuilt whole whenever the generator changes.
$(foreach p,$(PROFILES),$(BUILD)/$(p)/cells.txt $(BUILD)/$(p)/wicktap.gds) &: $(WICKTAP)
	$(WICKTAP) build --profile all --out $(BUILD)

library: $(foreach p,$(PROFILES),$(BUILD)/$(p)/cells.txt)

# The LibreLane fragment of each profile (README "Using wicktap in LibreLane"), from the library and the
# committed Liberty files: `wicktap librelane` names every file by absolute path.
FRAGMENTS := $(foreach p,$(PROFILES),$(BUILD)/$(p)/librelane.yaml)
$(FRAGMENTS) &: $(foreach p,$(PROFILES),$(BUILD)/$(p)/cells.txt $(wildcard lib/$(p)/wicktap__*.lib))
	$(WICKTAP) librelane --profile all --out $(BUILD)

fragments: $(FRAGMENTS)

# Committed views: LEF and Verilog per profile.
lib: library
	@for p in $(PROFILES); do mkdir -p lib/$$p; cp $(BUILD)/$$p/wicktap.lef $(BUILD)/$$p/wicktap.v lib/$$p/; done
	@echo "lib/: LEF and Verilog copied for $(PROFILES)"
	$(WICKTAP) redundancy --profile all --out $(BUILD) > reports/redundancy.md
	$(WICKTAP) placements > reports/placement.md

# The EDA tools `make test` runs but cannot install: one line per missing tool or file,
# naming it and the version wanted (tools/requirements.tsv).
tools-check:
	@tools/check-tools.sh tools/requirements.tsv

# The requirements check itself: the README lists tools/requirements.tsv as it is, and a
# requirement that is not there is named.
tools:
	@$(call record,readme-lists-requirements,tools/check-tools.sh tools/requirements.tsv --readme README.md,^REQUIREMENTS-LISTED )
	@$(call record,fault-readme-requirements-edited-caught,sed 's/| 8.3.629 |/| 8.3.628 |/' README.md > $(REPORTS)/README-damaged.md && tests/expect-fail.sh 'does not carry the requirements table' -- tools/check-tools.sh tools/requirements.tsv --readme $(REPORTS)/README-damaged.md,^CAUGHT)
	@$(call record,fault-missing-tool-caught,{ cat tools/requirements.tsv; printf 'tool\twicktap-no-such-tool\t1.0\twicktap-no-such-tool -v\ton PATH\n'; } > $(REPORTS)/requirements-damaged.tsv && tests/expect-fail.sh '^wicktap: missing tool: wicktap-no-such-tool .version 1.0 wanted' -- tools/check-tools.sh $(REPORTS)/requirements-damaged.tsv,^CAUGHT)

# Tool outputs are never committed: .gitignore hides them anywhere in the tree.
hygiene:
	@$(call record,gitignore-hides-tool-outputs,tests/gitignore.sh .gitignore $(BUILD)/gitignore,^GITIGNORE-COMPLETE$$)
	@$(call record,tally-catches-what-did-not-run,tests/tally_selftest.sh $(PYTHON_EXE) $(BUILD)/tally-selftest,^TALLY-SELFTEST-COMPLETE$$)
	@$(call record,fault-gitignore-gds-caught,grep -vx '\*.gds' .gitignore > $(REPORTS)/gitignore-damaged && tests/expect-fail.sh '^SHOWN .*\.gds' -- tests/gitignore.sh $(REPORTS)/gitignore-damaged $(BUILD)/gitignore-damaged,^CAUGHT)

# Checks run by `make test` side by side with the sign-off, and after it (those that read its
# results); each area's fragment adds its own. They run as jobs of one make with -j$(CORES), the
# long ones first (LONG_FIRST) so the short ones fill the cores around them; every target keeps
# its own run folders, and one that needs another's output names it as a prerequisite or runs
# it first in its own recipe (char-test).
CORES ?= $(shell nproc)
POST_SIGNOFF_TARGETS :=
TEST_TARGETS := tools hygiene unit views docs-check lib-check redundancy placements verilog cli-errors decap
LONG_FIRST := char-test block bench signoff-recorded logic
include flows/signoff.mk
include flows/access/checks.mk flows/antenna/checks.mk flows/block/checks.mk flows/char/checks.mk flows/diode/checks.mk \
        flows/drc/checks.mk flows/faults/checks.mk flows/logic/checks.mk flows/unmet/checks.mk flows/bench/checks.mk \
        flows/lib/checks.mk flows/spec/checks.mk flows/xor/checks.mk flows/mission/checks.mk flows/decap/checks.mk \
        flows/resize/checks.mk flows/orfs/checks.mk flows/lvs/checks.mk flows/librelane/checks.mk
signoff: library

# the sign-off as one job of `make test`: its exit status is kept for the summary
signoff-recorded: library
	@mkdir -p $(REPORTS) && date +%s.%N > $(REPORTS)/signoff.start
	@{ TIMEFORMAT='%R %U %S'; time { $(MAKE) --no-print-directory signoff 2>&1; echo "$$?" > $(REPORTS)/signoff.rc; }; } 2> $(REPORTS)/signoff.time

# the order in which `make test` starts its jobs: LONG_FIRST, then the others as listed
TEST_ORDER = $(filter $(TEST_TARGETS) signoff-recorded,$(LONG_FIRST)) $(filter-out $(LONG_FIRST),$(TEST_TARGETS))

# The whole test: every check records its verdict in a file of its own, the sign-off in its
# JSON records; tests/summary.py holds both against their expected sets. A sub-make's exit
# status is kept (REPORTS/*.rc) and judged by the summary, not dropped.
test: tools-check library fragments
	@# nothing from an earlier run may count: results, logs (the Rust tests are read from theirs),
	@# the sign-off's result line, exit statuses, the unmet list
	@rm -rf $(CHECK_RESULTS) $(WICKTAP_RUNNING) $(REPORTS)/*.rc $(REPORTS)/*.log $(REPORTS)/signoff.md $(REPORTS)/unmet.md $(REPORTS)/signoff.time $(REPORTS)/test.end
	@mkdir -p $(CHECK_RESULTS) $(WICKTAP_RUNNING)
	@date +%s > $(REPORTS)/test.start
	@$(PYTHON_EXE) tests/watch.py $(WICKTAP_RUNNING) $$$$ & watcher=$$!; \
	 $(MAKE) --no-print-directory -k -j$(CORES) $(TEST_ORDER); echo "$$?" > $(REPORTS)/checks.rc; \
	 $(MAKE) --no-print-directory -k -j$(CORES) $(POST_SIGNOFF_TARGETS); echo "$$?" > $(REPORTS)/after-signoff.rc; \
	 kill $$watcher; wait $$watcher; exit 0
	@date +%s > $(REPORTS)/test.end
	@$(MAKE) --no-print-directory summary
	@$(PYTHON_EXE) tests/ci_time.py $(REPORTS) $(CORES) $(REPORTS)/ci-time.md

# reports/ci-time.md: where the last `make test` spent its time (informational: never diffed)
ci-time:
	$(PYTHON_EXE) tests/ci_time.py $(REPORTS) $(CORES) reports/ci-time.md

# Rust tests: cargo's verdict here; each test by name in the summary (tests/expected-unit-tests.txt).
unit:
	@$(call record,unit-tests,$(CARGO) test --release --locked,^test result: )

# Rewrites tests/expected-unit-tests.txt from the tests cargo finds (after adding or renaming one).
expected-unit-tests:
	$(CARGO) test --release --locked -- --list > $(REPORTS)/unit-list.log 2>&1
	$(PYTHON_EXE) tests/summary.py unit-names $(REPORTS)/unit-list.log > tests/expected-unit-tests.txt

views:
	@$(call record,template-and-lef-pins,$(WICKTAP) check --profile all --out $(BUILD) && grep -q . $(BUILD)/relaxed/cells.txt,^WICKTAP-CHECK-DONE$$)

# The kit cells that a bench of `make test` compares ours with (the diode bench: the kit's diode_2; the
# chosen decaps' like-for-like C/area: the kit's decaps, flows/decap/checks.mk), extracted once per run for
# all of them (flows/lib/kit_pex.py); a bench names it as a prerequisite.
KIT_COMPARED := sky130_fd_sc_hd__diode_2 $(KIT_DECAPS)
KIT_PEX = $(BUILD)/kit/pex
kit-pex:
	@$(PYTHON_EXE) flows/lib/kit_pex.py $(KIT_PEX) $(KIT_COMPARED)

# A stale figure planted in a copy of a committed report or document, judged by the check that holds
# the committed file against this run's regeneration (tests/same.sh): it must FAIL on the line planted.
#   $(call stale_figure,COMMITTED,COPY,SED,DIFF_LINE,REGENERATED)
# tests/plant.sh writes COPY = COMMITTED edited by SED and stops with an ERROR (exit 2) unless exactly one
# line changed; same.sh then compares COPY with REGENERATED as it compares the committed file, and the
# catch must be its diff's line of the copy ('< ' + DIFF_LINE, an extended regex naming the figure).
# (SED, when it holds a comma, goes in a variable: make's $(call) splits on commas.)
stale_figure = tests/plant.sh $(1) $(2) '$(3)' && tests/expect-fail.sh '^< $(4)' -- tests/same.sh $(2) $(5)

# The relaxed-profile document is generated from the rule table; a stale figure in it is caught
# (li.space's relaxed value 190 -> 180 in a copy).
docs-check:
	@$(call record,docs-equal-table,$(WICKTAP) rules --markdown > $(REPORTS)/rules.md && tests/same.sh docs/relaxed-profile.md $(REPORTS)/rules.md,^SAME-COMPLETE)
	@$(call record,fault-docs-edited-caught,$(call stale_figure,docs/relaxed-profile.md,$(REPORTS)/doc-damaged.md,/^| .li\.space. | li\.3 |/s/| 190 |/| 180 |/,\| .li\.space. \| li\.3 \| Space \| 170 \| 180 \|,$(REPORTS)/rules.md),^CAUGHT)

# Committed LEF/Verilog equal the regenerated ones byte for byte. Each is also read as a flow reads it:
# the committed LEF by `wicktap check --lef` (every LEF pin against this build's GDS pin shape and label,
# pin access), the committed Verilog by the tie models' Icarus bench (tests/verilog/run.sh). A hand-edited
# copy of each goes through that same reader and must fail there, on the entry edited:
#   LEF: inv_1's VGND rail pin 5 nm (one grid step: just past the exact gate) down (RECT 0.000 -0.240 -> -0.245);
#   Verilog: tiehi_1's constant HI turned to 0.
LEF_EDIT := /^MACRO wicktap__inv_1$$/,/^END wicktap__inv_1$$/s/RECT 0.000 -0.240 /RECT 0.000 -0.245 /
VERILOG_EDIT := /^module wicktap__tiehi_1 /,/^endmodule/s/1'b1/1'b0/
lib-check:
	@$(call record,lib-equal-build,tests/same.sh $(foreach p,$(PROFILES),lib/$(p)/wicktap.lef $(BUILD)/$(p)/wicktap.lef lib/$(p)/wicktap.v $(BUILD)/$(p)/wicktap.v),^SAME-COMPLETE)
	@for p in $(PROFILES); do $(call record,lib-lef-pins-$$p,$(WICKTAP) check --profile $$p --out $(BUILD) --lef lib/$$p/wicktap.lef,^WICKTAP-CHECK-DONE$$); done
	@$(call record,fault-lef-edited-caught,tests/plant.sh lib/relaxed/wicktap.lef $(REPORTS)/lef-damaged.lef '$(LEF_EDIT)' && tests/expect-fail.sh '^CHECK-FAIL \[relaxed\] wicktap__inv_1: LEF pin VGND met1 .*y0: -245.* has no matching GDS pin shape' -- $(WICKTAP) check --profile relaxed --out $(BUILD) --lef $(REPORTS)/lef-damaged.lef,^CAUGHT)
	@$(call record,fault-verilog-edited-caught,tests/plant.sh lib/relaxed/wicktap.v $(REPORTS)/v-edited.v "$(VERILOG_EDIT)" && tests/expect-fail.sh '^FAIL tiehi_1 HI=0$$' -- tests/verilog/run.sh $(REPORTS)/v-edited.v $(BUILD)/verilog/edited,^CAUGHT)

# Cut redundancy read back from GDS: committed report equals the regenerated one; a stale figure is
# caught (relaxed inv_1's single poly cut, 1/1, turned to 0/1 in a copy).
REDUNDANCY_DAMAGE := 0,/^| wicktap__inv_1 | 1\/1 |/s//| wicktap__inv_1 | 0\/1 |/
redundancy:
	@$(call record,redundancy-report-equal,$(WICKTAP) redundancy --profile all --out $(BUILD) > $(REPORTS)/redundancy.md && tests/same.sh reports/redundancy.md $(REPORTS)/redundancy.md,^SAME-COMPLETE)
	@$(call record,fault-redundancy-report-edited-caught,$(call stale_figure,reports/redundancy.md,$(REPORTS)/redundancy-damaged.md,$(REDUNDANCY_DAMAGE),\| wicktap__inv_1 \| 0/1 \|,$(REPORTS)/redundancy.md),^CAUGHT)

# Placement search answers (best, runner-up, drawn) equal the committed report; a stale score is
# caught (inv_1's best score 1 -> 2 in a copy).
PLACEMENT_DAMAGE := /^| wicktap__inv_1 |/s/| 1 (0/| 2 (0/
PLACEMENT_DIFF := \| wicktap__inv_1 \| [0-9]+ \| 2 \(0/
placements:
	@$(call record,placement-report-equal,$(WICKTAP) placements > $(REPORTS)/placement.md && tests/same.sh reports/placement.md $(REPORTS)/placement.md,^SAME-COMPLETE)
	@$(call record,fault-placement-edited-caught,$(call stale_figure,reports/placement.md,$(REPORTS)/placement-damaged.md,$(PLACEMENT_DAMAGE),$(PLACEMENT_DIFF),$(REPORTS)/placement.md),^CAUGHT)

verilog:
	@$(call record,verilog-models,for p in $(PROFILES); do tests/verilog/run.sh $(BUILD)/$$p/wicktap.v $(BUILD)/verilog/$$p || exit $$?; done,^VERILOG-R1 PASS$$)
	@$(call record,fault-verilog-constant-caught,sed "s/1'b1/1'b0/" $(BUILD)/relaxed/wicktap.v > $(REPORTS)/v-damaged.v && tests/expect-fail.sh '^VERILOG-R1 FAIL' -- tests/verilog/run.sh $(REPORTS)/v-damaged.v $(BUILD)/verilog/damaged,^CAUGHT)

# Bad input: a one-line error, non-zero exit, and no library left behind.
cli-errors:
	@$(call record,cli-bad-input,tests/cli_errors.sh $(WICKTAP) $(BUILD)/cli,^CLI-ERRORS-COMPLETE)

# Decaps: charge (C) and leakage tests at tt/ss on the Magic-extracted library cells
# (flows/decap/decap.py states the limits), plus damaged copies that must fail (flows/decap/damage.py):
# each through tests/expect-fail.sh, caught only by decap.py's FAIL verdict (exit 1) with the line of the
# figure its damage moves; an ERROR (a netlist not written, a tool died: exit 2) is never a catch.
# $(call decap_fault,KIND,PROFILE,REASON) -- the leak damage needs a row with two contact columns
# (style i: relaxed decap_4..7).
decap_fault = $(PYTHON_EXE) flows/decap/damage.py $(BUILD)/$(2)/wicktap.gds $(BUILD)/decap/dmg-$(1).gds $(1) __decap_ && tests/expect-fail.sh '$(3)' -- $(PYTHON_EXE) flows/decap/decap.py check $(BUILD)/decap/dmg-$(1).gds $(BUILD)/$(2)/cells.txt $(BUILD)/decap/dmg-$(1) $(REPORTS)/decap $(2)
# gate contacts removed: the gates float, C falls below its limit
DECAP_GATECUTS_REASON := ^  wicktap__decap_12: .*FAIL: C [0-9.]+ fF < 7\.5 fF/um\^2 x gate
# an nfet S/D strap run to its gate (VPWR): the nfet conducts rail to rail
DECAP_LEAK_REASON := ^  wicktap__decap_4: .*FAIL: .*leakage tt [-0-9.e+]+ A > 1e-10 A
# VPWR shorted to VGND on li1: one net in the extraction, which decap.py names
DECAP_SHORT_REASON := ^  wicktap__decap_12: .*FAIL: (VPWR and VGND|VGND and VPWR) shorted \(one net in the extraction
# The published capacitances for OpenROAD's insert_decap (flows/decap/caps.py): the committed
# lib/<profile>/$(DECAP_CAPS) equals the list regenerated from this run's decap record; a copy
# with one value x10 (the 531.7 fF kind of mistake) and a record without one cell are caught.
DECAP_CAPS := wicktap__decap_caps_pF_tt_025C_1v80.txt
DECAP_RECORD = $(REPORTS)/decap/spice__decap__charge-leakage-$(1).json
decap:
	@mkdir -p $(REPORTS)
	@# no record from an earlier run may be published
	@for p in $(PROFILES); do rm -f $(call DECAP_RECORD,$$p); done
	@for p in $(PROFILES); do rm -f $(BUILD)/decap/$$p.tsv; $(call record,decap-charge-leakage-$$p,$(PYTHON_EXE) flows/decap/decap.py check $(BUILD)/$$p/wicktap.gds $(BUILD)/$$p/cells.txt $(BUILD)/decap/$$p $(REPORTS)/decap $$p --table $(BUILD)/decap/$$p.tsv,^CHECK-COMPLETE ); done
	@$(call record,fault-decap-gatecuts-caught,$(call decap_fault,gatecuts,minimum,$(DECAP_GATECUTS_REASON)),^CAUGHT )
	@$(call record,fault-decap-leak-caught,$(call decap_fault,leak,relaxed,$(DECAP_LEAK_REASON)),^CAUGHT )
	@$(call record,fault-decap-short-caught,$(call decap_fault,short,minimum,$(DECAP_SHORT_REASON)),^CAUGHT )
	@for p in $(PROFILES); do $(call record,decap-caps-equal-lib-$$p,$(PYTHON_EXE) flows/decap/caps.py write $(call DECAP_RECORD,$$p) $(BUILD)/$$p/cells.txt $$p $(BUILD)/decap/caps/$$p/$(DECAP_CAPS) && tests/same.sh lib/$$p/$(DECAP_CAPS) $(BUILD)/decap/caps/$$p/$(DECAP_CAPS),^SAME-COMPLETE); done
	@$(call record,fault-decap-caps-x10-caught,$(call stale_figure,lib/relaxed/$(DECAP_CAPS),$(REPORTS)/decap-caps-damaged.txt,s/^wicktap__decap_12 0\.0/wicktap__decap_12 0./,wicktap__decap_12 0\.[1-9],$(BUILD)/decap/caps/relaxed/$(DECAP_CAPS)),^CAUGHT)
	@$(call record,fault-decap-caps-unmeasured-caught,grep -v '"wicktap__decap_7: C=' $(call DECAP_RECORD,relaxed) > $(REPORTS)/decap-record-damaged.json && tests/expect-fail.sh '^caps: no measurement for wicktap__decap_7 ' -- $(PYTHON_EXE) flows/decap/caps.py write $(REPORTS)/decap-record-damaged.json $(BUILD)/relaxed/cells.txt relaxed $(BUILD)/decap/caps/damaged.txt,^CAUGHT)
	@# just past / just inside each limit (issue 17): the check's own verdict (decap.py verdict) on a copy of
	@# this run's relaxed measurement (the --table above) with one figure of decap_3 moved to 0.99 / 1.01 x its limit
	@$(call record,fault-decap-c-low-past-caught,$(call decap_move,c-past,tt c 0.99) && tests/expect-fail.sh '$(DECAP_EDGE_CELL): .*FAIL: C [0-9.]+ fF < 7\.5 fF/um\^2 x gate' -- $(call decap_judge,c-past),^CAUGHT)
	@$(call record,decap-c-low-inside-passes,$(call decap_move,c-inside,tt c 1.01) && $(call decap_judge,c-inside),^CHECK-COMPLETE spice/decap/)
	@$(call record,fault-decap-cfull-low-past-caught,$(call decap_move,cfull-past,tt c_full 0.99) && tests/expect-fail.sh '$(DECAP_EDGE_CELL): .*FAIL: C_full [0-9.]+ fF < 0\.5 C' -- $(call decap_judge,cfull-past),^CAUGHT)
	@$(call record,decap-cfull-low-inside-passes,$(call decap_move,cfull-inside,tt c_full 1.01) && $(call decap_judge,cfull-inside),^CHECK-COMPLETE spice/decap/)
	@$(call record,fault-decap-leakage-high-past-caught,$(call decap_move,leak-high-past,ss leak 1.01) && tests/expect-fail.sh '$(DECAP_EDGE_CELL): .*FAIL: leakage ss 1\.010e-10 A > 1e-10 A' -- $(call decap_judge,leak-high-past),^CAUGHT)
	@$(call record,decap-leakage-high-inside-passes,$(call decap_move,leak-high-inside,ss leak 0.99) && $(call decap_judge,leak-high-inside),^CHECK-COMPLETE spice/decap/)
	@$(call record,fault-decap-leakage-low-past-caught,$(call decap_move,leak-low-past,ss leak -1.01) && tests/expect-fail.sh '$(DECAP_EDGE_CELL): .*FAIL: leakage ss -1\.010e-10 A > 1e-10 A' -- $(call decap_judge,leak-low-past),^CAUGHT)
	@$(call record,decap-leakage-low-inside-passes,$(call decap_move,leak-low-inside,ss leak -0.99) && $(call decap_judge,leak-low-inside),^CHECK-COMPLETE spice/decap/)
	@# an error is not a catch: a copy of the table without decap_3's tt row (not measured) is decap.py's ERROR
	@# (exit 2), which tests/expect-fail.sh reports as ERROR (exit 1) even with the C-low reason
	@$(call record,error-decap-unmeasured-not-caught,mkdir -p $(BUILD)/decap/edges && awk -F'\t' '!($$1 == "$(DECAP_EDGE_CELL)" && $$3 == "tt")' $(BUILD)/decap/relaxed.tsv > $(BUILD)/decap/edges/unmeasured.tsv && ! cmp -s $(BUILD)/decap/relaxed.tsv $(BUILD)/decap/edges/unmeasured.tsv && { tests/expect-fail.sh '$(DECAP_EDGE_CELL): .*FAIL: C [0-9.]+ fF < 7\.5 fF/um\^2 x gate' -- $(call decap_judge,unmeasured); [ $$? -eq 1 ]; },^ERROR: exit status 2 )

# The decap cases' copies: $(call decap_move,NAME,CORNER FIGURE FACTOR) writes copy NAME of this run's relaxed
# table with decap_3's FIGURE at CORNER set to FACTOR x its limit; $(call decap_judge,NAME) judges it.
DECAP_EDGE_CELL := wicktap__decap_3
decap_move = $(PYTHON_EXE) flows/decap/decap.py move $(BUILD)/decap/relaxed.tsv $(BUILD)/relaxed/cells.txt $(BUILD)/decap/edges/$(1).tsv $(DECAP_EDGE_CELL) $(2)
decap_judge = $(PYTHON_EXE) flows/decap/decap.py verdict $(BUILD)/decap/edges/$(1).tsv $(BUILD)/relaxed/cells.txt $(REPORTS)/decap-edges relaxed

# Decap C/area against the kit's (docs/targets.tsv decap.c_area.*): a TARGET, not a gate -- flows/unmet lists
# a decap that misses it in reports/unmet.md and `make test` does not fail on it. It is read like for like from
# this run's re-measured chosen decaps ($(REPORTS)/decap-chosen.md, flows/decap/checks.mk). Its edges: a copy of
# this run's unmet inputs with one chosen decap's ratio at 0.99 / 1.01 x the target must be listed / not listed by
# unmet.py (it reads this run's tie levels and char.md too: after the sign-off and char-docs-equal).
POST_SIGNOFF_TARGETS += decap-target-edges
.PHONY: decap-target-edges
# $(call decap_target,NAME,PROFILE CELL FACTOR): the moved copy NAME of this run's inputs; then unmet.py on it
decap_target = $(PYTHON_EXE) flows/decap/target_edge.py $(BUILD) $(BUILD)/decap/target-edges/$(1) $(2)
decap-target-edges: char-docs-equal
	@$(call record,fault-decap-target-minimum-past-listed,$(call decap_target,min-past,minimum wicktap__decap_12 0.99) && tests/expect-fail.sh '^\+\| decap\.c_area\.minimum \| wicktap__decap_12 \| minimum \| tt \| 1\.188 \| >= 1\.2 ' -- $(PYTHON_EXE) flows/unmet/unmet.py check reports/unmet.md --build $(BUILD)/decap/target-edges/min-past,^CAUGHT)
	@$(call record,decap-target-minimum-inside-not-listed,$(call decap_target,min-inside,minimum wicktap__decap_12 1.01) && $(PYTHON_EXE) flows/unmet/unmet.py write $(BUILD)/decap/target-edges/min-inside.md --build $(BUILD)/decap/target-edges/min-inside && ! grep '^| decap.c_area.minimum | wicktap__decap_12 ' $(BUILD)/decap/target-edges/min-inside.md && grep -q '^| decap.c_area.minimum | wicktap__decap_3 ' $(BUILD)/decap/target-edges/min-inside.md && echo DECAP-TARGET-INSIDE minimum wicktap__decap_12 at 1.212 not listed,^DECAP-TARGET-INSIDE minimum )
	@$(call record,fault-decap-target-relaxed-past-listed,$(call decap_target,rel-past,relaxed wicktap__decap_4 0.99) && tests/expect-fail.sh '^\+\| decap\.c_area\.relaxed \| wicktap__decap_4 \| relaxed \| tt \| 0\.990 \| >= 1\.0 ' -- $(PYTHON_EXE) flows/unmet/unmet.py check reports/unmet.md --build $(BUILD)/decap/target-edges/rel-past,^CAUGHT)
	@$(call record,decap-target-relaxed-inside-not-listed,$(call decap_target,rel-inside,relaxed wicktap__decap_4 1.01) && $(PYTHON_EXE) flows/unmet/unmet.py write $(BUILD)/decap/target-edges/rel-inside.md --build $(BUILD)/decap/target-edges/rel-inside && ! grep '^| decap.c_area.relaxed | wicktap__decap_4 ' $(BUILD)/decap/target-edges/rel-inside.md && echo DECAP-TARGET-INSIDE relaxed wicktap__decap_4 at 1.010 not listed,^DECAP-TARGET-INSIDE relaxed )

# Rewrites the committed lib/<profile>/$(DECAP_CAPS) from a fresh decap measurement (after a change
# of the decap cells or of the extraction recipe; never edit those files by hand) and the decap
# datasheets' capacitance lines from them. The decap check's own verdict is shown, but its
# limits do not stop the publication.
decap-caps: library
	@mkdir -p $(REPORTS)/decap
	@for p in $(PROFILES); do rm -f $(call DECAP_RECORD,$$p); \
	  $(PYTHON_EXE) flows/decap/decap.py check $(BUILD)/$$p/wicktap.gds $(BUILD)/$$p/cells.txt $(BUILD)/decap/$$p $(REPORTS)/decap $$p | grep -E '^SPICE decap' ; \
	  mkdir -p lib/$$p && $(PYTHON_EXE) flows/decap/caps.py write $(call DECAP_RECORD,$$p) $(BUILD)/$$p/cells.txt $$p lib/$$p/$(DECAP_CAPS) || exit 1; done
	$(PYTHON_EXE) flows/char/docs.py --decap-caps lib/datasheets $(PROFILES)

# Re-sizing of the spare gates for rise/fall balance at FO4 on the extracted netlist
# (not in `make test`: ~500 CPU s; RESIZE_JOBS runs side by side, default every core); writes
# reports/resize.md. `make test` re-measures its chosen rows (flows/resize/checks.mk).
resize: library
	$(WICKTAP) resize-candidates --profile all --out $(BUILD)/resize
	$(PYTHON_EXE) flows/resize/resize.py $(BUILD)/resize $(BUILD) $(BUILD)/resize/work reports/resize.md

# The exhaustive decap enumeration (not in `make test`: ~3000 candidates); rewrites reports/decap-sizing.md.
# `make test` re-measures its chosen rows (flows/decap/checks.mk).
decap-sizing: $(WICKTAP)
	$(WICKTAP) decap-candidates --profile all --out $(BUILD)/decap-sizing
	@for p in $(PROFILES); do $(PYTHON_EXE) flows/decap/decap.py sweep $(BUILD)/decap-sizing/$$p/candidates.gds $(BUILD)/decap-sizing/$$p/candidates.tsv $(BUILD)/decap-sizing/$$p/work $(BUILD)/decap-sizing/$$p/measured.tsv || exit 1; done
	$(PYTHON_EXE) flows/decap/report.py $(BUILD)/decap-sizing $(BUILD)/decap > reports/decap-sizing.md

# Re-searches every spare gate's placement (not in `make test`: ~11 min on 8 cores); its lines
# replace the gate::CHOICES table in crates/cells/src/gate.rs.
choices: $(WICKTAP)
	$(WICKTAP) choices --profile all > $(REPORTS)/choices.txt
	@echo "$(REPORTS)/choices.txt: paste into gate::CHOICES"

summary:
	@$(PYTHON_EXE) tests/summary.py $(REPORTS) $(PROFILES) --unmet $(REPORTS)/unmet.md

clean:
	rm -rf $(BUILD)
