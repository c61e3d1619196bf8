# Block flow (issue 7): tests/cases/block_top.v through synthesis .. fill .. GDS, then
# Magic drc(full), KLayout deck, netgen LVS, OpenSTA tt/ss/ff, once per profile.
# flows/block/block.py does the work; each verdict is read back from its stored result.
BLOCK_OUT := $(BUILD)/block
BLOCK_PY := $(PYTHON_EXE) flows/block/block.py
BLOCK_CHECKS := synth pnr antenna decap gds drc-magic drc-klayout lvs sta coverage
# damaged copies (on the minimum run, block.py damaged: built from the stored run, no new place and
# route), KIND:regex of the FAIL line that names the planted damage's reason (tests/expect-fail.sh:
# the check's error, exit 2, is no catch): a met1 bar over the die shorts nets (netgen: no match, the
# layout has fewer nets), a nand2 input moved to another net (netgen: no match), the clock period
# 10 -> 0.5 ns (setup slack below 0 at every corner), the most used decap's published C x10
# (OpenROAD's own total disagrees with the list), every ANTENNAGATEAREA /1000 (check_antennas
# finds violating nets)
BLOCK_DMG_STA := '^BLOCK-DAMAGED sta \[minimum\] FAIL: sta-dmg: tt: setup slack -[0-9.]+ ns < 0; ss: setup slack -[0-9.]+ ns < 0; ff: setup slack -[0-9.]+ ns < 0$$'
BLOCK_DAMAGE := lvs-gds:'^BLOCK-DAMAGED lvs-gds \[minimum\] FAIL: lvs-dmg-lvs-gds: netgen: Netlists do not match; block_top layout [0-9]+ nets < reference [0-9]+' \
                lvs-netlist:'^BLOCK-DAMAGED lvs-netlist \[minimum\] FAIL: lvs-dmg-netlist: netgen: Netlists do not match' \
                sta:$(BLOCK_DMG_STA) \
                decap:'^BLOCK-DAMAGED decap \[minimum\] FAIL: wicktap__decap_[0-9]+ x10: .*OpenROAD.s total [^ ]+ \(F/m\) != count x published C' \
                antenna:'^BLOCK-DAMAGED antenna \[minimum\] FAIL: gate areas /1000: check_antennas finds [1-9][0-9]* violating nets$$'
# boundary cases (on the minimum run, block.py bound): KIND:regex of the past case's reason line.
# STA: a copy of block.sdc with one constraint moved from this run's worst value (slack to -1 / +1 ps,
# a limit just below / at or above the largest value); DRC: met1 squares 5 nm below / at met1.space.
BLOCK_BOUNDS := setup:'^BLOCK sta-bound-setup-past \[minimum\] [a-z]+: setup slack -0\.0010 ns < 0$$' \
                hold:'^BLOCK sta-bound-hold-past \[minimum\] [a-z]+: hold slack -0\.0010 ns < 0$$' \
                max_slew:'^BLOCK sta-bound-max_slew-past \[minimum\] [a-z]+: max_slew [1-9][0-9]* violation' \
                max_capacitance:'^BLOCK sta-bound-max_capacitance-past \[minimum\] [a-z]+: max_capacitance [1-9][0-9]* violation' \
                max_fanout:'^BLOCK sta-bound-max_fanout-past \[minimum\] [a-z]+: max_fanout [1-9][0-9]* violation'
TEST_TARGETS += block

.PHONY: block block-report $(addprefix block-flow-,$(PROFILES))
# each profile's run a job of its own, in its own folder (BLOCK_OUT/<profile>, cleared first: no
# verdict is read from an earlier run); under -j both run at once
$(addprefix block-flow-,$(PROFILES)): block-flow-%: library
	@mkdir -p $(BLOCK_OUT) $(BUILD)/reports
	@rm -rf $(BLOCK_OUT)/$*
	@$(call record,block-flow-$*,$(BLOCK_PY) run $* --out $(BLOCK_OUT),^BLOCK-FLOW-COMPLETE $* )

block: $(addprefix block-flow-,$(PROFILES))
	@for p in $(PROFILES); do for c in $(BLOCK_CHECKS); do $(call record,block-$$c-$$p,$(BLOCK_PY) verdict $$p $$c --out $(BLOCK_OUT),^$$c \[$$p\]: ); done; done
	@for kr in $(BLOCK_DAMAGE); do k=$${kr%%:*}; r=$${kr#*:}; \
	  $(call record,fault-block-$$k-caught,tests/expect-fail.sh "$$r" -- $(BLOCK_PY) damaged minimum $$k --out $(BLOCK_OUT),^CAUGHT); done
	@# an error is no catch: the clock damage on a copy of the run without its SPEFs is block.py's ERROR (sta
	@# reached no verdict: exit 2), which tests/expect-fail.sh reports as ERROR under the catch's own pattern
	@$(call record,error-block-sta-no-spef-not-caught,rm -rf $(BLOCK_OUT)/no-spef && mkdir -p $(BLOCK_OUT)/no-spef && cp -r $(BLOCK_OUT)/minimum $(BLOCK_OUT)/no-spef/ && rm $(BLOCK_OUT)/no-spef/minimum/pnr/*.spef && { tests/expect-fail.sh $(BLOCK_DMG_STA) -- $(BLOCK_PY) damaged minimum sta --out $(BLOCK_OUT)/no-spef; [ $$? -eq 1 ]; },^ERROR: exit status 2 )
	@for kr in $(BLOCK_BOUNDS); do k=$${kr%%:*}; r=$${kr#*:}; n=$${k//_/-}; \
	  $(call record,fault-block-$$n-past-caught,tests/expect-fail.sh "$$r" -- $(BLOCK_PY) bound minimum $$k past --out $(BLOCK_OUT),^CAUGHT); \
	  $(call record,block-$$n-inside-passes,$(BLOCK_PY) bound minimum $$k inside --out $(BLOCK_OUT),^BLOCK-BOUND $$k inside \[minimum\] PASS); done
	@# DRC in the block: met1 squares 5 nm below met1.space (both tools must fail on it) / exactly at it
	@$(call record,fault-block-drc-caught,tests/expect-fail.sh '^BLOCK-BOUND met1-space past \[minimum\] FAIL: met1 squares 135 nm apart \(met1.space 140 nm\): magic [1-9][0-9]* error.*met1\.2.*; klayout [1-9][0-9]* error.*m1\.2' -- $(BLOCK_PY) bound minimum met1-space past --out $(BLOCK_OUT),^CAUGHT)
	@$(call record,block-drc-space-inside-passes,$(BLOCK_PY) bound minimum met1-space inside --out $(BLOCK_OUT),^BLOCK-BOUND met1-space inside \[minimum\] PASS)
	@# reports/block.md equals the one written from this run (run times go to $(BLOCK_OUT)/block-times.md)
	@$(call record,block-report-equal,$(BLOCK_PY) report --out $(BLOCK_OUT) --to $(REPORTS)/block.md && tests/same.sh reports/block.md $(REPORTS)/block.md,^SAME-COMPLETE)
	@# a stale figure (the relaxed block's instance count with a 9 put before it) in a copy: caught by that comparison on its line
	@$(call record,fault-block-report-edited-caught,$(call stale_figure,reports/block.md,$(REPORTS)/block-damaged.md,s/^| instances | \([0-9]\)/| instances | 9\1/,\| instances \| 9[0-9]+ \|,$(REPORTS)/block.md),^CAUGHT)

# rewrites reports/block.md from the stored runs
block-report:
	$(BLOCK_PY) report --out $(BLOCK_OUT)
