# Logic cells (Release 3a), flows/logic/logic.py on Magic RC-extracted netlists:
#   logic-func-<p>     every input combination at tt and ss (one ngspice run per corner, all cells)
#                      equals the Verilog model in Icarus, Y within 10 % of the rails
#   logic-delays-<p>   tt delays re-measured at the specify point on this bench (not the Liberty's);
#                      the committed crates/views/src/gate_delays.tsv (from our tt Liberty,
#                      flows/char/specify.py) within 10 %
#   logic-specify-<p>  build/<p>/wicktap.v carries exactly the committed delays
# Damaged copies that must be caught: A1/B1 labels swapped on AOI21 (LVS + functional), the NAND2
# series node cut (LVS + functional), the only contact of a node removed (minimum; LVS), one
# delay halved in the table (delays), one delay edited in the Verilog (specify). Each is caught only by
# the check's FAIL verdict with the reason of its damage (tests/expect-fail.sh inside fault.sh and
# fault_delays.sh, and in logic-edges below); an ERROR of the check (exit 2) is never a catch.
# `make logic-report` (~130 s; make test rebuilds it: logic-report-check) re-measures ours and the kit cells and rewrites
# reports/spare-vs-kit.md.

LOGIC_PY  = $(PYTHON_EXE) flows/logic/logic.py
LOGIC_TSV = crates/views/src/gate_delays.tsv
LOGIC_DIR = $(BUILD)/logic
LOGIC_FAULTS = swap_a1_b1:relaxed:wicktap__aoi21_1 swap_a1_b1:minimum:wicktap__aoi21_2 \
               cut_series:relaxed:wicktap__nand2_1 cut_series:minimum:wicktap__nand2_1 \
               only_contact:minimum:wicktap__nand2_1

TEST_TARGETS += logic
.PHONY: logic logic-report logic-edges

