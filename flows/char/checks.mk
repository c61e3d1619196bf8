# Release 3b: NLDM Liberty (flows/char). Included by the top Makefile.
#
#   make char        characterize both profiles x 3 corners (one ngspice run each, 2 at a time)
#                    and write build/char/<profile>/wicktap__<corner>.lib with `wicktap liberty`
#   make char-lib    copy them to lib/<profile>/ (the committed Liberty)
#   make char-docs   datasheets (lib/datasheets/) and reports/char.md (after simulating the limits and
#                    running the independent bench, flows/bench: make bench-compare)
#   make specify     Verilog specify delays (crates/views/src/gate_delays.tsv) from the tt Liberty
#   make char-check  (in `make test`) the checks below, each with a damaged copy
#   make char-limits (in `make test`) limits and footprints (flows/char/limits.py), boundary cases
CHAR_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
CHAR_LIBS = $(foreach p,$(PROFILES),$(foreach c,$(CHAR_CORNERS),$(BUILD)/char/$(p)/wicktap__$(c).lib))
CHAR_COMMITTED = $(foreach p,$(PROFILES),$(foreach c,$(CHAR_CORNERS),lib/$(p)/wicktap__$(c).lib))

.PHONY: char char-lib char-docs char-check char-limits char-test specify char-offgrid-edges char-hand char-docs-equal
# char-limits and char-hand read this run's characterization (build/char): in `make test` they run
# after char-check and its off-grid edges, side by side (two goals of one sub-make: under -j each takes a job slot)
TEST_TARGETS += char-test
char-test:
	@$(MAKE) --no-print-directory char-check
	@$(MAKE) --no-print-directory char-offgrid-edges
	@$(MAKE) --no-print-directory char-limits char-hand

char: library $(WICKTAP)
	$(PYTHON_EXE) flows/char/run_all.py $(BUILD) $(WICKTAP) $(PROFILES)

char-lib: char
	@for p in $(PROFILES); do mkdir -p lib/$$p; for c in $(CHAR_CORNERS); do cp $(BUILD)/char/$$p/wicktap__$$c.lib lib/$$p/; done; done
	@echo "lib/: Liberty copied for $(PROFILES) x $(CHAR_CORNERS)"

specify:
	$(PYTHON_EXE) flows/char/specify.py write crates/views/src/gate_delays.tsv $(PROFILES)
	@echo "gate_delays.tsv rewritten: run make and make lib so the Verilog carries it"

char-docs:
	@mkdir -p $(BUILD)/reports
	@# the Limits section quotes the independent simulation of the committed Liberty: made fresh here
	$(PYTHON_EXE) flows/char/limits.py sim-all $(BUILD) $(CHAR_COMMITTED)
	@# the hand measurements behind the issue-13 fixes, on this characterization's netlists and Liberty
	$(CHAR_HAND)
	$(WICKTAP) redundancy --profile all --out $(BUILD) > $(BUILD)/reports/char-redundancy.md
	@# the independent bench's comparisons of the committed Liberty (flows/bench): made fresh here
	$(MAKE) --no-print-directory bench-compare
	$(PYTHON_EXE) flows/char/docs.py $(BUILD) $(BUILD)/reports/char-redundancy.md $(PROFILES)

# The hand measurements (flows/char/hand.py: own small decks on this run's characterization netlists
# and Liberty) for reports/char.md "Figures fixed at their source"; in `make test` after char-limits.
CHAR_HAND = $(PYTHON_EXE) flows/char/hand.py $(BUILD) $(BUILD)/reports/char-hand.md $(PROFILES)
char-hand:
	@mkdir -p $(REPORTS)
	@rm -f $(REPORTS)/char-hand.md
	@$(call record,char-hand-measured,$(CHAR_HAND),^HAND-DONE )

