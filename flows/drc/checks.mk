# The sign-off's DRC batch (flows/drc: one Magic and one KLayout run per profile over every
# layout, markers attributed by instance box) attributes each marker to its own layout:
#   drc-batch-attribution                a batch of four layouts from the minimum profile's cells,
#                                        an li1 space violation planted in the inverter's row:
#                                        that row fails in both tools for an li1 rule, the others
#                                        pass, and the counts equal runs of the rows alone;
#   fault-drc-batch-stray-marker-caught  the same batch with the inverter row's box shrunk so its
#                                        markers lie inside no box: the box table is rejected (not
#                                        what the GDS places), and past that check every record of
#                                        both tools has no verdict (never a pass or a dropped
#                                        marker) for that reason, each tool naming the stray
#                                        markers. attribution.py stray's FAIL line says all three;
#                                        a tool that reached no verdict for another reason is its
#                                        ERROR (exit 2), which tests/expect-fail.sh takes for none.
DRC_ATTRIBUTION_OUT := $(BUILD)/drc-attribution
DRC_STRAY_CAUGHT := '^DRC-STRAY FAIL: the table misplaces row__wicktap__inv_1: verify_batch rejects it \(row__wicktap__inv_1: .*\); magic refuses all 4 records \([1-9][0-9]* marker\(s\) inside no layout.s box\); klayout refuses all 4 records \([1-9][0-9]* marker\(s\) not attributable to one layout\)$$'
TEST_TARGETS += drc-batch

.PHONY: drc-batch
drc-batch: library
	@$(call record,drc-batch-attribution,$(PYTHON_EXE) flows/drc/attribution.py check $(BUILD)/minimum $(DRC_ATTRIBUTION_OUT)/check,^DRC-ATTRIBUTION-COMPLETE$$)
	@$(call record,fault-drc-batch-stray-marker-caught,tests/expect-fail.sh $(DRC_STRAY_CAUGHT) -- $(PYTHON_EXE) flows/drc/attribution.py stray $(BUILD)/minimum $(DRC_ATTRIBUTION_OUT)/stray,^CAUGHT)

# DRC in cells at the edge of a spacing rule (issue 17; flows/drc/edges.py): for li1 (li.3),
# met1 (met1.2), poly (poly.2) and diffusion (difftap.3), the kit minimum taken by name from crates/tech/src/rules.tsv,
# one cell of the minimum profile with one space narrowed to 5 nm below the rule
# (edge__<layer>_below) and the same space exactly at the rule (edge__<layer>_at), each in a
# row of its own among kit cells; for li1 and poly also the space across a cell boundary
# (edge__abut_<layer>_*: a shape grown toward the cell's right edge, the copy abutted between
# two clean copies of the cell); for li1 (li.1) and met1 (met1.1) the width, in a neck cut into
# one straight piece (edge__width_<layer>_*; the cut goes through the pin shape too: Magic
# reads a pin shape as the metal, KLayout only the drawing). The rows ride in the sign-off's own DRC batch of the minimum
# profile (SO_EDGE_PROFILES in flows/signoff.mk: no tool launch of their own); after the
# sign-off each row's record from the one Magic drc(full) run and the one KLayout deck run is
# judged: below the rule it must FAIL for that rule, at the rule it must PASS -- in both tools.
# A row the batch gave no verdict is never a catch (edges.py judge exits 2, naming no rule).
DRC_EDGE_JUDGE = $(PYTHON_EXE) flows/drc/edges.py judge $(REPORTS)/minimum/checks $(BUILD)/signoff/minimum/layouts
POST_SIGNOFF_TARGETS += drc-edges
.PHONY: drc-edges
# The planted rows: NAME:ROW:MAGIC_RULE:KLAYOUT_RULE -- records fault-drc-NAME-below-TOOL-caught (the
# tool's FAIL line must name its rule) and drc-NAME-at-TOOL-passes; rows edge__ROW_below / edge__ROW_at.
DRC_EDGES := cell-li-space:li:li.3:li.3 cell-met1-space:met1:met1.2:m1.2 cell-poly-space:poly:poly.2:poly.2 \
  cell-diff-space:diff:diff/tap.3:difftap.3 abut-li-space:abut_li:li.3:li.3 abut-poly-space:abut_poly:poly.2:poly.2 \
  width-li:width_li:li.1:li.1 width-met1:width_met1:met1.1:m1.1
drc-edges:
	@for e in $(DRC_EDGES); do IFS=: read -r n row mr kr <<<"$$e"; mr=$${mr//./\\.}; kr=$${kr//./\\.}; \
	  $(call record,fault-drc-$$n-below-magic-caught,tests/expect-fail.sh "\\($$mr\\) " -- $(DRC_EDGE_JUDGE) magic edge__$${row}_below,^CAUGHT); \
	  $(call record,fault-drc-$$n-below-klayout-caught,tests/expect-fail.sh "^$$kr : " -- $(DRC_EDGE_JUDGE) klayout edge__$${row}_below,^CAUGHT); \
	  $(call record,drc-$$n-at-magic-passes,$(DRC_EDGE_JUDGE) magic edge__$${row}_at,^EDGE magic edge__$${row}_at errors=0 PASS$$); \
	  $(call record,drc-$$n-at-klayout-passes,$(DRC_EDGE_JUDGE) klayout edge__$${row}_at,^EDGE klayout edge__$${row}_at errors=0 PASS$$); done
