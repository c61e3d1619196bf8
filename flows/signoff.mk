# wicktap sign-off: DRC (Magic drc(full) + KLayout sky130A_mr), LVS (Magic + netgen vs
# hand CDL), PEX + ngspice tie levels, fault harness -- for every profile.
#
#   include flows/signoff.mk          (from the top Makefile; add `signoff: build` there)
#   make -j$(nproc) signoff [PROFILES="relaxed minimum"] [BUILD=build]
#
# `signoff` needs $(BUILD)/<profile>/{cells.txt,wicktap.gds,<cell>.gds}.  It clears old
# records, runs the checks in a sub-make with -k (so one failure does not hide the others and
# -j runs the tool batches side by side), then flows/summary.py writes
# $(BUILD)/reports/signoff.md and exits non-zero on any failed or missing check.
# Per profile: make so-drc-minimum (both DRC tools over every layout), so-lvs-relaxed,
# so-mag-relaxed, so-faults-minimum (every damage class), so-faults-minimum-space_li (one class);
# one check alone: so-drc-magic-minimum-abut, so-lvs-relaxed-wicktap__tiehi_1.

PROFILES ?= relaxed minimum
BUILD ?= build
PYTHON_EXE ?= python3
KL_THREADS ?= 1
export KL_THREADS
# the profiles whose DRC batch also holds the planted rows of flows/drc/edges.py (a space just
# below / exactly at a kit spacing rule, judged after the sign-off by flows/drc/checks.mk): the
# rule is the kit's, the same for every profile, so one profile's batch carries them
SO_EDGE_PROFILES ?= minimum

SO_MK   := $(lastword $(MAKEFILE_LIST))
SO_TOP  := $(firstword $(MAKEFILE_LIST))
SO_FL   := $(patsubst %/,%,$(dir $(SO_MK)))
SO_ROOT := $(patsubst %/,%,$(dir $(SO_FL)))
SO_DIR   = $(BUILD)/signoff
SO_REP   = $(BUILD)/reports
SO_PY    = $(PYTHON_EXE)

.PHONY: signoff signoff-layouts signoff-checks

# The DRC layouts are built in a phase of their own: make -j hands a freed job slot to the
# target it was about to start, so a DRC run that waited on its layout would start only
# after every later check -- the longest runs last. Built first, they start first.
signoff: $(foreach p,$(PROFILES),$(BUILD)/$(p)/cells.txt $(BUILD)/$(p)/wicktap.gds)
	@$(SO_PY) $(SO_FL)/summary.py start $(SO_REP)
	-@$(MAKE) --no-print-directory -k -f $(SO_TOP) signoff-layouts BUILD=$(BUILD) PROFILES="$(PROFILES)"
	-@$(MAKE) --no-print-directory -k -f $(SO_TOP) signoff-checks BUILD=$(BUILD) PROFILES="$(PROFILES)"
	@$(SO_PY) $(SO_FL)/summary.py report $(SO_REP) $(BUILD) $(PROFILES)

# ---- per-profile targets (lists come from the scripts themselves: one source of truth)
# Each tool runs once per profile over everything it checks, not once per cell or layout
# (issue 22): one Magic and one KLayout run over the batch layout holding every DRC layout
# (flows/drc/build_layouts.py: layouts.gds, markers attributed by instance box), one Magic
# session + one netgen process for the LVS of every cell, one Magic run for the .mag view and
# one for the PEX of the tie cells; the fault harness runs each damage class once over all its
# damaged cells (so-faults-<profile>-<class>), then writes one record per cell. Every check
# keeps its own record.
#
# -j order: the longest runs (Magic and KLayout over the batch layout, the fault classes with
# DRC) of every profile are listed first, so that under -j they start first.

define SO_PROFILE
SO_CELLS_$(1)   := $$(shell cat $(BUILD)/$(1)/cells.txt 2>/dev/null)
SO_FCLASSES_$(1) := $$(if $$(SO_CELLS_$(1)),$$(shell $(SO_PY) $(SO_FL)/faults/faults.py --classes $(1)))
SO_LAY_$(1)     := $(SO_DIR)/$(1)/layouts

.PHONY: so-drc-$(1) so-drc-magic-$(1) so-drc-klayout-$(1) so-lvs-$(1) so-mag-$(1) so-pex-$(1) so-spice-$(1) so-faults-$(1)
so-drc-$(1): so-drc-magic-$(1) so-drc-klayout-$(1)
so-spice-$(1): so-spice-$(1)-tt so-spice-$(1)-ss