# reports/char.md and every datasheet (lib/datasheets: the .md and both PNGs) rebuilt from this run
# (after the sign-off phase of `make test`, when char-test and bench have written their results:
# the characterization's stats and off-grid tables, the limits simulation, the hand measurements,
# the bench's comparisons) into $(CHAR_DOCS_OUT), and compared with the committed files byte for
# byte. The runs' seconds go to $(REPORTS)/char-times.md, not into char.md. A stale figure planted in a
# copy of char.md (the first row's ngspice launches, N -> 1N) and of a datasheet's body (inv_1's tt A->Y
# cell_rise, a 1 put before it), and a byte of a datasheet picture changed, are each caught by that same
# comparison on the line (the picture: the file) planted ($(call stale_figure) in the top Makefile).
POST_SIGNOFF_TARGETS += char-docs-equal
CHAR_DOCS_OUT = $(REPORTS)/char-docs
# (sed scripts with a comma live in variables: make's $(call) splits on commas)
CHAR_REPORT_DAMAGE := 0,/^| relaxed | tt_025C_1v80 | \([0-9]*\) |/s//| relaxed | tt_025C_1v80 | 1\1 |/
DATASHEET_DAMAGE := s/^| tt_025C_1v80 | A→Y | \([0-9]\)/| tt_025C_1v80 | A→Y | 1\1/
DATASHEET_DIFF := \| tt_025C_1v80 \| A→Y \| 1[0-9.]+ /
char-docs-equal:
	@mkdir -p $(REPORTS)
	@rm -rf $(CHAR_DOCS_OUT)
	@$(call record,char-report-equal,$(WICKTAP) redundancy --profile all --out $(BUILD) > $(REPORTS)/char-redundancy.md && $(PYTHON_EXE) flows/char/docs.py $(BUILD) $(REPORTS)/char-redundancy.md $(PROFILES) --out $(CHAR_DOCS_OUT)/char.md $(CHAR_DOCS_OUT)/datasheets && tests/same.sh reports/char.md $(CHAR_DOCS_OUT)/char.md,^SAME-COMPLETE)
	@$(call record,datasheets-equal-rebuild,tests/same_dir.sh lib/datasheets $(CHAR_DOCS_OUT)/datasheets,^SAME-COMPLETE)
	@$(call record,fault-char-report-edited-caught,$(call stale_figure,reports/char.md,$(REPORTS)/char-damaged.md,$(CHAR_REPORT_DAMAGE),\| relaxed \| tt_025C_1v80 \| 1[0-9]+ \|,$(CHAR_DOCS_OUT)/char.md),^CAUGHT)
	@$(call record,fault-datasheet-body-edited-caught,rm -rf $(REPORTS)/ds-body-damaged && cp -r lib/datasheets $(REPORTS)/ds-body-damaged && tests/plant.sh lib/datasheets/wicktap__inv_1.md $(REPORTS)/ds-body-damaged/wicktap__inv_1.md '$(DATASHEET_DAMAGE)' && tests/expect-fail.sh '^< $(DATASHEET_DIFF)' -- tests/same_dir.sh $(REPORTS)/ds-body-damaged $(CHAR_DOCS_OUT)/datasheets,^CAUGHT)
	@# (a picture has no line: the byte changed is guarded by cmp, an unchanged copy is an error (exit 2), and the catch is diff's verdict on that file)
	@$(call record,fault-datasheet-picture-edited-caught,rm -rf $(REPORTS)/ds-png-damaged && cp -r lib/datasheets $(REPORTS)/ds-png-damaged && printf '\x00' | dd of=$(REPORTS)/ds-png-damaged/wicktap__nand2_1_delay.png bs=1 seek=100 conv=notrunc status=none && { ! cmp -s lib/datasheets/wicktap__nand2_1_delay.png $(REPORTS)/ds-png-damaged/wicktap__nand2_1_delay.png || { echo "ERROR: byte 100 of the picture was already that byte: nothing planted"; exit 2; }; } && echo "PLANTED lib/datasheets/wicktap__nand2_1_delay.png: byte 100 set to 0"  && tests/expect-fail.sh '^Binary files .*/ds-png-damaged/wicktap__nand2_1_delay.png and .* differ$$' -- tests/same_dir.sh $(REPORTS)/ds-png-damaged $(CHAR_DOCS_OUT)/datasheets,^CAUGHT)

