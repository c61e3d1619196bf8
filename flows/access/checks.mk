# Pin access by OpenROAD's detailed router (flows/access/access.py): every signal pin of
# every cell, in R0 and MX rows, must have an access point; a LEF with a met1
# obstruction over a pin (minimum nand2_1's first signal pin, A: every li1 RECT of it grown by 0.2 um) must be
# caught by that pin's FAIL line (tests/expect-fail.sh: access.py's ERROR, exit 2, is no catch).
ACCESS_OUT := $(BUILD)/access
TEST_TARGETS += access access-edge

.PHONY: access access-edge
access: library
	@for p in $(PROFILES); do $(call record,pin-access-$$p,$(PYTHON_EXE) flows/access/access.py $(BUILD)/$$p/wicktap.lef $(BUILD)/$$p/cells.txt $(ACCESS_OUT)/$$p,^CHECK-COMPLETE access$$); done
	@$(call record,fault-pin-access-blocked-caught,tests/expect-fail.sh '^ACCESS wicktap__nand2_1 (R0|MX) A FAIL$$' -- $(PYTHON_EXE) flows/access/access.py $(BUILD)/minimum/wicktap.lef $(BUILD)/minimum/cells.txt $(ACCESS_OUT)/damaged --damage wicktap__nand2_1,^CAUGHT)
# The numeric gate underneath: an access via's met1 pad must keep met1 spacing (met1.space,
# met1.2 = 140 nm, by name from crates/tech/src/rules.tsv) from met1 blockage. minimum inv_1's
# first signal pin (A) under a met1 OBS that leaves one corridor along met1 through the access
# point pin_access itself prefers for the clean cell (a first run), the L1M1 pad 5 nm nearer
# than the rule to the OBS above and below it (unreachable: caught) or exactly at it (passes).
ACCESS_EDGE = $(PYTHON_EXE) flows/access/access.py $(BUILD)/minimum/wicktap.lef $(BUILD)/minimum/cells.txt
access-edge: library
	@$(call record,fault-pin-access-spacing-below-caught,tests/expect-fail.sh '^ACCESS wicktap__inv_1 (R0|MX) A FAIL$$' -- $(ACCESS_EDGE) $(ACCESS_OUT)/edge-below --edge wicktap__inv_1 below,^CAUGHT)
	@$(call record,pin-access-spacing-at-passes,$(ACCESS_EDGE) $(ACCESS_OUT)/edge-at --edge wicktap__inv_1 at,^ACCESS cells=1 pins=[0-9]+ unreachable=0 PASS$$)
