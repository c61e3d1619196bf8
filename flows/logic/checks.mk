# Logic cells (Release 3a), flows/logic/logic.py on Magic RC-extracted netlists:
#   logic-func-<p>     every input combination at tt and ss (one ngspice run per corner, all cells)
#                      equals the Verilog model in Icarus, Y within 10 % of the rails
#   logic-delays-<p>   tt delays re-measured at the specify point on this bench (not the Liberty's);
#                      the committed crates/views/src/gate_delays.tsv (from our tt Liberty,
#                      flows/char/specify.py) within 10 %
#   logic-specify-<p>  build/<p>/wicktap.v carries exactly the committed delays
# Damaged copies that must be caught: A1/B1 labels swapped on AOI21 (LVS + functional), the NAND2
# series node cut (LVS + functional), the only contact of a node removed (minimum; LVS), one
# delay halved in the table (delays), one delay edited in the Verilog (specify).
# `make logic-report` (~130 s; make test rebuilds it: logic-report-check) re-measures ours and the kit cells and rewrites
# reports/spare-vs-kit.md.

LOGIC_PY  = $(PYTHON_EXE) flows/logic/logic.py
LOGIC_TSV = crates/views/src/gate_delays.tsv
LOGIC_DIR = $(BUILD)/logic
LOGIC_FAULTS = swap_a1_b1:relaxed:wicktap__aoi21_1 swap_a1_b1:minimum:wicktap__aoi21_2 \
               cut_series:relaxed:wicktap__nand2_1 cut_series:minimum:wicktap__nand2_1 \
               only_contact:minimum:wicktap__nand2_1

TEST_TARGETS += logic
.PHONY: logic logic-report

logic:
	@mkdir -p $(LOGIC_DIR) $(BUILD)/reports
	@for p in $(PROFILES); do $(call record,logic-func-$$p,$(LOGIC_PY) func $(BUILD)/$$p $(LOGIC_DIR)/func-$$p $$p,^LOGIC-COMPLETE$$); done
	@for p in $(PROFILES); do $(call record,logic-delays-$$p,$(LOGIC_PY) delays $(BUILD)/$$p $(LOGIC_DIR)/delays-$$p $$p $(LOGIC_TSV),^LOGIC-COMPLETE$$); done
	@for p in $(PROFILES); do $(call record,logic-specify-$$p,$(LOGIC_PY) specify $(BUILD)/$$p $$p $(LOGIC_TSV),^LOGIC-COMPLETE$$); done
	@for f in $(LOGIC_FAULTS); do set -- $${f//:/ }; $(call record,fault-logic-$$1-$$2-caught,flows/logic/fault.sh $$1 $$2 $$3 $(BUILD) $(LOGIC_DIR)/faults,^FAULT-LOGIC $$1 $$3 $$2 lvs=CAUGHT); done
	@$(call record,fault-logic-delay-halved-caught,flows/logic/fault_delays.sh table $(BUILD) $(LOGIC_DIR) $(LOGIC_TSV),^EXPECT-FAIL CAUGHT$$)
	@$(call record,fault-logic-specify-edited-caught,flows/logic/fault_delays.sh verilog $(BUILD) $(LOGIC_DIR) $(LOGIC_TSV),^EXPECT-FAIL CAUGHT$$)

logic-report: library
	$(LOGIC_PY) report $(BUILD) $(LOGIC_DIR)/report reports/spare-vs-kit.md

# reports/spare-vs-kit.md rebuilt by `make test` (the bench of `make logic-report`, ours and the kit
# cells re-measured, ~130 s on 2 cores) into build/ and compared with the committed file; a copy with
# one area edited is caught.
TEST_TARGETS += logic-report-check
.PHONY: logic-report-check
logic-report-check: library
	@mkdir -p $(LOGIC_DIR) $(REPORTS)
	@rm -f $(REPORTS)/spare-vs-kit.md
	@$(call record,logic-report-equal,$(LOGIC_PY) report $(BUILD) $(LOGIC_DIR)/report-check $(REPORTS)/spare-vs-kit.md && tests/same.sh reports/spare-vs-kit.md $(REPORTS)/spare-vs-kit.md,^SAME-COMPLETE)
	@$(call record,fault-logic-report-edited-caught,sed 's/^| inv_1 | inv_1 | 3\.75 /| inv_1 | inv_1 | 3.76 /' reports/spare-vs-kit.md > $(REPORTS)/spare-vs-kit-damaged.md && ! cmp -s reports/spare-vs-kit.md $(REPORTS)/spare-vs-kit-damaged.md && tests/expect-fail.sh 'spare-vs-kit-damaged.md .* differ' -- tests/same.sh $(REPORTS)/spare-vs-kit-damaged.md $(REPORTS)/spare-vs-kit.md,^CAUGHT)
