# The fault harness (flows/faults/faults.py, run by the sign-off) takes nothing but a FAIL for
# the planted reason for a catch (flows/faults/selftest.py):
#   faults-crash-is-error          with a `magic` that dies silently, every Magic-based row of a
#                                  cell is result=ERROR and the harness exits 1; a class result
#                                  file missing gives that class's rows ERROR, never n/a or an old result;
#   faults-missing-input-is-error  a damaged copy whose LEF is gone: `wicktap check` stops with an
#                                  error (exit 2), the row is ERROR and the record fails;
#   faults-wrong-reason-not-caught the LEF SIZE edit held to the moved-pin reason: `wicktap check`
#                                  fails it for its SIZE, the row is WRONG-REASON and the record fails.
FAULTS_SELFTEST = $(PYTHON_EXE) flows/faults/selftest.py
FAULTS_SELFTEST_OUT := $(BUILD)/faults-selftest
TEST_TARGETS += faults-selftest

.PHONY: faults-selftest
faults-selftest: library
	@$(call record,faults-crash-is-error,$(FAULTS_SELFTEST) crash $(BUILD)/minimum wicktap__tap_1 $(FAULTS_SELFTEST_OUT)/crash,^FAULTS-SELFTEST-COMPLETE crash$$)
	@$(call record,faults-missing-input-is-error,$(FAULTS_SELFTEST) missing-input $(BUILD)/minimum wicktap__tap_1 $(FAULTS_SELFTEST_OUT)/missing-input,^FAULTS-SELFTEST-COMPLETE missing-input$$)
	@$(call record,faults-wrong-reason-not-caught,$(FAULTS_SELFTEST) wrong-reason $(BUILD)/minimum wicktap__tap_1 $(FAULTS_SELFTEST_OUT)/wrong-reason,^FAULTS-SELFTEST-COMPLETE wrong-reason$$)

# The committed catch table reports/faults.md equals the one the sign-off just wrote
# ($(REPORTS)/faults-short.md, from the fault records): it runs after the sign-off. A copy
# with one row's verdict edited (its first CAUGHT row made MISSED; tests/plant.sh: an error if
# the edit no longer lands) is caught by the same comparison on the diff line of that row.
POST_SIGNOFF_TARGETS += faults-table
FAULTS_TABLE_DAMAGE := 0,/| CAUGHT |/s//| MISSED |/
.PHONY: faults-table
faults-table:
	@$(call record,faults-table-equal,tests/same.sh reports/faults.md $(REPORTS)/faults-short.md,^SAME-COMPLETE)
	@$(call record,fault-faults-table-edited-caught,$(call stale_figure,reports/faults.md,$(REPORTS)/faults-damaged.md,$(FAULTS_TABLE_DAMAGE),\| 1 \| space_li \| relaxed \| aoi21_4 \| klayout-drc:row \| MISSED \|,$(REPORTS)/faults-short.md),^CAUGHT)

# LVS at the edge of netgen's fet W tolerance (issue 17; flows/faults/edge_w.py): minimum
# inv_1's pfet drawn wider / narrower than the hand CDL by the smallest 5 nm step past the kit
# setup's tolerance (1 %, read from the setup: 10 nm = 1.04 %) must be caught as a property
# error; by the largest step inside it (5 nm = 0.52 %) it must pass -- the sign-off's own LVS
# (flows/lvs/lvs.py, one Magic extraction and one netgen run each).
LVS_EDGE = $(PYTHON_EXE) flows/faults/edge_w.py $(BUILD)/minimum wicktap__inv_1
LVS_EDGE_OUT := $(BUILD)/lvs-edge
LVS_EDGE_REASON := '^ *w circuit1: [0-9.]+ +circuit2: [0-9.]+ +\(delta=[0-9.]+%, cutoff=1%\)$$'
TEST_TARGETS += lvs-edge
.PHONY: lvs-edge
lvs-edge: library
	@for w in wide narrow; do $(call record,fault-lvs-w-$$w-past-caught,tests/expect-fail.sh $(LVS_EDGE_REASON) -- $(LVS_EDGE) past $$w $(LVS_EDGE_OUT)/past-$$w,^CAUGHT); done
	@for w in wide narrow; do $(call record,lvs-w-$$w-inside-passes,$(LVS_EDGE) inside $$w $(LVS_EDGE_OUT)/inside-$$w,^LVS netgen wicktap__inv_1 errors=0 PASS); done