$$(SO_LAY_$(1))/layouts.txt $$(SO_LAY_$(1))/layouts.gds $$(SO_LAY_$(1))/layouts.tsv &: $(BUILD)/$(1)/wicktap.gds $(BUILD)/$(1)/cells.txt $(SO_FL)/drc/build_layouts.py $(SO_FL)/drc/edges.py
	$(SO_PY) $(SO_FL)/drc/build_layouts.py $(BUILD)/$(1) $$(SO_LAY_$(1)) $(if $(filter $(1),$(SO_EDGE_PROFILES)),--edges)

# DRC: one run per tool over the batch layout, one record per layout
so-drc-magic-$(1): $$(SO_LAY_$(1))/layouts.gds $$(SO_LAY_$(1))/layouts.tsv
	@$(SO_PY) $(SO_FL)/drc/magic_drc.py --batch $$(SO_LAY_$(1))/layouts.gds $$(SO_LAY_$(1))/layouts.tsv $(SO_DIR)/$(1)/drc $(SO_REP)/$(1)/checks $(1)
so-drc-klayout-$(1): $$(SO_LAY_$(1))/layouts.gds $$(SO_LAY_$(1))/layouts.tsv
	@$(SO_PY) $(SO_FL)/drc/klayout_drc.py --batch $$(SO_LAY_$(1))/layouts.gds $$(SO_LAY_$(1))/layouts.tsv $(SO_DIR)/$(1)/drc $(SO_REP)/$(1)/checks $(1)
# LVS of every cell (one Magic session, one netgen process), one record per cell
so-lvs-$(1):
	@$(SO_PY) $(SO_FL)/lvs/lvs.py --batch $(BUILD)/$(1) $(SO_ROOT)/tests/cases $(SO_DIR)/$(1)/lvs $(SO_REP)/$(1)/checks $(1)
# the generator's .mag view: one Magic process for all cells of the profile
so-mag-$(1):
	@$(SO_PY) $(SO_FL)/lvs/mag_view.py $(BUILD)/$(1) $(SO_DIR)/$(1)/mag $(SO_REP)/$(1)/checks $(1)
# PEX of the tie cells (one Magic process), then one ngspice run per corner
so-pex-$(1):
	@$(SO_PY) $(SO_FL)/spice/pex.py --batch $(BUILD)/$(1) $(SO_DIR)/$(1)/pex $(SO_REP)/$(1)/checks $(1)
so-spice-$(1)-tt so-spice-$(1)-ss: so-spice-$(1)-%: so-pex-$(1)
	@$(SO_PY) $(SO_FL)/spice/bench.py $$* $(SO_DIR)/$(1)/pex $(BUILD)/$(1)/cells.txt $(SO_ROOT)/tests/cases $(SO_DIR)/$(1)/spice $(SO_REP)/$(1)/checks $(1)
# faults: each class (and the clean copies) once over every target cell, then the records;
# the records step reads every class's result and fails a cell whose result is missing
so-faults-$(1): $$(addprefix so-faults-$(1)-,$$(SO_FCLASSES_$(1)))
	@$(SO_PY) $(SO_FL)/faults/faults.py --records $(BUILD)/$(1) $(SO_DIR)/$(1)/faults $(SO_REP)/$(1)/checks $(1)
so-faults-$(1)-%:
	@mkdir -p $(SO_DIR)/$(1)
	@$(SO_PY) $(SO_FL)/faults/faults.py --run $(BUILD)/$(1) $(SO_DIR)/$(1)/faults $(1) $$* > $(SO_DIR)/$(1)/faults-$$*.log 2>&1 || { tail -5 $(SO_DIR)/$(1)/faults-$$*.log; exit 1; }

# one check alone, one tool launch (not part of signoff-checks; the same record): a layout
# (so-drc-magic-<profile>-<layout>, so-drc-klayout-...) or a cell's LVS (so-lvs-<profile>-<cell>)
so-drc-magic-$(1)-%: $$(SO_LAY_$(1))/layouts.txt
	@$(SO_PY) $(SO_FL)/drc/magic_drc.py $$(SO_LAY_$(1))/$$*.gds $$* $(SO_DIR)/$(1)/drc $(SO_REP)/$(1)/checks $(1)
