# Antenna data in a routed block (issue 15, part 2; flows/antenna/route.py): OpenROAD's
# check_antennas, with the kit tech LEF's rules, on a spare gate's input driven through a long
# met1 wire must see a violation without a diode and none after repair_antennas with our
# wicktap__diode_1; wires 1 % either side of the limit without and with one diode of ours must
# fall on the right side of it. Damaged LEF copies must be caught, each by its reason.
ANTENNA_OUT := $(BUILD)/antenna
ANTENNA_CASES := violation repaired edge-inside edge-past diode-edge-inside diode-edge-past
# reports/antenna.md's stale-figure copy: the relaxed gate area of A, 0.2xxx -> 0.3xxx um^2
ANTENNA_REPORT_DAMAGE := s/^\(| A ANTENNAGATEAREA (um^2, our LEF) | \)0\.2/\10.3/
ANTENNA_REPORT_DIFF := \| A ANTENNAGATEAREA \(um\^2, our LEF\) \| 0\.3[0-9]* \|
TEST_TARGETS += antenna-route

# damage KIND of PROFILE's LEF, then CASE on it must FAIL for the reason PATTERN:
#   $(call antenna_damaged,KIND,CASE,PROFILE,PATTERN)
antenna_damaged = $(PYTHON_EXE) flows/antenna/route.py damage $(1) $(BUILD)/$(3)/wicktap.lef $(ANTENNA_OUT)/damaged/$(1).lef \
    && tests/expect-fail.sh $(4) -- $(PYTHON_EXE) flows/antenna/route.py check $(2) $(BUILD)/$(3) $(ANTENNA_OUT)/damaged/$(1) --lef $(ANTENNA_OUT)/damaged/$(1).lef

.PHONY: antenna-route antenna-report
antenna-route: library
	@for p in $(PROFILES); do for c in $(ANTENNA_CASES); do $(call record,antenna-$$c-$$p,$(PYTHON_EXE) flows/antenna/route.py check $$c $(BUILD)/$$p $(ANTENNA_OUT)/$$p/$$c,^CHECK-COMPLETE antenna $$c $$p$$); done; done
	@$(call record,antenna-report-equal,$(PYTHON_EXE) flows/antenna/route.py report $(ANTENNA_OUT) $(REPORTS)/antenna.md && tests/same.sh reports/antenna.md $(REPORTS)/antenna.md,^SAME-COMPLETE)
	@# a stale figure (A's gate area, 0.24 -> 0.34 um^2) planted in a copy: caught by that comparison on its line
	@$(call record,fault-antenna-report-edited-caught,$(call stale_figure,reports/antenna.md,$(REPORTS)/antenna-damaged.md,$(ANTENNA_REPORT_DAMAGE),$(ANTENNA_REPORT_DIFF),$(REPORTS)/antenna.md),^CAUGHT)
	@$(call record,antenna-bad-input,flows/antenna/bad_input.sh $(PYTHON_EXE) $(ANTENNA_OUT)/bad-input,^ANTENNA-BAD-INPUT-COMPLETE 4$$)
	@# the gate OpenROAD must see: without its gate area the long wire violates nothing
	@$(call record,fault-antenna-no-gate-area-caught,$(call antenna_damaged,no-gate-area,violation,relaxed,'FAIL no antenna violation on far_in .*OpenROAD reports no met1 side-area check for u_spare/A'),^CAUGHT)
	@# the gate area 2 % low / high: the just-inside wire ends up past the limit, the just-past one inside
	@$(call record,fault-antenna-gate-area-low-caught,$(call antenna_damaged,gate-area-low,edge-inside,minimum,'FAIL antenna violation on far_in where none is expected: far_in .u_spare/A on met1. ratio [0-9.]+ > required 400.00$$'),^CAUGHT)
	@$(call record,fault-antenna-gate-area-high-caught,$(call antenna_damaged,gate-area-high,edge-past,relaxed,'FAIL no antenna violation on far_in .u_spare/A on met1.: ratio [0-9.]+ <= required 400.00$$'),^CAUGHT)
	@# the diode's diffusion removed: repair_antennas refuses the diode
	@$(call record,fault-antenna-no-diode-area-caught,$(call antenna_damaged,no-diode-area,repaired,minimum,'FAIL repair_antennas refused wicktap__diode_1: .*ANTENNADIFFAREA is zero'),^CAUGHT)
	@# the diode's diffusion halved / doubled: the limit with one diode moves to PWL(0.1088) = 2643.52 /
	@# PWL(0.4352) = 2774.08, past the just-inside wire (2660) / beyond the just-past one (2717)
	@$(call record,fault-antenna-diode-area-half-caught,$(call antenna_damaged,diode-area-half,diode-edge-inside,relaxed,'FAIL antenna violation on far_in where none is expected: .* > required 2643.52$$'),^CAUGHT)
	@$(call record,fault-antenna-diode-area-double-caught,$(call antenna_damaged,diode-area-double,diode-edge-past,minimum,'FAIL no antenna violation on far_in .*<= required 2774.08$$'),^CAUGHT)
	@# the route DRC gate: the detailed router stopped after its first pass leaves one met1 spacing
	@# violation on the relaxed diode-edge-inside wire (the diode next to the gate)
	@$(call record,fault-antenna-route-drc-caught,tests/expect-fail.sh 'FAIL route DRC [1-9][0-9]* .must be 0.$$' -- $(PYTHON_EXE) flows/antenna/route.py check diode-edge-inside $(BUILD)/relaxed $(ANTENNA_OUT)/damaged/router-stopped --droute-end-iter 1,^CAUGHT)