# `wicktap check` one grid step off (issue 17; flows/faults/edge_view.py): its gates are exact
# (template edges, LEF pin vs GDS pin shape), so just inside is minimum inv_1 as built and just
# past is one 5 nm step off -- a LEF pin RECT moved in x, the VPWR met1 rail moved up -- each
# caught by the CHECK-FAIL line naming it (the fault harness's lef_pin_moved moves 50 nm).
VIEW_EDGE = $(PYTHON_EXE) flows/faults/edge_view.py $(BUILD)/minimum wicktap__inv_1
VIEW_EDGE_OUT := $(BUILD)/view-edge
TEST_TARGETS += view-edge
.PHONY: view-edge
view-edge: library
	@$(call record,view-edge-as-built-passes,$(VIEW_EDGE) none $(VIEW_EDGE_OUT)/none,^wicktap check: 1 cells. 0 errors)
	@$(call record,fault-view-lef-pin-5nm-caught,tests/expect-fail.sh '^CHECK-FAIL \[minimum\] wicktap__inv_1: LEF pin \S+ li1 .* has no matching GDS pin shape' -- $(VIEW_EDGE) lef-pin $(VIEW_EDGE_OUT)/lef-pin,^CAUGHT)
	@$(call record,fault-view-rail-5nm-caught,tests/expect-fail.sh '^CHECK-FAIL \[minimum\] wicktap__inv_1: no met1 shape at .* \(template edge\)$$' -- $(VIEW_EDGE) rail $(VIEW_EDGE_OUT)/rail,^CAUGHT)

# `wicktap check --lef` holds the LEF's pin set to the GDS pin labels both ways (a pin missing from
# the LEF, a PIN with no GDS pin, a PIN written twice are findings naming the pin). Copies of the
# committed minimum LEF (tests/plant_pin.sh: an error, exit 2, if the edit does not land): inv_1's
# whole PIN A block deleted must fail naming A; a PIN B added to it (PIN A's block copied and
# renamed) must fail naming B; PIN A's block written twice must fail naming A. The committed LEF as
# it is passes: lib-check's lib-lef-pins-minimum (Makefile).
LEF_PIN_SET_OUT := $(BUILD)/lef-pin-set
LEF_PIN_SET_CHECK = $(WICKTAP) check --profile minimum --out $(BUILD) --lef
TEST_TARGETS += lef-pin-set
.PHONY: lef-pin-set
lef-pin-set: library
	@$(call record,fault-lef-pin-deleted-caught,tests/plant_pin.sh lib/minimum/wicktap.lef $(LEF_PIN_SET_OUT)/deleted.lef wicktap__inv_1 A && tests/expect-fail.sh '^CHECK-FAIL \[minimum\] wicktap__inv_1: GDS pin A has no LEF PIN ' -- $(LEF_PIN_SET_CHECK) $(LEF_PIN_SET_OUT)/deleted.lef,^CAUGHT)
	@$(call record,fault-lef-pin-added-caught,tests/plant_pin.sh lib/minimum/wicktap.lef $(LEF_PIN_SET_OUT)/added.lef wicktap__inv_1 A B && tests/expect-fail.sh '^CHECK-FAIL \[minimum\] wicktap__inv_1: LEF PIN B has no GDS pin ' -- $(LEF_PIN_SET_CHECK) $(LEF_PIN_SET_OUT)/added.lef,^CAUGHT)
	@$(call record,fault-lef-pin-twice-caught,tests/plant_pin.sh lib/minimum/wicktap.lef $(LEF_PIN_SET_OUT)/twice.lef wicktap__inv_1 A A && tests/expect-fail.sh '^CHECK-FAIL \[minimum\] wicktap__inv_1: LEF PIN A appears 2 times in MACRO wicktap__inv_1$$' -- $(LEF_PIN_SET_CHECK) $(LEF_PIN_SET_OUT)/twice.lef,^CAUGHT)