so-drc-klayout-$(1)-%: $$(SO_LAY_$(1))/layouts.txt
	@$(SO_PY) $(SO_FL)/drc/klayout_drc.py $$(SO_LAY_$(1))/$$*.gds $$* $(SO_DIR)/$(1)/drc $(SO_REP)/$(1)/checks $(1)
so-lvs-$(1)-%:
	@$(SO_PY) $(SO_FL)/lvs/lvs.py $(BUILD)/$(1)/$$*.gds $$* $(SO_ROOT)/tests/cases/$$*.cdl $(SO_DIR)/$(1)/lvs-single $(SO_REP)/$(1)/checks $(1)
endef
$(foreach p,$(PROFILES),$(eval $(call SO_PROFILE,$(p))))

signoff-layouts: $(foreach p,$(PROFILES),$(SO_LAY_$(p))/layouts.gds)
signoff-checks: $(foreach p,$(PROFILES),so-drc-magic-$(p)) $(foreach p,$(PROFILES),so-drc-klayout-$(p)) \
                $(foreach p,$(PROFILES),$(foreach k,$(filter space_% rail_mcon,$(SO_FCLASSES_$(p))) clean,so-faults-$(p)-$(k))) \
                $(foreach p,$(PROFILES),so-faults-$(p) so-lvs-$(p) so-mag-$(p) so-spice-$(p))

# Tie levels just past / just inside their limit (issue 17), after the sign-off (they read its tie bench):
# a copy of the bench's ngspice output (SO_DIR/minimum/spice/CORNER/ngspice.log) with one extracted (rc)
# level moved 1 mV past / inside VDD - 5 % (tie-hi) or 5 % of VDD (tie-lo) by flows/spice/level_edge.py,
# judged by the bench's own verdict (bench.py --from-log: the same deck and table, no ngspice run), at tt and ss.
TIE_EDGE_CELLS := hi:wicktap__tiehi_1:HI lo:wicktap__tielo_1:LO
POST_SIGNOFF_TARGETS += tie-edges
.PHONY: tie-edges
# $(call tie_move,NAME,CORNER,CELL,PIN,past|inside) writes copy NAME (only from this sign-off's bench: its record,
# which `signoff` clears first, must be there); $(call tie_judge,NAME,CORNER) judges it
tie_move = test -f $(SO_REP)/minimum/checks/spice__ngspice__$(2).json && $(SO_PY) $(SO_FL)/spice/level_edge.py $(SO_DIR)/minimum/spice/$(2)/ngspice.log $(SO_DIR)/tie-edges/$(1)/ngspice.log $(2) $(3) $(4) rc $(5)
tie_judge = $(SO_PY) $(SO_FL)/spice/bench.py $(2) $(SO_DIR)/minimum/pex $(BUILD)/minimum/cells.txt $(SO_ROOT)/tests/cases $(SO_DIR)/tie-edges/$(1) $(SO_REP)/tie-edges/$(1) minimum --from-log $(SO_DIR)/tie-edges/$(1)/ngspice.log
tie-edges:
	@for k in tt ss; do for sc in $(TIE_EDGE_CELLS); do IFS=: read -r s c pin <<<"$$sc"; \
	  $(call record,fault-tie-$$s-$$k-past-caught,$(call tie_move,$$s-$$k-past,$$k,$$c,$$pin,past) && tests/expect-fail.sh "\| $$c \| rc \| [A-Z]+ \| [0-9.]+ \| [<>]=[0-9.]+ \| -1\.0 \| FAIL \|" -- $(call tie_judge,$$s-$$k-past,$$k),^CAUGHT); \
	  $(call record,tie-$$s-$$k-inside-passes,$(call tie_move,$$s-$$k-inside,$$k,$$c,$$pin,inside) && $(call tie_judge,$$s-$$k-inside,$$k),^CHECK-COMPLETE spice/ngspice/); done; done
