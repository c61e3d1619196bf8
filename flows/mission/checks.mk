# Parts of the mission not yet built (issue 23, Build 5): each measured by `make test` into a small
# report under $(BUILD)/mission/ that flows/unmet/unmet.py reads through docs/targets.tsv
# (`build:mission/<kind>.md`), so a part that is not built stands in reports/unmet.md until a check
# measures it met (flows/mission/mission.py says what each counts and where it is read from):
#   mission-lef-antenna   signal pins of the committed LEF without the antenna data their kind needs
#   mission-gates         numeric gates without a just-past case (docs/gates.tsv, the DRC rules of
#                         crates/tech/src/rules.tsv, the bench's tolerances)
#   mission-liberty       Liberty entry types the bench did not compare with its simulation (after the bench)
#   mission-vias          the block's routing vias: single-cut ones, and those a second cut fits (after
#                         the block flow; its DEF and merged GDS)
# They are targets, not gates: the record passes when the measurement ran to its end (an input
# missing is an error, exit 2). Each has a damaged copy that must raise its count by exactly the
# planted item, named by the verdict (mission.py --baseline: VERDICT FAIL ..., exit 1).
MISSION := $(PYTHON_EXE) flows/mission/mission.py
MISSION_OUT = $(BUILD)/mission
MISSION_DMG = $(BUILD)/mission/damaged
MISSION_LIBS = $(foreach p,$(PROFILES),$(foreach c,tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95,lib/$(p)/wicktap__$(c).lib))
TEST_TARGETS += mission-static mission-liberty mission-vias
.PHONY: mission-static mission-liberty mission-vias

mission-static:
	@mkdir -p $(REPORTS) $(MISSION_DMG)
	@$(call record,mission-lef-antenna,$(MISSION) lef-antenna $(MISSION_OUT)/lef-antenna.md $(foreach p,$(PROFILES),lib/$(p)/wicktap.lef),^MISSION-LEF-ANTENNA-COMPLETE )
	@$(call record,fault-mission-lef-antenna-caught,$(MISSION) damage lef lib/relaxed/wicktap.lef $(MISSION_DMG)/relaxed/wicktap.lef wicktap__nand2_1 A ANTENNAGATEAREA && tests/expect-fail.sh '^VERDICT FAIL lef-antenna: .* relaxed wicktap__nand2_1 A \(INPUT\): no ANTENNAGATEAREA' -- $(MISSION) lef-antenna $(MISSION_DMG)/lef-antenna.md $(MISSION_DMG)/relaxed/wicktap.lef --baseline $(MISSION_OUT)/lef-antenna.md,^CAUGHT)
	@$(call record,mission-gates,$(MISSION) gates $(MISSION_OUT)/gates.md,^MISSION-GATES-COMPLETE )
	@$(call record,fault-mission-gates-row-caught,$(MISSION) damage gates docs/gates.tsv $(MISSION_DMG)/gates.tsv decap.c low && tests/expect-fail.sh '^VERDICT FAIL gates: .*docs/gates.tsv decap.c low: no just-past case' -- $(MISSION) gates $(MISSION_DMG)/gates-row.md $(MISSION_DMG)/gates.tsv crates/tech/src/rules.tsv flows/bench/tolerances.tsv --baseline $(MISSION_OUT)/gates.md,^CAUGHT)
	@$(call record,fault-mission-gates-rule-caught,$(MISSION) damage rules crates/tech/src/rules.tsv $(MISSION_DMG)/rules.tsv met2.width met2.1 width 140 && tests/expect-fail.sh '^VERDICT FAIL gates: .*rules.tsv met2.width \(met2.1, width 140\): no just-past case' -- $(MISSION) gates $(MISSION_DMG)/gates-rule.md docs/gates.tsv $(MISSION_DMG)/rules.tsv flows/bench/tolerances.tsv --baseline $(MISSION_OUT)/gates.md,^CAUGHT)