# The redundancy gate (issue 23): `wicktap redundancy --against REPORT` fails a cell with more
# single-cut (non-rail) connections than REPORT's row for it (the fault harness's one_of_pair
# class uses it against the undamaged library). Just inside: the library as built against the
# committed reports/redundancy.md (every cell at its count) passes. Just past: the same report
# with minimum inv_1's row listing one single-cut connection fewer (flows/faults/redundancy_edge.py,
# rows still adding up to the total) -- the cell as built is one over it and must FAIL, naming
# the connection. No tool but wicktap (milliseconds).
REDUNDANCY_EDGE_CELL := wicktap__inv_1
TEST_TARGETS += redundancy-edge
.PHONY: redundancy-edge
redundancy-edge: library
	@$(call record,redundancy-at-baseline-passes,$(WICKTAP) redundancy --profile all --out $(BUILD) --against reports/redundancy.md,^wicktap redundancy: [0-9]+ cells. 0 with more single-cut connections than the baseline$$)
	@$(call record,fault-redundancy-one-more-single-caught,$(PYTHON_EXE) flows/faults/redundancy_edge.py reports/redundancy.md $(REPORTS)/redundancy-one-fewer.md minimum $(REDUNDANCY_EDGE_CELL) && tests/expect-fail.sh '^REDUNDANCY-FAIL \[minimum\] $(REDUNDANCY_EDGE_CELL): ([0-9]+) single-cut connections \(baseline [0-9]+\); single now: diff\(S/D\)→li1 Y at ' -- $(WICKTAP) redundancy --profile minimum --out $(BUILD) --against $(REPORTS)/redundancy-one-fewer.md,^CAUGHT)

# Rail cuts are the template check's (`wicktap check`): a diode's devices hang between DIODE and
# the p-well (VNB), none on VGND, so a diode copy with every cut of its VGND rail removed (the
# fault harness's rail_mcons class, `faults.py --copy`) still matches its hand CDL in LVS -- the
# met1 rail keeps the VGND port, the li1 rail under it carries no device and is dropped. The
# record holds that blind spot: the sign-off's single-cell LVS (flows/lvs/lvs.py) PASSES the copy
# (each profile's diode the harness damages), and the same copy FAILS `wicktap check` on a
# VGND rail cut (a template edge). Should LVS ever see it, this record fails and says so.
LVS_RAIL_CELLS := minimum:wicktap__diode_1 relaxed:wicktap__diode_8
LVS_RAIL_OUT := $(BUILD)/lvs-rail-mcons
lvs_rail_copy = $(PYTHON_EXE) flows/faults/faults.py --copy rail_mcons $(BUILD)/$(1) $(2) $(LVS_RAIL_OUT)/$(1)
lvs_rail_lvs = $(PYTHON_EXE) flows/lvs/lvs.py $(LVS_RAIL_OUT)/$(1)/$(1)/$(2).gds $(2) tests/cases/$(2).cdl $(LVS_RAIL_OUT)/$(1)/lvs $(LVS_RAIL_OUT)/$(1)/reports $(1)
lvs_rail_template = tests/expect-fail.sh "^CHECK-FAIL \[$(1)\] $(2): no mcon shape at Rect \{ x0: [0-9]+, y0: -[0-9]+, x1: [0-9]+, y1: [0-9]+ \} \(template edge\)$$" -- $(WICKTAP) check --profile $(1) --out $(LVS_RAIL_OUT)/$(1)
TEST_TARGETS += lvs-rail-mcons
.PHONY: lvs-rail-mcons
lvs-rail-mcons: library
	@$(call record,lvs-diode-rail-mcons-passes-template-owns,for pc in $(LVS_RAIL_CELLS); do IFS=: read -r p c <<<"$$pc"; { $(call lvs_rail_copy,$$p,$$c) && $(call lvs_rail_lvs,$$p,$$c) && $(call lvs_rail_template,$$p,$$c); } || exit 1; done,^LVS netgen wicktap__diode_8 errors=0 PASS)