logic:
	@mkdir -p $(LOGIC_DIR) $(BUILD)/reports
	@for p in $(PROFILES); do $(call record,logic-func-$$p,$(LOGIC_PY) func $(BUILD)/$$p $(LOGIC_DIR)/func-$$p $$p,^LOGIC-COMPLETE$$); done
	@for p in $(PROFILES); do $(call record,logic-delays-$$p,$(LOGIC_PY) delays $(BUILD)/$$p $(LOGIC_DIR)/delays-$$p $$p $(LOGIC_TSV),^LOGIC-COMPLETE$$); done
	@for p in $(PROFILES); do $(call record,logic-specify-$$p,$(LOGIC_PY) specify $(BUILD)/$$p $$p $(LOGIC_TSV),^LOGIC-COMPLETE$$); done
	@for f in $(LOGIC_FAULTS); do set -- $${f//:/ }; $(call record,fault-logic-$$1-$$2-caught,flows/logic/fault.sh $$1 $$2 $$3 $(BUILD) $(LOGIC_DIR)/faults,^FAULT-LOGIC $$1 $$3 $$2 lvs=CAUGHT func=(CAUGHT|n/a)$$); done
	@$(call record,fault-logic-delay-halved-caught,flows/logic/fault_delays.sh table $(BUILD) $(LOGIC_DIR) $(LOGIC_TSV),^CAUGHT )
	@# an error is not a catch: an empty re-measurement (nothing measured) is `logic.py compare`'s ERROR (exit 2),
	@# which tests/expect-fail.sh reports as ERROR (exit 1) even with a FAIL-row reason
	@$(call record,error-logic-unmeasured-not-caught,head -1 $(LOGIC_DIR)/delays-minimum/measured.tsv > $(LOGIC_DIR)/unmeasured.tsv && { tests/expect-fail.sh '^\| wicktap__nand2_1 \| A->Y \| .* \| FAIL \|' -- $(LOGIC_PY) compare $(LOGIC_DIR)/unmeasured.tsv $(LOGIC_TSV) minimum; [ $$? -eq 1 ]; },^ERROR: exit status 2 )
	@$(call record,fault-logic-specify-edited-caught,flows/logic/fault_delays.sh verilog $(BUILD) $(LOGIC_DIR) $(LOGIC_TSV),^CAUGHT )
	@$(MAKE) --no-print-directory logic-edges

logic-report: library
	$(LOGIC_PY) report $(BUILD) $(LOGIC_DIR)/report reports/spare-vs-kit.md

# Just past / just inside (issue 17), the logic recipe's last records; each judges a copy of this run's own
# measurement with the check's real verdict code, no new simulation:
#   swing: a copy of logic-func-relaxed's ss waveforms (func-relaxed/ss/func.dat) with inv_1's settled Y nearest
#     the limit moved 1 mV past / inside it (Y high >= 0.9 VDD, Y low <= 0.1 VDD), judged by `logic.py func-verdict`;
#   delays: a copy of logic-delays-minimum's measured.tsv with nand2_1 A->Y rise set so that the committed delay
#     is 10.5 % / 9.5 % above it (and below it), judged by `logic.py compare` (TOL 10 %).
LOGIC_EDGES = $(LOGIC_DIR)/edges
# $(call logic_level,NAME,high|low past|inside) moves copy NAME, $(call logic_func,NAME) judges it;
# $(call logic_delay,NAME,FACTOR) and $(call logic_compare,NAME) the same for the delays
logic_level = $(LOGIC_PY) move-level $(LOGIC_DIR)/func-relaxed $(LOGIC_EDGES)/$(1) ss wicktap__inv_1 $(2) --prof $(BUILD)/relaxed
logic_func = $(LOGIC_PY) func-verdict $(BUILD)/relaxed $(LOGIC_EDGES)/$(1) relaxed
logic_delay = $(LOGIC_PY) move-delay $(LOGIC_DIR)/delays-minimum/measured.tsv $(LOGIC_TSV) $(LOGIC_EDGES)/$(1).tsv minimum wicktap__nand2_1 A rise $(2)
logic_compare = $(LOGIC_PY) compare $(LOGIC_EDGES)/$(1).tsv $(LOGIC_TSV) minimum
# A hand edit of the committed relaxed Verilog read by the functional check that reads the real one: nand2_1's model
# made a NOR (tests/plant.sh: exactly that line), judged by `logic.py func-verdict` (Icarus on the edited models against
# a copy of logic-func-relaxed's own tt/ss waveforms, no new simulation); it must FAIL where the extracted nand2_1
# and the edited model disagree (in=01: Y high, the model says 0).
LOGIC_V_EDITED = $(LOGIC_EDGES)/verilog-edited
LOGIC_V_EDIT := /^module wicktap__nand2_1 /,/^endmodule/s/assign Y = ~(A & B);/assign Y = ~(A | B);/
LOGIC_V_FAIL := ^  FAIL: wicktap__nand2_1 (tt|ss): in=01 Y=1\.[0-9]+V Verilog=0
logic-edges:
	@$(call record,fault-logic-swing-high-past-caught,$(call logic_level,swing-high-past,high past) && tests/expect-fail.sh '^  FAIL: wicktap__inv_1 ss: in=[01]+ Y=1\.439V Verilog=1' -- $(call logic_func,swing-high-past),^CAUGHT)
	@$(call record,logic-swing-high-inside-passes,$(call logic_level,swing-high-inside,high inside) && $(call logic_func,swing-high-inside),^LOGIC-COMPLETE$$)
	@$(call record,fault-logic-swing-low-past-caught,$(call logic_level,swing-low-past,low past) && tests/expect-fail.sh '^  FAIL: wicktap__inv_1 ss: in=[01]+ Y=0\.161V Verilog=0' -- $(call logic_func,swing-low-past),^CAUGHT)
	@$(call record,logic-swing-low-inside-passes,$(call logic_level,swing-low-inside,low inside) && $(call logic_func,swing-low-inside),^LOGIC-COMPLETE$$)
	@$(call record,fault-logic-delay-high-past-caught,$(call logic_delay,delay-high-past,1.105) && tests/expect-fail.sh '^\| wicktap__nand2_1 \| A->Y \| .* \| 10\.5 / [0-9.]+ \| FAIL \|' -- $(call logic_compare,delay-high-past),^CAUGHT)
	@$(call record,logic-delay-high-inside-passes,$(call logic_delay,delay-high-inside,1.095) && $(call logic_compare,delay-high-inside),^LOGIC-COMPLETE$$)
	@$(call record,fault-logic-delay-low-past-caught,$(call logic_delay,delay-low-past,0.895) && tests/expect-fail.sh '^\| wicktap__nand2_1 \| A->Y \| .* \| 10\.5 / [0-9.]+ \| FAIL \|' -- $(call logic_compare,delay-low-past),^CAUGHT)
	@$(call record,logic-delay-low-inside-passes,$(call logic_delay,delay-low-inside,0.905) && $(call logic_compare,delay-low-inside),^LOGIC-COMPLETE$$)
	@$(call record,fault-verilog-function-edited-caught,rm -rf $(LOGIC_V_EDITED) && mkdir -p $(LOGIC_V_EDITED)/prof && cp $(BUILD)/relaxed/cells.txt $(LOGIC_V_EDITED)/prof/ && tests/plant.sh lib/relaxed/wicktap.v $(LOGIC_V_EDITED)/prof/wicktap.v '$(LOGIC_V_EDIT)' && for k in tt ss; do mkdir -p $(LOGIC_V_EDITED)/work/$$k && cp $(LOGIC_DIR)/func-relaxed/$$k/func.dat $(LOGIC_DIR)/func-relaxed/$$k/probes.tsv $(LOGIC_V_EDITED)/work/$$k/ || exit 2; done && tests/expect-fail.sh '$(LOGIC_V_FAIL)' -- $(LOGIC_PY) func-verdict $(LOGIC_V_EDITED)/prof $(LOGIC_V_EDITED)/work relaxed,^CAUGHT)
# reports/spare-vs-kit.md rebuilt by `make test` (the bench of `make logic-report`, ours and the kit
# cells re-measured, ~130 s on 2 cores) into build/ and compared with the committed file; a stale figure
# planted in a copy (relaxed inv_1's area 3.75 -> 3.76) is caught by that comparison on its line.
LOGIC_REPORT_DAMAGE := 0,/^| inv_1 | inv_1 | 3\.75 /s//| inv_1 | inv_1 | 3.76 /
TEST_TARGETS += logic-report-check
.PHONY: logic-report-check
logic-report-check: library
	@mkdir -p $(LOGIC_DIR) $(REPORTS)
	@rm -f $(REPORTS)/spare-vs-kit.md
	@$(call record,logic-report-equal,$(LOGIC_PY) report $(BUILD) $(LOGIC_DIR)/report-check $(REPORTS)/spare-vs-kit.md && tests/same.sh reports/spare-vs-kit.md $(REPORTS)/spare-vs-kit.md,^SAME-COMPLETE)
	@$(call record,fault-logic-report-edited-caught,$(call stale_figure,reports/spare-vs-kit.md,$(REPORTS)/spare-vs-kit-damaged.md,$(LOGIC_REPORT_DAMAGE),\| inv_1 \| inv_1 \| 3\.76 /,$(REPORTS)/spare-vs-kit.md),^CAUGHT)