# after the bench: its compare.tsv per Liberty and its damaged copies' results (function, timing_sense)
mission-liberty: bench
	@mkdir -p $(REPORTS) $(MISSION_DMG)
	@$(call record,mission-liberty,$(MISSION) liberty $(MISSION_OUT)/liberty.md $(BUILD)/bench $(CHECK_RESULTS) $(MISSION_LIBS),^MISSION-LIBERTY-COMPLETE )
	@$(call record,fault-mission-liberty-caught,$(MISSION) damage bench $(BUILD)/bench $(MISSION_DMG)/bench relaxed tt_025C_1v80 rise_power && tests/expect-fail.sh '^VERDICT FAIL liberty: .*relaxed tt_025C_1v80 rise_power .*no row in compare.tsv' -- $(MISSION) liberty $(MISSION_DMG)/liberty.md $(MISSION_DMG)/bench $(CHECK_RESULTS) $(MISSION_LIBS) --baseline $(MISSION_OUT)/liberty.md,^CAUGHT)
	@# a Liberty the bench left without comparisons is an error (exit 2), never a count
	@$(call record,mission-liberty-missing-is-error,rm -rf $(MISSION_DMG)/no-bench && mkdir -p $(MISSION_DMG)/no-bench && { $(MISSION) liberty $(MISSION_DMG)/no-bench.md $(MISSION_DMG)/no-bench $(CHECK_RESULTS) $(MISSION_LIBS); rc=$$?; [ $$rc = 2 ] && ! [ -e $(MISSION_DMG)/no-bench.md ] && echo "MISSION-ERROR-IS-ERROR exit $$rc"; },^MISSION-ERROR-IS-ERROR exit 2$$)

# after the relaxed block flow (its routed DEF and merged GDS, doubled; and as routed, for the edge)
mission-vias: block-flow-relaxed
	@mkdir -p $(REPORTS) $(MISSION_DMG)
	@$(call record,mission-vias,$(MISSION) vias $(MISSION_OUT)/vias.md $(BUILD)/block relaxed,^MISSION-VIAS-COMPLETE )
	@# the fit measurement at its spacing edge, on the routed block before doubling (the flow keeps it): for the
	@# first via that takes a second cut in one direction only, a box of its upper metal 5 nm inside that metal's
	@# spacing beyond the pad grown for that cut -- the via no longer counts; at the spacing it still does
	@$(call record,fault-mission-vias-space-past-caught,$(MISSION) damage vias $(BUILD)/block $(MISSION_DMG)/vias-past -5 && $(MISSION) vias $(MISSION_DMG)/vias-past/clean.md $(MISSION_DMG)/vias-past/clean relaxed && tests/expect-fail.sh '^VERDICT FAIL vias: .*differs in 1: - relaxed M1M2_PR\S* at ' -- $(MISSION) vias $(MISSION_DMG)/vias-past/damaged.md $(MISSION_DMG)/vias-past/damaged relaxed --baseline $(MISSION_DMG)/vias-past/clean.md,^CAUGHT)
	@$(call record,mission-vias-space-at-passes,$(MISSION) damage vias $(BUILD)/block $(MISSION_DMG)/vias-at 0 && $(MISSION) vias $(MISSION_DMG)/vias-at/clean.md $(MISSION_DMG)/vias-at/clean relaxed && $(MISSION) vias $(MISSION_DMG)/vias-at/damaged.md $(MISSION_DMG)/vias-at/damaged relaxed --baseline $(MISSION_DMG)/vias-at/clean.md,^VERDICT PASS vias: )

# The chain to the unmet list: this run's mission reports with the damaged LEF's count (one pin without
# ANTENNAGATEAREA) in place of the clean one must make unmet.py list mission.lef.antenna for that pin's
# profile (its check fails naming the new row); it reads every other figure from this run's folder too
# (unmet.py inputs copies them: the tie levels, the rebuilt reports, char.md): after the sign-off and
# char-docs-equal.
POST_SIGNOFF_TARGETS += mission-listed
.PHONY: mission-listed
MISSION_LISTED = $(MISSION_DMG)/listed
mission-listed: char-docs-equal
	@$(call record,fault-mission-lef-antenna-listed,rm -rf $(MISSION_LISTED) && $(PYTHON_EXE) flows/unmet/unmet.py inputs $(MISSION_LISTED) --build $(BUILD) && cp $(MISSION_DMG)/lef-antenna.md $(MISSION_LISTED)/mission/lef-antenna.md && tests/expect-fail.sh '^\+\| mission\.lef\.antenna \| wicktap\.lef \| relaxed \| - \| 1 \| <= 0 \| pins ' -- $(PYTHON_EXE) flows/unmet/unmet.py check reports/unmet.md --build $(MISSION_LISTED),^CAUGHT)