# ---- the spare cluster's output levels at the limit (issue 17), after the sign-off (make test's
# POST_SIGNOFF_TARGETS): the level bench (flows/spice/bench.py) judges, with its own verdict code
# (--from-log), a copy of the sign-off's ngspice output in which one output's level is moved 1 mV
# past the limit (5 % of VDD at 10 uA: it must FAIL on that row) or 1 mV inside it (it must PASS),
# at tt and at ss (flows/spice/level_edge.py). No simulation: the sign-off's own measurement.
# The output: wicktap__spare_1's INV_Y, minimum profile, RC netlist (1.0 mV from the limit at ss); the
# check judges that output alone (--only): NOR2_Y fails the limit on its own (a NOR2 X1's two series
# pfets give 1.45-1.47 V at ss, 10 uA), which must not decide the just-inside case.
.PHONY: spare-levels
POST_SIGNOFF_TARGETS += spare-levels
SPARE_EDGE_PROFILE := minimum
SPARE_EDGE := wicktap__spare_1 INV_Y rc
SPARE_EDGE_DIR = $(SO_REP)/level-edge
# $(call spare_edge_copy,NAME,CORNER,past|inside): the sign-off's level log with the output moved, into NAME's folder
spare_edge_copy = $(SO_PY) $(SO_FL)/spice/level_edge.py $(SO_DIR)/$(SPARE_EDGE_PROFILE)/spice/$(2)/ngspice.log $(SPARE_EDGE_DIR)/$(1)/ngspice.log $(2) $(SPARE_EDGE) $(3)
# $(call spare_edge_judge,NAME,CORNER): the level bench's verdict on that copy (its own records folder)
spare_edge_judge = $(SO_PY) $(SO_FL)/spice/bench.py $(2) $(SO_DIR)/$(SPARE_EDGE_PROFILE)/pex $(BUILD)/$(SPARE_EDGE_PROFILE)/cells.txt $(SO_ROOT)/tests/cases $(SPARE_EDGE_DIR)/$(1) $(SPARE_EDGE_DIR)/$(1)/checks $(SPARE_EDGE_PROFILE) --from-log $(SPARE_EDGE_DIR)/$(1)/ngspice.log --only $(word 1,$(SPARE_EDGE)):$(word 2,$(SPARE_EDGE))
SPARE_EDGE_FAIL = ^  \| $(word 1,$(SPARE_EDGE)) \| $(word 3,$(SPARE_EDGE)) \| $(word 2,$(SPARE_EDGE)) \| [0-9.]+ \| >=[0-9.]+ \| -1\.0 \| FAIL \|$$
spare-levels:
	@mkdir -p $(SO_REP)
	@for k in tt ss; do \
	  $(call record,fault-spare-level-$$k-past-caught,$(call spare_edge_copy,$$k-past,$$k,past) && tests/expect-fail.sh '$(SPARE_EDGE_FAIL)' -- $(call spare_edge_judge,$$k-past,$$k),^CAUGHT); \
	  $(call record,spare-level-$$k-inside-passes,$(call spare_edge_copy,$$k-inside,$$k,inside) && $(call spare_edge_judge,$$k-inside,$$k),^CHECK-COMPLETE spice/ngspice/$$k$$); done

# ---- reports/release1-taps-ties-fillers.md (flows/spice/release1.py): the Release-1 cells, their cuts,
# sign-off and every constant output's level, from the sign-off's own records and level tables.
# `make release1-report` (after `make signoff`) rewrites it; `make test` rebuilds it from its own run
# after the sign-off and compares it with the committed file; a stale figure planted in a copy (tiehi_1's
# HI level 1.7xxx -> 1.79xxx) is caught by that comparison on its line.
.PHONY: release1-report release1-report-check
RELEASE1 = reports/release1-taps-ties-fillers.md
RELEASE1_BUILD = $(SO_REP)/release1-taps-ties-fillers.md
release1_write = $(WICKTAP) redundancy --profile all --out $(BUILD) > $(SO_REP)/release1-redundancy.md && $(SO_PY) $(SO_FL)/spice/release1.py $(BUILD) $(SO_REP)/release1-redundancy.md $(1) $(PROFILES)
release1-report:
	@mkdir -p $(SO_REP)
	$(call release1_write,$(RELEASE1))
POST_SIGNOFF_TARGETS += release1-report-check
release1-report-check:
	@mkdir -p $(SO_REP)
	@rm -f $(RELEASE1_BUILD)
	@$(call record,release1-report-equal,$(call release1_write,$(RELEASE1_BUILD)) && tests/same.sh $(RELEASE1) $(RELEASE1_BUILD),^SAME-COMPLETE)
	@$(call record,fault-release1-report-edited-caught,$(call stale_figure,$(RELEASE1),$(SO_REP)/release1-damaged.md,s/^\(| wicktap__tiehi_1 | HI | 1\.7\)/\19/,\| wicktap__tiehi_1 \| HI \| 1\.79,$(RELEASE1_BUILD)),^CAUGHT)
