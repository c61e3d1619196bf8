# Issue 14: an independent bench for every Liberty entry type (flows/bench/bench.py). Included by
# the top Makefile.
#
#   bench-simulate         one ngspice launch per committed Liberty (both profiles x tt/ss, ff for
#                          bench.FF_SAMPLE), two at a time, the cells as shipped (build/<p>/wicktap.gds)
#   bench-<p>-<corner>     every entry of lib/<p>/wicktap__<corner>.lib against the simulation
#                          (flows/bench/tolerances.tsv); its comparisons go to build/bench/<p>/<corner>/compare.tsv
#                          (reports/char.md shows the worst per entry type and corner)
#   fault-bench-...        damaged copies of the committed relaxed tt (or ss) Liberty, each caught only by
#                          the FAIL line naming the damaged entry; they reuse the clean run's simulation
#   bench-...-inside-passes / fault-bench-...-past-caught
#                          every tolerance, on each side and of each kind: a value 1 % past it fails,
#                          1 % inside passes
BENCH := $(PYTHON_EXE) flows/bench/bench.py
BENCH_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
BENCH_LIBS = $(foreach p,$(PROFILES),$(foreach c,$(BENCH_CORNERS),lib/$(p)/wicktap__$(c).lib))
# the outputs whose max_capacitance the damaged copies move are also simulated at these multiples of
# it: tiehi_1 x 2 / x 0.5 and both sides of the gate, nor2_1 (limited by its transition at ss) both sides
BENCH_SWEEPS := --sweep relaxed/tt_025C_1v80/wicktap__tiehi_1:0.5,0.8,0.9,1.1,1.2,2 \
                --sweep relaxed/ss_100C_1v60/wicktap__nor2_1:0.8,0.9,1.1,1.2
