# The cell LVS (flows/lvs/lvs.py, the sign-off's) on planted copies, each judged by the LVS alone.
#
# Port order: each cell as built passes against its reference (minimum inv_1, tap_1); the
# reference's `.SUBCKT` line with its first two ports exchanged (a copy of the hand-written CDL) must FAIL the LVS of the cell as drawn, naming the two ports -- netgen matches
# pins by name and passes it, the port check of lvs.py (ports.py) does not: minimum inv_1 (devices:
# netgen) and minimum tap_1 (device-less: the .ext port check). The fault harness plants the same
# damage (and the views' port order, direction and use) on every family in the batch LVS
# (flows/faults: ref_ports_swapped, verilog_ports_swapped, lef_pins_swapped, lef_pin_kind).
# A view that is missing (minimum inv_1 without its LEF) or garbled (its Verilog cut in half) is
# no verdict: the LVS exits 2, and tests/expect-fail.sh takes that for an ERROR, never a catch.
LVS_PY = $(PYTHON_EXE) flows/lvs/lvs.py
LVS_PLANT_OUT := $(BUILD)/lvs-planted
# $(call lvs_swapped,CELL,FIRST,SECOND): a copy of CELL's reference with ports FIRST SECOND exchanged
# (tests/plant.sh: an error if the line no longer reads so), then the LVS of minimum CELL against it
lvs_swapped = tests/plant.sh tests/cases/$(1).cdl $(LVS_PLANT_OUT)/$(1)/ref/$(1).cdl 's/^\.SUBCKT $(1) $(2) $(3)\( \|$$\)/.SUBCKT $(1) $(3) $(2)\1/' && \
  tests/expect-fail.sh '^ *port order: the extraction \($(2) $(3)( .*)?\) differs from the reference \.SUBCKT \($(3) $(2)( .*)?\): $(2), $(3) out of place$$' -- \
  $(LVS_PY) $(BUILD)/minimum/$(1).gds $(1) $(LVS_PLANT_OUT)/$(1)/ref/$(1).cdl $(LVS_PLANT_OUT)/$(1)/lvs $(LVS_PLANT_OUT)/$(1)/records minimum
# $(call lvs_view_broken,NAME,SHELL): minimum inv_1's GDS and views in a folder of its own, SHELL run there
# to break a view, then its LVS, which must end with no verdict (exit 2)
lvs_view_broken = rm -rf $(LVS_PLANT_OUT)/$(1) && mkdir -p $(LVS_PLANT_OUT)/$(1) && cp $(BUILD)/minimum/wicktap__inv_1.{gds,cdl,lef,v} $(LVS_PLANT_OUT)/$(1)/ && \
  ( cd $(LVS_PLANT_OUT)/$(1) && $(2) ) && \
  { tests/expect-fail.sh '^ *port order: ' -- $(LVS_PY) $(LVS_PLANT_OUT)/$(1)/wicktap__inv_1.gds wicktap__inv_1 tests/cases/wicktap__inv_1.cdl $(LVS_PLANT_OUT)/$(1)/lvs $(LVS_PLANT_OUT)/$(1)/records minimum; [ $$? -eq 1 ]; }