# rewrites reports/antenna.md from the stored runs (after make antenna-route)
antenna-report:
	$(PYTHON_EXE) flows/antenna/route.py report $(ANTENNA_OUT) reports/antenna.md

# Antenna data of our LEF (flows/antenna/pins.py): every signal pin's ANTENNAGATEAREA against
# the hand CDL's gates (exact) and ANTENNADIFFAREA against Magic's extraction of the shipped GDS
# (within Magic's print precision), read by OpenROAD's own LEF reader; damaged LEF copies of
# the relaxed profile must fail with the line naming the damaged pin, and the diffusion gate's
# boundary cases (one LEF grid step past / inside the bound, each side) fail / pass.
ANTENNA_PINS := $(BUILD)/antenna-pins
ANTENNA_EXT := $(ANTENNA_PINS)/relaxed/ext
ANTENNA_PY := $(PYTHON_EXE) flows/antenna/pins.py
TEST_TARGETS += antenna-pins

# $(call antenna_copy,NAME,CELL,PIN,KEY,OP): the relaxed LEF with one figure changed, checked
# against the clean run's extraction (the GDS is the same).
antenna_copy = $(ANTENNA_PY) damage $(BUILD)/relaxed/wicktap.lef $(ANTENNA_PINS)/$(1).lef $(2) $(3) $(4) $(5) --extracted $(ANTENNA_EXT) && \
  $(ANTENNA_PY) check $(ANTENNA_PINS)/$(1).lef $(BUILD)/relaxed tests/cases $(ANTENNA_PINS)/$(1) $(REPORTS)/antenna relaxed --extracted $(ANTENNA_EXT)
# $(call antenna_fault,NAME,CELL,PIN,KEY,OP,FAIL-LINE): that copy must FAIL with FAIL-LINE.
antenna_fault = $(ANTENNA_PY) damage $(BUILD)/relaxed/wicktap.lef $(ANTENNA_PINS)/$(1).lef $(2) $(3) $(4) $(5) --extracted $(ANTENNA_EXT) && \
  tests/expect-fail.sh '^ANTENNA $(2) $(3) FAIL: $(6)' -- $(ANTENNA_PY) check $(ANTENNA_PINS)/$(1).lef $(BUILD)/relaxed tests/cases $(ANTENNA_PINS)/$(1) $(REPORTS)/antenna relaxed --extracted $(ANTENNA_EXT)

.PHONY: antenna-pins
antenna-pins: library
	@for p in $(PROFILES); do $(call record,antenna-pins-$$p,$(ANTENNA_PY) check $(BUILD)/$$p/wicktap.lef $(BUILD)/$$p tests/cases $(ANTENNA_PINS)/$$p $(REPORTS)/antenna $$p,^CHECK-COMPLETE antenna/pins/$$p$$); done
	@$(call record,fault-antenna-gate-halved-caught,$(call antenna_fault,gate-halved,wicktap__nand2_1,B,ANTENNAGATEAREA,0.5,ANTENNAGATEAREA 0\.120375 um\^2 in the LEF. hand CDL gates 0\.240750),^CAUGHT)
	@$(call record,fault-antenna-diff-halved-caught,$(call antenna_fault,diff-halved,wicktap__inv_1,Y,ANTENNADIFFAREA,0.5,ANTENNADIFFAREA 0\.260813 um\^2 in the LEF. extracted diffusion 0\.52163),^CAUGHT)
	@$(call record,fault-antenna-gate-dropped-caught,$(call antenna_fault,gate-dropped,wicktap__aoi21_4,B1,ANTENNAGATEAREA,drop,no ANTENNAGATEAREA .hand CDL gates 0\.963000),^CAUGHT)
	@$(call record,fault-antenna-diode-dropped-caught,$(call antenna_fault,diode-dropped,wicktap__diode_2,DIODE,ANTENNADIFFAREA,drop,no ANTENNADIFFAREA .extracted diffusion 0\.435200),^CAUGHT)
	@# the gate figure is compared exactly (nm^2): one LEF step (1e-6 um^2) off either way fails
	@$(call record,antenna-gate-one-step-over-caught,$(call antenna_fault,gate-over,wicktap__oai21_1,A2,ANTENNAGATEAREA,+0.000001,ANTENNAGATEAREA 0\.240751 um\^2),^CAUGHT)
	@$(call record,antenna-gate-one-step-under-caught,$(call antenna_fault,gate-under,wicktap__oai21_1,A2,ANTENNAGATEAREA,-0.000001,ANTENNAGATEAREA 0\.240749 um\^2),^CAUGHT)
	@# the diffusion figure within Magic's print precision: just past fails, just inside passes
	@$(call record,antenna-diff-just-past-over-caught,$(call antenna_fault,diff-past-over,wicktap__inv_1,Y,ANTENNADIFFAREA,bound:+past,ANTENNADIFFAREA 0\.521641 um\^2),^CAUGHT)
	@$(call record,antenna-diff-just-past-under-caught,$(call antenna_fault,diff-past-under,wicktap__inv_1,Y,ANTENNADIFFAREA,bound:-past,ANTENNADIFFAREA 0\.521619 um\^2),^CAUGHT)
	@$(call record,antenna-diff-just-inside-over,$(call antenna_copy,diff-inside-over,wicktap__inv_1,Y,ANTENNADIFFAREA,bound:+inside),^CHECK-COMPLETE antenna/pins/diff-inside-over$$)
	@$(call record,antenna-diff-just-inside-under,$(call antenna_copy,diff-inside-under,wicktap__inv_1,Y,ANTENNADIFFAREA,bound:-inside),^CHECK-COMPLETE antenna/pins/diff-inside-under$$)