BENCH_DMG = $(REPORTS)/bench-damaged
# $(call bench_lib,NAME,CORNER): where the damaged copy NAME lives (its folder names the profile)
bench_lib = $(BENCH_DMG)/$(1)/relaxed/wicktap__$(2).lib
# $(call bench_copy,NAME,CORNER,DAMAGE ARGS): the committed relaxed Liberty of CORNER damaged into NAME
bench_copy = $(BENCH) damage lib/relaxed/wicktap__$(2).lib $(call bench_lib,$(1),$(2)) $(3)
# $(call bench_check,NAME,CORNER): the bench's check of copy NAME with the clean run's simulation
bench_check = $(BENCH) check $(call bench_lib,$(1),$(2)) $(BUILD)/bench/relaxed/$(2)
# $(call bench_fault,NAME,CORNER,DAMAGE ARGS,FAIL LINE): the copy must FAIL with that line
bench_fault = $(call bench_copy,$(1),$(2),$(3)) && tests/expect-fail.sh "^BENCH FAIL relaxed $(2) $(4)" -- $(call bench_check,$(1),$(2))
# $(call bench_pass,NAME,CORNER,DAMAGE ARGS,CELL): the copy must PASS on the damaged cell (every entry
# of it; the other cells are the clean check's)
bench_pass = $(call bench_copy,$(1),$(2),$(3)) && $(call bench_check,$(1),$(2)) --cells $(4)
BENCH_TT := tt_025C_1v80
# the hand edit of fault-char-lib-edited-caught: the first values row of inv_1's cell_rise (a sed range: a
# comma, so in a variable)
BENCH_LIB_EDIT := /^    cell ("wicktap__inv_1")/,/^    }/{/^ *cell_rise (/,/}/s/values("0\./values("1./}
BENCH_EDIT_FAIL = ^BENCH FAIL relaxed $(BENCH_TT) wicktap__inv_1 A->Y cell_rise \(off, slew
BENCH_SS := ss_100C_1v60

# Each entry type x 2 and x 0.5: 'NAME:CORNER:ENTRY:CELL:TARGET:FAIL LINE' (after the cell; ~ for a space,
# . for a comma: make's $(call) splits on commas)
BENCH_SCALED := \
  'cell-rise:$(BENCH_TT):cell_rise:wicktap__nor2_1:A:A->Y~cell_rise' \
  'cell-fall:$(BENCH_TT):cell_fall:wicktap__nor2_1:A:A->Y~cell_fall' \
  'rise-transition:$(BENCH_TT):rise_transition:wicktap__nor2_1:A:A->Y~rise_transition' \
  'fall-transition:$(BENCH_TT):fall_transition:wicktap__nor2_1:A:A->Y~fall_transition' \
  'rise-power:$(BENCH_TT):rise_power:wicktap__nor2_1:A:A->Y~rise_power' \
  'fall-power:$(BENCH_TT):fall_power:wicktap__nor2_1:A:A->Y~fall_power' \
  'capacitance:$(BENCH_TT):capacitance:wicktap__nor2_1:A:A~capacitance' \
  'rise-capacitance:$(BENCH_TT):rise_capacitance:wicktap__nor2_1:A:A~rise_capacitance' \
  'fall-capacitance:$(BENCH_TT):fall_capacitance:wicktap__nor2_1:A:A~fall_capacitance' \
  'leakage:$(BENCH_TT):leakage_power:wicktap__nand2_1:A&B:A=1.B=1~leakage_power' \
  'cell-leakage:$(BENCH_TT):cell_leakage_power:wicktap__nand2_1:-:mean~of~all~states~cell_leakage_power' \
  'max-capacitance:$(BENCH_TT):max_capacitance:wicktap__tiehi_1:HI:HI~max_capacitance' \
  'diode-capacitance:$(BENCH_TT):capacitance:wicktap__diode_1:DIODE:DIODE~capacitance' \
  'diode-leakage:$(BENCH_SS):leakage_power:wicktap__diode_4:DIODE:DIODE=1~leakage_power'

# Boundary copies: 'NAME:CORNER:ENTRY:CELL:WHERE:POINT:PAST:INSIDE:FAIL LINE'. The Liberty's value of
# one comparison set to PAST / INSIDE (damage.py set: xR = R x the bench's value, +D = + D in the
# entry's unit, fR = R x the floor; max_capacitance: the load where the swept transition is R x
# max_transition); WHERE and the FAIL line as above.
BENCH_BOUNDS := \
  'delay-high:$(BENCH_TT):cell_rise:wicktap__nor2_1:A->Y:mid:x1.11:x1.09:A->Y~cell_rise~.mid' \
  'delay-low:$(BENCH_TT):cell_rise:wicktap__nor2_1:A->Y:mid:x0.89:x0.91:A->Y~cell_rise~.mid' \
  'transition-high:$(BENCH_TT):fall_transition:wicktap__nand2_1:A->Y:mid:x1.11:x1.09:A->Y~fall_transition~.mid' \
  'transition-low:$(BENCH_TT):fall_transition:wicktap__nand2_1:A->Y:mid:x0.89:x0.91:A->Y~fall_transition~.mid' \
  'capacitance-high:$(BENCH_TT):rise_capacitance:wicktap__nor2_1:A:-:x1.11:x1.09:A~rise_capacitance' \
  'capacitance-low:$(BENCH_TT):rise_capacitance:wicktap__nor2_1:A:-:x0.89:x0.91:A~rise_capacitance' \
  'power-rel-high:$(BENCH_TT):rise_power:wicktap__nor2_1:A->Y:corner:x1.16:x1.14:A->Y~rise_power~.corner' \
  'power-rel-low:$(BENCH_TT):rise_power:wicktap__nor2_1:A->Y:corner:x0.84:x0.86:A->Y~rise_power~.corner' \
  'power-abs-high:$(BENCH_TT):fall_power:wicktap__nor2_1:A->Y:off:+0.00101:+0.00099:A->Y~fall_power~.off' \
  'power-abs-low:$(BENCH_TT):fall_power:wicktap__nor2_1:A->Y:off:-0.00101:-0.00099:A->Y~fall_power~.off' \
  'leakage-high:$(BENCH_TT):leakage_power:wicktap__nand2_1:A=1.B=1:-:x1.515:x1.485:A=1.B=1~leakage_power' \
  'leakage-low:$(BENCH_TT):leakage_power:wicktap__nand2_1:A=1.B=1:-:x0.660066:x0.673401:A=1.B=1~leakage_power' \
  'leakage-floor:$(BENCH_TT):leakage_power:wicktap__nand2_1:A=0.B=0:-:f1.515:f1.485:A=0.B=0~leakage_power' \
  'tie-maxcap-high:$(BENCH_TT):max_capacitance:wicktap__tiehi_1:HI:-:x1.11:x1.09:HI~max_capacitance' \
  'tie-maxcap-low:$(BENCH_TT):max_capacitance:wicktap__tiehi_1:HI:-:x0.89:x0.91:HI~max_capacitance' \
  'logic-maxcap-high:$(BENCH_SS):max_capacitance:wicktap__nor2_1:Y:-:x1.11:x1.09:Y~max_capacitance' \
  'logic-maxcap-low:$(BENCH_SS):max_capacitance:wicktap__nor2_1:Y:-:x0.89:x0.91:Y~max_capacitance'

TEST_TARGETS += bench
.PHONY: bench bench-run bench-faults bench-compare

# The bench's comparisons of the committed Liberty for reports/char.md (`make char-docs` runs this
# first): the simulation, then every check with its comparisons written; a check that FAILs still
# writes them (exit 1), one that could not run (exit 2) stops here.
bench-compare: library
	$(BENCH) sim-all $(BUILD) $(BENCH_LIBS) $(BENCH_SWEEPS)
	@for p in $(PROFILES); do for c in $(BENCH_CORNERS); do $(BENCH) check lib/$$p/wicktap__$$c.lib $(BUILD)/bench/$$p/$$c --compare $(BUILD)/bench/$$p/$$c/compare.tsv | grep -E '^BENCH (FAIL|ERROR|relaxed|minimum)'; rc=$${PIPESTATUS[0]}; [ $$rc -le 1 ] || exit $$rc; done; done

# the simulation and the checks of the committed Liberty, then the damaged copies (which read that
# simulation: `make bench-faults` alone runs them on the last one). One after the other in the
# recipe, not as prerequisites: under make -j prerequisites run side by side.
bench:
	@$(MAKE) --no-print-directory bench-run
	@$(MAKE) --no-print-directory bench-faults

bench-run:
	@mkdir -p $(REPORTS)
	@$(call record,bench-simulate,$(BENCH) sim-all $(BUILD) $(BENCH_LIBS) $(BENCH_SWEEPS),^BENCH-SIM-ALL-DONE$$)
	@for p in $(PROFILES); do for c in $(BENCH_CORNERS); do $(call record,bench-$$p-$$c,$(BENCH) check lib/$$p/wicktap__$$c.lib $(BUILD)/bench/$$p/$$c --compare $(BUILD)/bench/$$p/$$c/compare.tsv,^BENCH-COMPLETE $$p $$c$$); done; done

bench-faults:
	@mkdir -p $(REPORTS)
	@for s in $(BENCH_SCALED); do IFS=: read -r n c e cell t line <<<"$$s"; line=$${line//\~/ }; \
	  for f in 2 0.5; do $(call record,fault-bench-$$n-x$$f-caught,$(call bench_fault,$$n-x$$f,$$c,scale $$e $$f $$cell "$$t",$$cell $$line),^CAUGHT); done; done
	@$(call record,fault-bench-rise-fall-swapped-caught,$(call bench_fault,swapped,$(BENCH_TT),swap-rise-fall wicktap__nor2_1 A,wicktap__nor2_1 A->Y cell_rise),^CAUGHT)
	@$(call record,fault-bench-sense-flipped-caught,$(call bench_fault,sense,$(BENCH_TT),flip-sense wicktap__nand2_1 B,wicktap__nand2_1 B->Y timing_sense: Liberty positive_unate. the DC table gives negative_unate),^CAUGHT)
	@$(call record,fault-bench-when-swapped-caught,$(call bench_fault,when,$(BENCH_TT),swap-when wicktap__nand2_1 '!A&!B' 'A&B',wicktap__nand2_1 A=0.B=0 leakage_power),^CAUGHT)
	@$(call record,fault-bench-ss-table-in-tt-caught,$(call bench_fault,ss-in-tt,$(BENCH_TT),copy-table lib/relaxed/wicktap__$(BENCH_SS).lib wicktap__aoi21_1 B1 cell_fall,wicktap__aoi21_1 B1->Y cell_fall),^CAUGHT)
	@# a hand edit of the committed relaxed tt Liberty (tests/plant.sh: exactly one line), read by this bench as it
	@# reads the committed file (judging the edited cell only): inv_1's A->Y cell_rise at the grid's first point,
	@# 0.0xxx -> 1.0xxx ns, which the off-grid comparison interpolates from
	@$(call record,fault-char-lib-edited-caught,tests/plant.sh lib/relaxed/wicktap__$(BENCH_TT).lib $(call bench_lib,edited,$(BENCH_TT)) '$(BENCH_LIB_EDIT)' && tests/expect-fail.sh '$(BENCH_EDIT_FAIL)' -- $(call bench_check,edited,$(BENCH_TT)) --cells wicktap__inv_1,^CAUGHT)
	@$(call record,fault-bench-function-edited-caught,$(call bench_fault,function,$(BENCH_TT),function wicktap__nor2_2 Y '(!(A & B))',wicktap__nor2_2 Y function: Liberty),^CAUGHT)
	@# the spare cluster's constant output said to be 0: the DC table (every output of wicktap__spare_1 at 1) catches it
	@$(call record,fault-bench-spare-function-caught,$(call bench_fault,spare-function,$(BENCH_TT),function wicktap__spare_1 NOR2_Y '0',wicktap__spare_1 NOR2_Y function: Liberty),^CAUGHT)
	@for s in $(BENCH_BOUNDS); do IFS=: read -r n c e cell w pt past inside line <<<"$$s"; line=$${line//\~/ }; w=$${w//./,}; \
	  $(call record,fault-bench-$$n-past-caught,$(call bench_fault,$$n-past,$$c,set $$e $$cell "$$w" $$pt $$past $(BUILD)/bench/relaxed/$$c,$$cell $$line),^CAUGHT); \
	  $(call record,bench-$$n-inside-passes,$(call bench_pass,$$n-inside,$$c,set $$e $$cell "$$w" $$pt $$inside $(BUILD)/bench/relaxed/$$c,$$cell),^BENCH-COMPLETE relaxed $$c$$); done