CHAR_CHECK = flows/char/checks.sh $(1) $(BUILD) $(PYTHON_EXE) $(PROFILES)
char-check:
	@$(call record,char-characterize,$(PYTHON_EXE) flows/char/run_all.py $(BUILD) $(WICKTAP) $(PROFILES),^CHECK-COMPLETE char/run_all)
	@$(call record,char-lib-equal-build,$(call CHAR_CHECK,equal),^CHAR-CHECK-COMPLETE equal$$)
	@$(call record,char-sta-read,$(call CHAR_CHECK,sta),^CHAR-CHECK-COMPLETE sta$$)
	@$(call record,fault-char-sta-broken-caught,$(call CHAR_CHECK,sta-broken),^CHAR-CHECK-COMPLETE sta-broken$$)
	@$(call record,char-offgrid-interp,$(call CHAR_CHECK,offgrid),^CHAR-CHECK-COMPLETE offgrid$$)
	@$(call record,fault-char-delay-halved-caught,$(call CHAR_CHECK,halved),^CHAR-CHECK-COMPLETE halved$$)
	@$(call record,error-char-table-missing-not-caught,$(call CHAR_CHECK,missing),^ERROR: exit status 2 )
	@$(call record,specify-equals-liberty,$(PYTHON_EXE) flows/char/specify.py check crates/views/src/gate_delays.tsv $(PROFILES),^CHECK-COMPLETE char/specify)
	@$(call record,fault-specify-edited-caught,sed '5s/\t0\./\t9./' crates/views/src/gate_delays.tsv > $(BUILD)/reports/gd-damaged.tsv && tests/expect-fail.sh '^SPECIFY differs' -- $(PYTHON_EXE) flows/char/specify.py check $(BUILD)/reports/gd-damaged.tsv $(PROFILES),^CAUGHT)
	@$(call record,datasheets-every-cell,$(PYTHON_EXE) flows/char/docs.py --check $(BUILD) lib/datasheets $(PROFILES),^CHECK-COMPLETE char/datasheets)
	@$(call record,fault-datasheet-stale-caught,rm -rf $(BUILD)/reports/ds-damaged && cp -r lib/datasheets $(BUILD)/reports/ds-damaged && sed -i 's/^Area [0-9]/Area 9/' $(BUILD)/reports/ds-damaged/wicktap__inv_1.md && tests/expect-fail.sh '^DATASHEET wicktap__inv_1: area line' -- $(PYTHON_EXE) flows/char/docs.py --check $(BUILD) $(BUILD)/reports/ds-damaged $(PROFILES),^CAUGHT)
	@$(call record,fault-datasheet-decap-cap-caught,rm -rf $(BUILD)/reports/ds-cap-damaged && cp -r lib/datasheets $(BUILD)/reports/ds-cap-damaged && sed -i 's/^Capacitance \([0-9]\)/Capacitance 1\1/' $(BUILD)/reports/ds-cap-damaged/wicktap__decap_12.md && tests/expect-fail.sh '^DATASHEET wicktap__decap_12: capacitance line' -- $(PYTHON_EXE) flows/char/docs.py --check $(BUILD) $(BUILD)/reports/ds-cap-damaged $(PROFILES),^CAUGHT)

# The off-grid check (char.py check: |table - sim| / sim <= 10 %) just past / just inside its limit (issue 17):
# a copy of this run's relaxed tt measurement (char-characterize's table) with the off-grid re-simulation of
# OFFGRID_EDGE_ARC moved so that the committed tt Liberty's interpolation is 1.105 / 1.095 / 0.895 / 0.905 x it
# (flows/char/offgrid_edge.py, char.py's own interpolation), judged by char.py check as char-offgrid-interp is.
# (The specify delays have no such limit here: specify.py check wants the committed table byte for byte from
# the Liberty; their 10 % is the logic bench's, logic-delays, whose edges flows/logic/checks.mk holds.)
OFFGRID_LIB := lib/relaxed/wicktap__tt_025C_1v80.lib
OFFGRID_EDGE_ARC := wicktap__nor2_1 A cell_rise
# $(call offgrid_move,NAME,FACTOR) writes copy NAME; $(call offgrid_check,NAME) judges it
offgrid_move = $(PYTHON_EXE) flows/char/offgrid_edge.py $(OFFGRID_LIB) $(BUILD)/char/relaxed/char/tt_025C_1v80.tsv $(REPORTS)/offgrid-edges/$(1).tsv $(OFFGRID_EDGE_ARC) $(2)
offgrid_check = $(PYTHON_EXE) flows/char/char.py check $(OFFGRID_LIB) $(REPORTS)/offgrid-edges/$(1).tsv
OFFGRID_PAST = '^CHAR-CHECK BEYOND-10% $(word 1,$(OFFGRID_EDGE_ARC)) $(word 2,$(OFFGRID_EDGE_ARC)).{1,3}Y $(word 3,$(OFFGRID_EDGE_ARC)) .* 10\.5 %$$'
char-offgrid-edges:
	@$(call record,fault-char-offgrid-high-past-caught,$(call offgrid_move,high-past,1.105) && tests/expect-fail.sh $(OFFGRID_PAST) -- $(call offgrid_check,high-past),^CAUGHT)
	@$(call record,char-offgrid-high-inside-passes,$(call offgrid_move,high-inside,1.095) && $(call offgrid_check,high-inside),^CHECK-COMPLETE char/check$$)
	@$(call record,fault-char-offgrid-low-past-caught,$(call offgrid_move,low-past,0.895) && tests/expect-fail.sh $(OFFGRID_PAST) -- $(call offgrid_check,low-past),^CAUGHT)
	@$(call record,char-offgrid-low-inside-passes,$(call offgrid_move,low-inside,0.905) && $(call offgrid_check,low-inside),^CHECK-COMPLETE char/check$$)

