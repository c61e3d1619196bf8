# Block flow (issue 7): tests/cases/block_top.v through synthesis .. fill .. GDS, then
# Magic drc(full), KLayout deck, netgen LVS, OpenSTA tt/ss/ff, once per profile.
# flows/block/block.py does the work; each verdict is read back from its stored result.
BLOCK_OUT := $(BUILD)/block
BLOCK_PY := $(PYTHON_EXE) flows/block/block.py
BLOCK_CHECKS := synth pnr antenna decap gds drc-magic drc-klayout lvs sta coverage
# damaged copies (on the minimum run): each must make its check FAIL
BLOCK_DAMAGE := lvs-gds lvs-netlist sta decap antenna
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
	@for k in $(BLOCK_DAMAGE); do $(call record,fault-block-$$k-caught,$(BLOCK_PY) damaged minimum $$k --out $(BLOCK_OUT),^BLOCK-DAMAGED $$k \[minimum\] CAUGHT$$); done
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