TEST_TARGETS += lvs-ports
.PHONY: lvs-ports
lvs-ports: library
	@$(call record,lvs-ports-logic-as-built-passes,$(LVS_PY) $(BUILD)/minimum/wicktap__inv_1.gds wicktap__inv_1 tests/cases/wicktap__inv_1.cdl $(LVS_PLANT_OUT)/as-built/lvs $(LVS_PLANT_OUT)/as-built/records minimum,^LVS netgen wicktap__inv_1 errors=0 PASS)
	@$(call record,lvs-ports-deviceless-as-built-passes,$(LVS_PY) $(BUILD)/minimum/wicktap__tap_1.gds wicktap__tap_1 tests/cases/wicktap__tap_1.cdl $(LVS_PLANT_OUT)/as-built/lvs $(LVS_PLANT_OUT)/as-built/records minimum,^LVS ports wicktap__tap_1 errors=0 PASS)
	@$(call record,fault-lvs-ports-swapped-logic-caught,$(call lvs_swapped,wicktap__inv_1,A,Y),^CAUGHT)
	@$(call record,fault-lvs-ports-swapped-deviceless-caught,$(call lvs_swapped,wicktap__tap_1,VGND,VPWR),^CAUGHT)
	@$(call record,error-lvs-lef-missing-not-caught,$(call lvs_view_broken,lef-missing,rm wicktap__inv_1.lef),^ERROR: exit status 2 )
	@$(call record,error-lvs-verilog-garbled-not-caught,$(call lvs_view_broken,verilog-garbled,head -c 200 wicktap__inv_1.v > cut.v && mv cut.v wicktap__inv_1.v),^ERROR: exit status 2 )

# One cell fails and the rest pass in ONE batch (lvs.py --batch, as the sign-off runs it): a profile
# folder holding minimum inv_1, nand2_1 and tap_1 as built (GDS and views) judged against copies of
# their references, inv_1's with its first two ports exchanged. inv_1 must FAIL for that port order,
# nand2_1 (devices) and tap_1 (device-less) must PASS in the same run.
LVS_BATCH_OUT := $(LVS_PLANT_OUT)/batch
LVS_BATCH_CELLS := wicktap__inv_1 wicktap__nand2_1 wicktap__tap_1
lvs_batch_copy = rm -rf $(LVS_BATCH_OUT) && mkdir -p $(LVS_BATCH_OUT)/minimum $(LVS_BATCH_OUT)/ref && \
  for c in $(LVS_BATCH_CELLS); do for v in gds cdl lef v; do cp $(BUILD)/minimum/$$c.$$v $(LVS_BATCH_OUT)/minimum/ || exit 2; done; \
    cp tests/cases/$$c.cdl $(LVS_BATCH_OUT)/ref/ && echo $$c >> $(LVS_BATCH_OUT)/minimum/cells.txt || exit 2; done && \
  tests/plant.sh tests/cases/wicktap__inv_1.cdl $(LVS_BATCH_OUT)/ref/wicktap__inv_1.cdl 's/^\.SUBCKT wicktap__inv_1 A Y /.SUBCKT wicktap__inv_1 Y A /'
lvs_batch_judge = tests/expect-fail.sh '^ *port order: the extraction \(A Y VGND VNB VPB VPWR\) differs from the reference \.SUBCKT \(Y A VGND VNB VPB VPWR\): A, Y out of place$$' -- \
  $(LVS_PY) --batch $(LVS_BATCH_OUT)/minimum $(LVS_BATCH_OUT)/ref $(LVS_BATCH_OUT)/lvs $(LVS_BATCH_OUT)/records minimum > $(LVS_BATCH_OUT)/judge.log; \
  rc=$$?; cat $(LVS_BATCH_OUT)/judge.log; [ $$rc -eq 0 ] && grep -q '^LVS netgen wicktap__inv_1 errors=[1-9][0-9]* FAIL' $(LVS_BATCH_OUT)/judge.log && \
  grep -q '^LVS netgen wicktap__nand2_1 errors=0 PASS' $(LVS_BATCH_OUT)/judge.log && grep -q '^LVS ports wicktap__tap_1 errors=0 PASS' $(LVS_BATCH_OUT)/judge.log
TEST_TARGETS += lvs-batch
.PHONY: lvs-batch
lvs-batch: library
	@$(call record,fault-lvs-batch-one-cell-caught,$(lvs_batch_copy) && { $(lvs_batch_judge); },^CAUGHT)