# Limits (issue 13, flows/char/limits.py): every committed Liberty's max_capacitance against its
# own tables, every pin's max_transition, the footprints; an independent simulation at
# (max_transition, max_capacitance) of every arc and every constant output. The boundary cases are
# copies of this run's relaxed ss Liberty (build/char, written by char-characterize) with one
# figure moved just past / just inside its limit, each caught by the FAIL line naming it.
LIMITS := $(PYTHON_EXE) flows/char/limits.py
LIMITS_CORNER := ss_100C_1v60
LIMITS_BASE = $(BUILD)/char/relaxed/wicktap__$(LIMITS_CORNER).lib
LIMITS_DMG = $(REPORTS)/limits-damaged
# $(call limits_lib,NAME): where the copy NAME lives (the check reads the profile from the folder)
limits_lib = $(LIMITS_DMG)/$(1)/relaxed/wicktap__$(LIMITS_CORNER).lib
# $(call limits_copy,NAME,DAMAGE ARGS...): the base Liberty damaged into that copy
limits_copy = $(LIMITS) damage $(2) $(LIMITS_BASE) $(call limits_lib,$(1)) $(3)
# $(call limits_fault,NAME,DAMAGE,ARGS,FAIL LINE): the Liberty check must FAIL with FAIL LINE
limits_fault = $(call limits_copy,$(1),$(2),$(3)) && tests/expect-fail.sh '^LIMITS FAIL relaxed $(LIMITS_CORNER) $(4)' -- $(LIMITS) check $(call limits_lib,$(1))
# $(call limits_sim,NAME,CELLS): the simulation on copy NAME, only CELLS
limits_sim = $(LIMITS) sim $(call limits_lib,$(1)) $(BUILD)/char/relaxed/pex $(LIMITS_DMG)/$(1)/sim $(LIMITS_DMG)/$(1)/sim.tsv --cells '$(2)'
# $(call limits_sim_fault,NAME,CELLS,FAIL LINE)
limits_sim_fault = tests/expect-fail.sh '^LIMITS-SIM FAIL relaxed $(LIMITS_CORNER) $(3)' -- $(call limits_sim,$(1),$(2))
LIMITS_SIM_REF = $(LIMITS_DMG)/clean/sim.tsv
LIMITS_CHAR_TSV = $(BUILD)/char/relaxed/char/$(LIMITS_CORNER).tsv

