# LibreLane drop-in: tests/cases/mac16.v through LibreLane's Classic flow (LibreLane 3.0.12 from
# LIBRELANE_VENV, nothing skipped) on the kit's cells only and with each profile's fragment
# (build/<profile>/librelane.yaml, written by `make`), by the README's own command. Then LibreLane's own
# DRC (Magic, KLayout), LVS (extracted from the LEF outlines, its default) and antenna counts, and the
# project's sign-off on its final GDS (flows/orfs/orfs.py's: DRC with each marker attributed, LVS against
# our CDLs, check_antennas, OpenSTA tt/ss/ff), the roles (our tap, endcaps at both ends of every row,
# ties, fill, decaps, diode; no kit equivalent placed) and our cells in the GDS as built.
# flows/librelane/librelane.py does the work; each verdict is read back from its stored result (exit 0
# pass, 1 fail with its reason, 2 no verdict).
LL_OUT := $(BUILD)/librelane
LL_PY := $(PYTHON_EXE) flows/librelane/librelane.py
LL_RUNS := kit $(PROFILES)
# a stale figure in a copy of reports/librelane.md: the kit run's cell area with a 9 put before it
LL_REPORT_DAMAGE := s/^| kit | \([0-9]\)/| kit | 9\1/
LL_CHECKS := librelane ll-drc-magic ll-drc-klayout ll-lvs ll-antenna overlay gds-cells drc-magic drc-klayout lvs antenna sta
TEST_TARGETS += librelane
LONG_FIRST += librelane

.PHONY: librelane librelane-report $(addprefix librelane-flow-,$(LL_RUNS))
# each run a job of its own, in its own folder (LL_OUT/<run>, cleared by librelane.py run), one core each
$(addprefix librelane-flow-,$(LL_RUNS)): librelane-flow-%: library fragments
	@mkdir -p $(LL_OUT) $(REPORTS)
	@$(call record,librelane-flow-$*,$(LL_PY) run $* --out $(LL_OUT),^LIBRELANE-FLOW-COMPLETE $* )

librelane: $(addprefix librelane-flow-,$(LL_RUNS))
	@for r in $(LL_RUNS); do for c in $(LL_CHECKS); do $(call record,librelane-$$c-$$r,$(LL_PY) verdict $$r $$c --out $(LL_OUT),^$$c \[$$r\]: ); done; done
	@# the README's section: its install lines are .ci/run's, its command names the fragment make writes
	@$(call record,librelane-readme,$(LL_PY) readme,^LIBRELANE-README PASS)
	@# ... and a copy that pins another release in its install block: caught naming the pin
	@$(call record,fault-librelane-readme-pin-caught,sed 's/install librelane==3.0.12$$/install librelane==3.0.17/' README.md > $(REPORTS)/README-librelane-pin.md && tests/expect-fail.sh '^LIBRELANE-README FAIL: install line not in .ci/run as written: "\$$LIBRELANE_VENV/bin/pip" install librelane==3.0.17; the install block does not pin librelane==3.0.12' -- $(LL_PY) readme --readme $(REPORTS)/README-librelane-pin.md,^CAUGHT)
	@# the tap's LEF without its well shapes: LibreLane's own LVS steps, re-run on the stored run with it,
	@# must fail (each profile); the same re-run with the LEF as built passes
	@for p in $(PROFILES); do \
	  $(call record,fault-librelane-tap-lef-wells-$$p-caught,tests/expect-fail.sh "^LIBRELANE-DAMAGED tap-lef-wells \[$$p\] FAIL: LibreLane's Checker.LVS: [1-9][0-9]* LVS errors found$$" -- $(LL_PY) damaged $$p tap-lef-wells --out $(LL_OUT),^CAUGHT); \
	  $(call record,librelane-lvs-rerun-as-built-$$p,$(LL_PY) lvs-rerun $$p --out $(LL_OUT),^LIBRELANE-LVS-RERUN \[$$p\] PASS); done
	@# a fragment whose WELLTAP_CELL names a cell that does not exist: LibreLane stops with its error naming it
	@$(call record,fault-librelane-fragment-no-cell-caught,tests/expect-fail.sh '^LIBRELANE-DAMAGED fragment-no-cell \[relaxed\] FAIL: LibreLane stopped: .*wicktap__tap_9' -- $(LL_PY) damaged relaxed fragment-no-cell --out $(LL_OUT),^CAUGHT)
	@# a row's first cell, and a row's last cell, not our endcap (the kit's decap_3 in a copy of the DEF): the
	@# overlay check names the row and the side
	@$(call record,fault-librelane-endcap-caught,tests/expect-fail.sh '^LIBRELANE-DAMAGED endcap \[minimum\] FAIL: overlay-dmg: .*ROW_[0-9]+: first cell \S+ is sky130_fd_sc_hd__decap_3. not wicktap__decap_3' -- $(LL_PY) damaged minimum endcap --out $(LL_OUT),^CAUGHT)
	@$(call record,fault-librelane-endcap-last-caught,tests/expect-fail.sh '^LIBRELANE-DAMAGED endcap-last \[minimum\] FAIL: overlay-dmg: .*ROW_[0-9]+: last cell \S+ is sky130_fd_sc_hd__decap_3. not wicktap__decap_3' -- $(LL_PY) damaged minimum endcap-last --out $(LL_OUT),^CAUGHT)
	@# a step that did not run (the synthesis's folder left out of the stored run's): the nothing-skipped check names it
	@$(call record,fault-librelane-step-not-run-caught,tests/expect-fail.sh '^LIBRELANE-DAMAGED step-not-run \[relaxed\] FAIL: Classic steps not run and not gated off by LibreLane.s defaults: Yosys.Synthesis$$' -- $(LL_PY) damaged relaxed step-not-run --out $(LL_OUT),^CAUGHT)
	@# LibreLane's resolved tap the kit's: the roles check names the variable
	@$(call record,fault-librelane-resolved-role-caught,tests/expect-fail.sh "^LIBRELANE-DAMAGED resolved-role \[relaxed\] FAIL: overlay-dmg: WELLTAP_CELL resolved to 'sky130_fd_sc_hd__tapvpwrvgnd_1'. the fragment sets 'wicktap__tap_1'$$" -- $(LL_PY) damaged relaxed resolved-role --out $(LL_OUT),^CAUGHT)
	@# LibreLane's metrics without its LVS count: no verdict (exit 2), never a pass
	@$(call record,error-librelane-metrics-no-lvs-not-caught,{ tests/expect-fail.sh '^LIBRELANE-DAMAGED ll-metrics' -- $(LL_PY) damaged relaxed ll-metrics --out $(LL_OUT); [ $$? -eq 1 ]; },^ERROR: exit status 2 )
	@# reports/librelane.md equals the one written from this run
	@$(call record,librelane-report-equal,$(LL_PY) report --out $(LL_OUT) --to $(REPORTS)/librelane.md && tests/same.sh reports/librelane.md $(REPORTS)/librelane.md,^SAME-COMPLETE)
	@$(call record,fault-librelane-report-edited-caught,$(call stale_figure,reports/librelane.md,$(REPORTS)/librelane-damaged.md,$(LL_REPORT_DAMAGE),\| kit \| 9[0-9.]+ \|,$(REPORTS)/librelane.md),^CAUGHT)

# rewrites reports/librelane.md from the stored runs
librelane-report:
	$(LL_PY) report --out $(LL_OUT)
