# One spec (issue 17, item 2): docs/spec.md against the values the flows really use
# (flows/spec/spec.py): block.sdc read by OpenSTA on this run's block netlist, the STA scripts the
# block runs rendered (build/block/<profile>/sta_<corner>.tcl), the committed Liberty files and
# flows/char/char.py's settings. It reads the block runs' output, so in `make test` it runs after
# them (POST_SIGNOFF_TARGETS: after every job of the first pass, the block runs included; a
# prerequisite would start the block flows again). Run alone, it needs a block run first
# (`make block-flow-relaxed block-flow-minimum`); without one it is an ERROR, not a verdict.
# Damaged copies, each caught by the FAIL line naming the edited item and both values, each just
# past its equality: the clock period 10.0 -> 10.001 ns, a derate added to the SDC, a Liberty's
# default_max_transition 1.5 -> 1.499 ns (its 4th significant digit), a char.py copy with
# LOADS_X1[0] 0.0005 -> 0.00050001 pF, an STA script timing ss with the min RC, an STA script
# with a derate (the scripts must have none). A missing source is an ERROR (exit 2, no completion
# marker), never a FAIL: spec-unreadable-is-error holds that.
SPEC_DMG = $(REPORTS)/spec-damaged
SPEC = $(PYTHON_EXE) flows/spec/spec.py check --block $(BUILD)/block --profiles $(PROFILES)
# the block netlist OpenSTA reads the SDC on (the first profile's run)
SPEC_NETLIST = $(BUILD)/block/$(firstword $(PROFILES))/pnr/block_top.v
SPEC_SDC_PERIOD := s/-period 10.0 /-period 10.001 /
SPEC_LIB_DAMAGE := s/default_max_transition : 1.5000000000;/default_max_transition : 1.4990000000;/
SPEC_CHAR_DAMAGE := s/^LOADS_X1 = \[0.0005, /LOADS_X1 = [0.00050001, /
SPEC_STA_DAMAGE := s/block_top(\.[A-Za-z0-9_]+)?\.spef/block_top.min.spef/; s/^\# rc_corner .*/\# rc_corner min/
POST_SIGNOFF_TARGETS += spec
.PHONY: spec
spec:
	@mkdir -p $(SPEC_DMG) $(REPORTS)
	@$(call record,spec-matches-flows,$(SPEC) --work $(BUILD)/spec/clean,^SPEC-CHECK-COMPLETE PASS$$)
	@$(call record,fault-spec-sdc-period-caught,sed '$(SPEC_SDC_PERIOD)' flows/block/block.sdc > $(SPEC_DMG)/period.sdc && tests/expect-fail.sh '^SPEC FAIL clock_period: spec 10.0 ns. period.sdc 10.001 ns$$' -- $(SPEC) --sdc $(SPEC_DMG)/period.sdc --work $(BUILD)/spec/period,^CAUGHT)
	@$(call record,fault-spec-sdc-derate-caught,{ cat flows/block/block.sdc; echo 'set_timing_derate -late 1.05'; } > $(SPEC_DMG)/derate.sdc && tests/expect-fail.sh '^SPEC FAIL derates: spec none. derate.sdc set_timing_derate -late 1.05' -- $(SPEC) --sdc $(SPEC_DMG)/derate.sdc --work $(BUILD)/spec/derate,^CAUGHT)
	@$(call record,fault-spec-liberty-max-transition-caught,rm -rf $(SPEC_DMG)/lib && for p in $(PROFILES); do mkdir -p $(SPEC_DMG)/lib/$$p && cp lib/$$p/wicktap__*.lib $(SPEC_DMG)/lib/$$p/ || exit 1; done && sed -i '$(SPEC_LIB_DAMAGE)' $(SPEC_DMG)/lib/relaxed/wicktap__ss_100C_1v60.lib && tests/expect-fail.sh '^SPEC FAIL liberty relaxed ss_100C_1v60 default_max_transition: spec 1.5 ns. relaxed/wicktap__ss_100C_1v60.lib 1.499$$' -- $(SPEC) --lib-root $(SPEC_DMG)/lib --work $(BUILD)/spec/lib,^CAUGHT)
	@$(call record,fault-spec-char-grid-caught,sed '$(SPEC_CHAR_DAMAGE)' flows/char/char.py > $(SPEC_DMG)/char.py && tests/expect-fail.sh '^SPEC FAIL char LOADS_X1: spec 0.0005. 0.002. 0.006. 0.018. 0.05. char.py 0.00050001. 0.002' -- $(SPEC) --char $(SPEC_DMG)/char.py --work $(BUILD)/spec/char,^CAUGHT)
	@$(call record,fault-spec-sta-ss-min-rc-caught,rm -rf $(SPEC_DMG)/block && for p in $(PROFILES); do mkdir -p $(SPEC_DMG)/block/$$p && cp $(BUILD)/block/$$p/sta_*.tcl $(SPEC_DMG)/block/$$p/ || exit 1; done && sed -E -i '$(SPEC_STA_DAMAGE)' $(SPEC_DMG)/block/minimum/sta_ss.tcl && tests/expect-fail.sh '^SPEC FAIL block_sta minimum ss rc_corner: spec [a-z]+ .*minimum/sta_ss.tcl min .pnr/block_top.min.spef.$$' -- $(PYTHON_EXE) flows/spec/spec.py check --block $(SPEC_DMG)/block --profiles $(PROFILES) --netlist $(SPEC_NETLIST) --work $(BUILD)/spec/sta,^CAUGHT)
	@$(call record,fault-spec-sta-derate-caught,rm -rf $(SPEC_DMG)/block-derate && for p in $(PROFILES); do mkdir -p $(SPEC_DMG)/block-derate/$$p && cp $(BUILD)/block/$$p/sta_*.tcl $(SPEC_DMG)/block-derate/$$p/ || exit 1; done && sed -i '/^read_sdc /a set_timing_derate -late 1.05' $(SPEC_DMG)/block-derate/minimum/sta_tt.tcl && tests/expect-fail.sh '^SPEC FAIL derates: spec none. minimum/sta_tt.tcl set_timing_derate -late 1.05$$' -- $(PYTHON_EXE) flows/spec/spec.py check --block $(SPEC_DMG)/block-derate --profiles $(PROFILES) --netlist $(SPEC_NETLIST) --work $(BUILD)/spec/sta-derate,^CAUGHT)
	@$(call record,spec-unreadable-is-error,out=$$($(SPEC) --lib-root $(SPEC_DMG)/no-lib --work $(BUILD)/spec/error 2>&1); rc=$$?; printf '%s\n' "$$out"; [ $$rc -eq 2 ] && grep -q '^SPEC ERROR .*no-lib/.* not found' <<<"$$out" && ! grep -q '^SPEC-CHECK-COMPLETE' <<<"$$out" && echo SPEC-ERROR-IS-ERROR,^SPEC-ERROR-IS-ERROR$$)

# The max_capacitance ranges of docs/spec.md (a numeric gate per kind of output and side): a copy
# of the committed relaxed ss Liberty with one output's max_capacitance just past the range (must
# FAIL, naming the pin) and exactly at its bound (must PASS), through the whole check.
# logic (x drive: nor2_2's range is 0.036..0.1 pF) and constant (tiehi_1 HI: 0.015..0.5 pF), one
# unit of the Liberty's 4th significant digit past.
SPEC_MC_LIB := wicktap__ss_100C_1v60.lib
# NAME:CELL:PIN:VALUE:RANGE (the range the FAIL line must name)
SPEC_MC_PAST := logic-low:nor2_2:Y:0.03599:0.036..0.1 logic-high:nor2_2:Y:0.1001:0.036..0.1 constant-low:tiehi_1:HI:0.01499:0.015..0.5 constant-high:tiehi_1:HI:0.5001:0.015..0.5
SPEC_MC_INSIDE := logic-low:nor2_2:Y:0.03600 logic-high:nor2_2:Y:0.1000 constant-low:tiehi_1:HI:0.01500 constant-high:tiehi_1:HI:0.5000
# $(call spec_mc_copy,DIR,CELL,PIN,VALUE) (shell variables): the committed Liberty of every profile, relaxed ss damaged
spec_mc_copy = rm -rf $(1) && for p in $(PROFILES); do mkdir -p $(1)/$$p && cp lib/$$p/wicktap__*.lib $(1)/$$p/ || exit 1; done && $(PYTHON_EXE) flows/spec/spec.py set-maxcap lib/relaxed/$(SPEC_MC_LIB) wicktap__$(2) $(3) $(4) $(1)/relaxed/$(SPEC_MC_LIB)
.PHONY: spec-maxcap
POST_SIGNOFF_TARGETS += spec-maxcap
spec-maxcap:
	@mkdir -p $(SPEC_DMG) $(REPORTS)
	@for c in $(SPEC_MC_PAST); do IFS=: read -r n cell pin v r <<<"$$c"; d=$(SPEC_DMG)/mc-past-$$n; $(call record,fault-spec-maxcap-$$n-past-caught,$(call spec_mc_copy,$$d,$$cell,$$pin,$$v) && tests/expect-fail.sh "^SPEC FAIL liberty relaxed ss_100C_1v60 wicktap__$$cell $$pin max_capacitance: spec $$r pF. relaxed/$(SPEC_MC_LIB) $$v\$$" -- $(SPEC) --lib-root $$d --work $(BUILD)/spec/mc-past-$$n,^CAUGHT); done
	@for c in $(SPEC_MC_INSIDE); do IFS=: read -r n cell pin v <<<"$$c"; d=$(SPEC_DMG)/mc-inside-$$n; $(call record,spec-maxcap-$$n-inside-passes,$(call spec_mc_copy,$$d,$$cell,$$pin,$$v) && $(SPEC) --lib-root $$d --work $(BUILD)/spec/mc-inside-$$n,^SPEC-CHECK-COMPLETE PASS$$); done
