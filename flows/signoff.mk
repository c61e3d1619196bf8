# wicktap sign-off: DRC (Magic drc(full) + KLayout sky130A_mr), LVS (Magic + netgen vs
# hand CDL), PEX + ngspice tie levels, fault harness -- for every profile.
#
#   include flows/signoff.mk          (from the top Makefile; add `signoff: build` there)
#   make -j$(nproc) signoff [PROFILES="relaxed minimum"] [BUILD=build]
#
# `signoff` needs $(BUILD)/<profile>/{cells.txt,wicktap.gds,<cell>.gds}.  It clears old
# records, runs every check as its own target in a sub-make with -k (so one failure does not
# hide the others and -j parallelises per cell/layout/fault), then flows/summary.py writes
# $(BUILD)/reports/signoff.md and exits non-zero on any failed or missing check.
# Single checks: make so-lvs-relaxed-wicktap__tiehi_1, so-drc-magic-minimum-abut,
# so-mag-relaxed, so-faults-minimum-wicktap__tiehi_1 (faults: one target per damaged cell) ...

PROFILES ?= relaxed minimum
BUILD ?= build
PYTHON_EXE ?= python3
KL_THREADS ?= 1
export KL_THREADS

SO_MK   := $(lastword $(MAKEFILE_LIST))
SO_TOP  := $(firstword $(MAKEFILE_LIST))
SO_FL   := $(patsubst %/,%,$(dir $(SO_MK)))
SO_ROOT := $(patsubst %/,%,$(dir $(SO_FL)))
SO_DIR   = $(BUILD)/signoff
SO_REP   = $(BUILD)/reports
SO_PY    = $(PYTHON_EXE)

.PHONY: signoff signoff-checks

signoff: $(foreach p,$(PROFILES),$(BUILD)/$(p)/cells.txt $(BUILD)/$(p)/wicktap.gds)
	@$(SO_PY) $(SO_FL)/summary.py start $(SO_REP)
	-@$(MAKE) --no-print-directory -k -f $(SO_TOP) signoff-checks BUILD=$(BUILD) PROFILES="$(PROFILES)"
	@$(SO_PY) $(SO_FL)/summary.py report $(SO_REP) $(BUILD) $(PROFILES)

# ---- per-profile targets (lists come from the scripts themselves: one source of truth)

define SO_PROFILE
SO_CELLS_$(1)   := $$(shell cat $(BUILD)/$(1)/cells.txt 2>/dev/null)
SO_TIES_$(1)    := $$(foreach c,$$(SO_CELLS_$(1)),$$(if $$(findstring __tiehi_,$$(c))$$(findstring __tielo_,$$(c)),$$(c)))
SO_LAYOUTS_$(1) := $$(if $$(SO_CELLS_$(1)),$$(shell $(SO_PY) $(SO_FL)/drc/build_layouts.py --names $(BUILD)/$(1)))
SO_FTARGETS_$(1) := $$(if $$(SO_CELLS_$(1)),$$(shell $(SO_PY) $(SO_FL)/faults/faults.py --targets $(BUILD)/$(1) $(1)))

signoff-checks: so-drc-$(1) so-lvs-$(1) so-mag-$(1) so-spice-$(1) so-faults-$(1)
.PHONY: so-drc-$(1) so-lvs-$(1) so-mag-$(1) so-spice-$(1) so-faults-$(1)
so-drc-$(1): $$(foreach l,$$(SO_LAYOUTS_$(1)),so-drc-magic-$(1)-$$(l) so-drc-klayout-$(1)-$$(l))
so-lvs-$(1): $$(addprefix so-lvs-$(1)-,$$(SO_CELLS_$(1)))
so-spice-$(1): so-spice-$(1)-tt so-spice-$(1)-ss
so-faults-$(1): $$(addprefix so-faults-$(1)-,$$(SO_FTARGETS_$(1)))
# the generator's .mag view: one Magic process for all cells of the profile
so-mag-$(1):
	@$(SO_PY) $(SO_FL)/lvs/mag_view.py $(BUILD)/$(1) $(SO_DIR)/$(1)/mag $(SO_REP)/$(1)/checks $(1)

$(SO_DIR)/$(1)/layouts/layouts.txt: $(BUILD)/$(1)/wicktap.gds $(BUILD)/$(1)/cells.txt $(SO_FL)/drc/build_layouts.py
	$(SO_PY) $(SO_FL)/drc/build_layouts.py $(BUILD)/$(1) $(SO_DIR)/$(1)/layouts

so-drc-magic-$(1)-%: $(SO_DIR)/$(1)/layouts/layouts.txt
	@$(SO_PY) $(SO_FL)/drc/magic_drc.py $(SO_DIR)/$(1)/layouts/$$*.gds $$* $(SO_DIR)/$(1)/drc $(SO_REP)/$(1)/checks $(1)
so-drc-klayout-$(1)-%: $(SO_DIR)/$(1)/layouts/layouts.txt
	@$(SO_PY) $(SO_FL)/drc/klayout_drc.py $(SO_DIR)/$(1)/layouts/$$*.gds $$* $(SO_DIR)/$(1)/drc $(SO_REP)/$(1)/checks $(1)
so-lvs-$(1)-%:
	@$(SO_PY) $(SO_FL)/lvs/lvs.py $(BUILD)/$(1)/$$*.gds $$* $(SO_ROOT)/tests/cases/$$*.cdl $(SO_DIR)/$(1)/lvs $(SO_REP)/$(1)/checks $(1)
so-pex-$(1)-%:
	@$(SO_PY) $(SO_FL)/spice/pex.py $(BUILD)/$(1)/$$*.gds $$* $(SO_DIR)/$(1)/pex $(SO_REP)/$(1)/checks $(1)
so-spice-$(1)-tt so-spice-$(1)-ss: so-spice-$(1)-%: $$(addprefix so-pex-$(1)-,$$(SO_TIES_$(1)))
	@$(SO_PY) $(SO_FL)/spice/bench.py $$* $(SO_DIR)/$(1)/pex $(BUILD)/$(1)/cells.txt $(SO_ROOT)/tests/cases $(SO_DIR)/$(1)/spice $(SO_REP)/$(1)/checks $(1)
so-faults-$(1)-%:
	@$(SO_PY) $(SO_FL)/faults/faults.py $(BUILD)/$(1) $(SO_DIR)/$(1)/faults $(SO_REP)/$(1)/checks $(1) $$*
endef
$(foreach p,$(PROFILES),$(eval $(call SO_PROFILE,$(p))))