char-limits:
	@$(call record,char-limits,$(LIMITS) check $(CHAR_COMMITTED),^CHECK-COMPLETE char/limits$$)
	@# just past / inside the transition limit: the load where nor2_1's worst transition is 1.01 / 0.99 x max_transition
	@$(call record,fault-char-maxcap-past-transition-caught,$(call limits_fault,past-transition,maxcap-transition,1.01 wicktap__nor2_1 Y,wicktap__nor2_1 Y: transition 1\.51[0-9]* ns at .* past max_transition 1\.5 ns),^CAUGHT)
	@$(call record,char-maxcap-inside-transition-passes,$(call limits_copy,inside-transition,maxcap-transition,0.99 wicktap__nor2_1 Y) && $(LIMITS) check $(call limits_lib,inside-transition),^CHECK-COMPLETE char/limits$$)
	@# just past / inside the grid: inv_1's max_capacitance (its tables' last load) x 1.01 / x 0.99
	@$(call record,fault-char-maxcap-past-grid-caught,$(call limits_fault,past-grid,maxcap-grid,1.01 wicktap__inv_1 Y,wicktap__inv_1 Y: max_capacitance 0\.0505 pF beyond the table.s last load 0\.05 pF),^CAUGHT)
	@$(call record,char-maxcap-inside-grid-passes,$(call limits_copy,inside-grid,maxcap-grid,0.99 wicktap__inv_1 Y) && $(LIMITS) check $(call limits_lib,inside-grid),^CHECK-COMPLETE char/limits$$)
	@$(call record,fault-char-tie-maxcap-missing-caught,$(call limits_fault,tie-missing,drop-maxcap,wicktap__tiehi_1 HI,wicktap__tiehi_1 HI: no max_capacitance$$),^CAUGHT)
	@$(call record,fault-char-max-transition-edited-caught,$(call limits_fault,max-transition,max-transition,1.6 wicktap__nand2_1 A,wicktap__nand2_1 A: max_transition 1\.6. not default_max_transition 1\.5 ns),^CAUGHT)
	@$(call record,fault-char-decap-kit-footprint-caught,$(call limits_fault,kit-footprint,footprint,sky130_fd_sc_hd__decap wicktap__decap_4,wicktap__decap_4: footprint sky130_fd_sc_hd__decap is the kit.s),^CAUGHT)
	@$(call record,fault-char-decap-shared-footprint-caught,$(call limits_fault,shared-footprint,footprint,wicktap__decap 'wicktap__decap_.*',footprint wicktap__decap shared by wicktap__decap_3.* has no output function),^CAUGHT)
	@# the independent simulation of every committed Liberty (results for reports/char.md)
	@$(call record,char-limits-sim,$(LIMITS) sim-all $(BUILD) $(CHAR_COMMITTED),^CHECK-COMPLETE char/limits-sim$$)
	@# its boundary cases on this run's relaxed ss Liberty: the clean copy, then nor2_1 A's rise_transition table
	@# scaled to 1.11 / 1.09 / 0.89 / 0.91 x the simulated value, its edges swapped, and tiehi_1's
	@# max_capacitance moved to the load where the measured return is 1.11 / 1.09 / 0.89 / 0.91 x max_transition
	@$(call record,char-limits-sim-boundary-base,$(call limits_copy,clean,maxcap-scale,1 wicktap__nor2_1 Y) && $(call limits_sim,clean,wicktap__nor2_1|wicktap__tiehi_1),^CHECK-COMPLETE char/limits-sim$$)
	@$(call record,fault-char-limits-sim-table-high-caught,$(call limits_copy,table-high,table-vs-sim,1.11 $(LIMITS_SIM_REF) wicktap__nor2_1 A rise) && $(call limits_sim_fault,table-high,wicktap__nor2_1,wicktap__nor2_1 Y: A->Y rise_transition .* 11\.0 % > 10 %),^CAUGHT)
	@$(call record,char-limits-sim-table-high-inside-passes,$(call limits_copy,table-high-inside,table-vs-sim,1.09 $(LIMITS_SIM_REF) wicktap__nor2_1 A rise) && $(call limits_sim,table-high-inside,wicktap__nor2_1),^CHECK-COMPLETE char/limits-sim$$)
	@$(call record,fault-char-limits-sim-table-low-caught,$(call limits_copy,table-low,table-vs-sim,0.89 $(LIMITS_SIM_REF) wicktap__nor2_1 A rise) && $(call limits_sim_fault,table-low,wicktap__nor2_1,wicktap__nor2_1 Y: A->Y rise_transition .* 11\.0 % > 10 %),^CAUGHT)
	@$(call record,char-limits-sim-table-low-inside-passes,$(call limits_copy,table-low-inside,table-vs-sim,0.91 $(LIMITS_SIM_REF) wicktap__nor2_1 A rise) && $(call limits_sim,table-low-inside,wicktap__nor2_1),^CHECK-COMPLETE char/limits-sim$$)
	@$(call record,fault-char-limits-sim-swapped-edge-caught,$(call limits_copy,swapped-edge,swap-edges,wicktap__nor2_1 A) && $(call limits_sim_fault,swapped-edge,wicktap__nor2_1,wicktap__nor2_1 Y: A->Y rise_transition),^CAUGHT)
	@$(call record,fault-char-limits-sim-tie-high-caught,$(call limits_copy,tie-high,tie-return,1.11 $(LIMITS_CHAR_TSV) wicktap__tiehi_1 HI) && $(call limits_sim_fault,tie-high,wicktap__tiehi_1,wicktap__tiehi_1 HI: return .* \+1[01]\.[0-9] % from max_transition),^CAUGHT)
	@$(call record,char-limits-sim-tie-high-inside-passes,$(call limits_copy,tie-high-inside,tie-return,1.09 $(LIMITS_CHAR_TSV) wicktap__tiehi_1 HI) && $(call limits_sim,tie-high-inside,wicktap__tiehi_1),^CHECK-COMPLETE char/limits-sim$$)
	@$(call record,fault-char-limits-sim-tie-low-caught,$(call limits_copy,tie-low,tie-return,0.89 $(LIMITS_CHAR_TSV) wicktap__tiehi_1 HI) && $(call limits_sim_fault,tie-low,wicktap__tiehi_1,wicktap__tiehi_1 HI: return .* -1[01]\.[0-9] % from max_transition),^CAUGHT)
	@$(call record,char-limits-sim-tie-low-inside-passes,$(call limits_copy,tie-low-inside,tie-return,0.91 $(LIMITS_CHAR_TSV) wicktap__tiehi_1 HI) && $(call limits_sim,tie-low-inside,wicktap__tiehi_1),^CHECK-COMPLETE char/limits-sim$$)