# One finger of a group of parallel fingers at the edge of the netgen setup's tolerance
# (flows/faults/edge_finger.py): relaxed inv_4's second pfet finger (of four) drawn wider /
# narrower than the hand CDL by the smallest 5 nm step past the kit setup's W tolerance (1 %: 10 nm
# = 1.04 %) and longer / shorter by the smallest step past its L tolerance (1 %: 5 nm = 3.33 %) must
# FAIL the LVS on that finger's property; the largest step inside (W: 5 nm = 0.52 %; L: 0 nm, the
# 5 nm grid has no step inside 1.5 nm) must pass. The kit setup alone merges the four fingers and
# judges their sum (+10 nm is +0.26 %): lvs.py compares finger by finger.
LVS_FINGER = $(PYTHON_EXE) flows/faults/edge_finger.py $(BUILD)/relaxed wicktap__inv_4 1
LVS_FINGER_OUT := $(BUILD)/lvs-finger
LVS_FINGER_REASON_w := '^ *w circuit1: [0-9.]+ +circuit2: [0-9.]+ +\(delta=[0-9.]+%, cutoff=1%\)$$'
LVS_FINGER_REASON_l := '^ *l circuit1: [0-9.]+ +circuit2: [0-9.]+ +\(delta=[0-9.]+%, cutoff=1%\)$$'
LVS_FINGER_WAYS := w:wide w:narrow l:long l:short
TEST_TARGETS += lvs-finger
.PHONY: lvs-finger
lvs-finger: library
	@for pw in $(LVS_FINGER_WAYS); do p=$${pw%%:*}; w=$${pw#*:}; \
	  if [ $$p = w ]; then reason=$(LVS_FINGER_REASON_w); else reason=$(LVS_FINGER_REASON_l); fi; \
	  $(call record,fault-lvs-finger-$$w-past-caught,tests/expect-fail.sh "$$reason" -- $(LVS_FINGER) past $$w $(LVS_FINGER_OUT)/past-$$w,^CAUGHT); \
	  $(call record,lvs-finger-$$w-inside-passes,$(LVS_FINGER) inside $$w $(LVS_FINGER_OUT)/inside-$$w,^LVS netgen wicktap__inv_4 errors=0 PASS); done

# The finger setup proves itself: a copy of flows/ (with tests/cases) in the run folder, patched by
# tests/cases/planted/lvs-finger-merging-on.patch (a deliberate test bug: the kit's parallel merging
# left on; `patch --forward` fails when it no longer applies), judges relaxed inv_4 with its second
# pfet finger 10 nm wide. The summed W is inside the tolerance, so netgen alone would pass it: the
# copy's LVS must end with no verdict (exit 2), its report naming the merged devices.
LVS_MERGING_OUT := $(LVS_PLANT_OUT)/merging-on
lvs_merging_copy = rm -rf $(LVS_MERGING_OUT) && mkdir -p $(LVS_MERGING_OUT)/tests && cp -r flows $(LVS_MERGING_OUT)/ && \
  cp -r tests/cases $(LVS_MERGING_OUT)/tests/ && patch -d $(LVS_MERGING_OUT) -p1 --forward --no-backup-if-mismatch -r - < tests/cases/planted/lvs-finger-merging-on.patch
lvs_merging_judge = $(PYTHON_EXE) $(LVS_MERGING_OUT)/flows/faults/edge_finger.py $(BUILD)/relaxed wicktap__inv_4 1 past wide $(LVS_MERGING_OUT)/run
TEST_TARGETS += lvs-merging
.PHONY: lvs-merging
lvs-merging: library
	@$(call record,error-lvs-finger-merging-not-caught,$(lvs_merging_copy) && { tests/expect-fail.sh $(LVS_FINGER_REASON_w) -- $(lvs_merging_judge) > $(LVS_MERGING_OUT)/judge.log; rc=$$?; cat $(LVS_MERGING_OUT)/judge.log; [ $$rc -eq 1 ] && grep -q '^  netgen merged devices: the finger setup did not take' $(LVS_MERGING_OUT)/judge.log; },^ERROR: exit status 2 )
