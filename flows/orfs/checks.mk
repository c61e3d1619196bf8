# ORFS overlay (issue 16): tests/cases/mac16.v through OpenROAD-flow-scripts ($FLOW_HOME, WORK_HOME in
# the run folder) on the kit's cells only and with flows/orfs/wicktap.mk in each profile, to ORFS's final
# GDS; then Magic drc(full) + the kit KLayout deck on that GDS, Magic + netgen LVS against OpenROAD's
# flat netlist (our hand CDLs, the kit's SPICE), check_antennas, OpenSTA tt/ss/ff, the overlay's roles
# (our tap/ties/fills/decaps/diode, no kit equivalent placed) and our cells in the merged GDS as built.
# flows/orfs/orfs.py does the work (flows/block/block.py's DRC/LVS/STA); each verdict is read back from
# its stored result (exit 0 pass, 1 fail with its reason, 2 no verdict).
ORFS_OUT := $(BUILD)/orfs
ORFS_PY := $(PYTHON_EXE) flows/orfs/orfs.py
ORFS_RUNS := kit $(PROFILES)
ORFS_CHECKS := orfs overlay gds-cells drc-magic drc-klayout lvs antenna sta
# damaged copies of the stored minimum run (orfs.py damaged: no new ORFS run), KIND:regex of the FAIL
# line naming the planted damage: a met3 square below met3's minimum area over one of our cells (the
# rule EXPLAINED in the top's routing: in our cell both tools fail, naming the cell),
# one gate input on another net (netgen: no match), every ANTENNAGATEAREA /1000 (violating nets),
# the clock 20 -> 0.5 ns (setup slack < 0 at every corner), a kit tap in place of ours in the DEF,
# an li1 square added to one of our cells in the merged GDS (the cell differs from `make`'s), a row's
# first endcap, and a row's last one, made the kit's decap_3 in the DEF (a row end not ours, named by its side)
ORFS_DAMAGE := drc-ours:'^ORFS-DAMAGED drc-ours \[minimum\] FAIL: drc-magic-dmg-drc-ours: .*in our cells: [0-9]+ x met3\.6 in wicktap__.*drc-klayout-dmg-drc-ours: .*in our cells: [0-9]+ x m3\.6 in wicktap__' \
               lvs-netlist:'^ORFS-DAMAGED lvs-netlist \[minimum\] FAIL: lvs-dmg-netlist: netgen: Netlists do not match' \
               antenna:'^ORFS-DAMAGED antenna \[minimum\] FAIL: gate areas /1000: check_antennas finds [1-9][0-9]* violating nets$$' \
               sta:'^ORFS-DAMAGED sta \[minimum\] FAIL: sta-dmg: tt: setup slack -[0-9.]+ ns < 0; ss: setup slack -[0-9.]+ ns < 0; ff: setup slack -[0-9.]+ ns < 0' \
               overlay:'^ORFS-DAMAGED overlay \[minimum\] FAIL: overlay-dmg: tap: kit cells placed: sky130_fd_sc_hd__tapvpwrvgnd_1 x1$$' \
               gds-cells:'^ORFS-DAMAGED gds-cells \[minimum\] FAIL: gds-cells-dmg: wicktap__\w+: layer 67/20 differs from build/minimum/wicktap.gds' \
               endcap:'^ORFS-DAMAGED endcap \[minimum\] FAIL: overlay-dmg: .*ROW_[0-9]+: first cell \S+ is sky130_fd_sc_hd__decap_3, not wicktap__decap_3' \
               endcap-last:'^ORFS-DAMAGED endcap-last \[minimum\] FAIL: overlay-dmg: .*ROW_[0-9]+: last cell \S+ is sky130_fd_sc_hd__decap_3, not wicktap__decap_3'
# boundary cases on the minimum run (block.py bound with this run and constraint.sdc): KIND:regex of the
# past case's reason line; each also has its just-inside case that must pass
ORFS_BOUNDS = $(BLOCK_BOUNDS)
TEST_TARGETS += orfs
LONG_FIRST += orfs

.PHONY: orfs orfs-report orfs-utilization $(addprefix orfs-flow-,$(ORFS_RUNS)) $(addprefix orfs-util-past-,$(ORFS_RUNS)) orfs-util-kit-at-past
# each run a job of its own, in its own folder (ORFS_OUT/<run>, cleared by orfs.py run); under -j they
# run side by side, each ORFS with NUM_CORES=2 (orfs.py ORFS_CORES)
$(addprefix orfs-flow-,$(ORFS_RUNS)): orfs-flow-%: library
	@mkdir -p $(ORFS_OUT) $(REPORTS)
	@$(call record,orfs-flow-$*,$(ORFS_PY) run $* --out $(ORFS_OUT),^ORFS-FLOW-COMPLETE $* )

# the highest utilisation (reports/orfs.md, from `make orfs-utilization`): one step past it must still
# fail to place and route, with ORFS's own ERROR (a probe that ends without one is its error, no catch).
# The highest itself is not re-run (a full ORFS run per profile: over the CI budget).
$(addprefix orfs-util-past-,$(ORFS_RUNS)): orfs-util-past-%: library
	@mkdir -p $(ORFS_OUT) $(REPORTS)
	@$(call record,fault-orfs-util-past-$*-caught,tests/expect-fail.sh '^ORFS-PROBE $* util=[0-9]+ FAILS: [0-9a-z_]+: \[ERROR DPL-0036\] Detailed placement failed\.$$' -- $(ORFS_PY) probe-past $* --out $(ORFS_OUT)/util,^CAUGHT)

# the same utilisation measured on the kit-only design (after the probes above): the points a profile gives
# up against the kit there, a figure of the unmet list (docs/targets.tsv orfs.util_below_kit). One job for
# both profiles, one after the other: where their past utilisations are equal, the kit is placed and routed
# there once (orfs.py kit-at-past keeps the probe of this job, `probe-kit-at-past-<util>`, cleared first).
orfs-util-kit-at-past: $(addprefix orfs-util-past-,$(PROFILES))
	@rm -rf $(ORFS_OUT)/util/probe-kit-at-past-*
	@for p in $(PROFILES); do $(call record,orfs-util-kit-at-past-$$p,$(ORFS_PY) kit-at-past $$p $(ORFS_OUT)/util-$$p.md --out $(ORFS_OUT)/util,^ORFS-UTIL-COMPLETE $$p$$); done

orfs: $(addprefix orfs-flow-,$(ORFS_RUNS)) $(addprefix orfs-util-past-,$(ORFS_RUNS)) orfs-util-kit-at-past
	@for p in $(ORFS_RUNS); do for c in $(ORFS_CHECKS); do $(call record,orfs-$$c-$$p,$(ORFS_PY) verdict $$p $$c --out $(ORFS_OUT),^$$c \[$$p\]: ); done; done
	@# the overlay's variables as ORFS resolves them for the design config (the platform's `=` notwithstanding);
	@# a copy of wicktap.mk without `override` leaves the platform's tap and ties: caught naming them
	@for p in $(PROFILES); do $(call record,orfs-overlay-vars-$$p,$(ORFS_PY) vars $$p --out $(ORFS_OUT),^ORFS-VARS \[$$p\] PASS); done
	@$(call record,fault-orfs-overlay-no-override-caught,sed 's/^override //' flows/orfs/wicktap.mk > $(ORFS_OUT)/wicktap-no-override.mk && tests/expect-fail.sh '^ORFS-VARS \[minimum\] FAIL: TAP_CELL_NAME = sky130_fd_sc_hd__tapvpwrvgnd_1; TIEHI_CELL_AND_PORT = sky130_fd_sc_hd__conb_1 HI; TIELO_CELL_AND_PORT = sky130_fd_sc_hd__conb_1 LO$$' -- $(ORFS_PY) vars minimum --overlay $(ORFS_OUT)/wicktap-no-override.mk --out $(ORFS_OUT),^CAUGHT)
	@for kr in $(ORFS_DAMAGE); do k=$${kr%%:*}; r=$${kr#*:}; \
	  $(call record,fault-orfs-$$k-caught,tests/expect-fail.sh "$$r" -- $(ORFS_PY) damaged minimum $$k --out $(ORFS_OUT),^CAUGHT); done
	@# an error is no catch: the clock damage on a copy of the run without its SPEFs is orfs.py's ERROR (exit 2)
	@$(call record,error-orfs-sta-no-spef-not-caught,rm -rf $(ORFS_OUT)/no-spef && mkdir -p $(ORFS_OUT)/no-spef/minimum && cp -r $(ORFS_OUT)/minimum/pnr $(ORFS_OUT)/minimum/result.json $(ORFS_OUT)/no-spef/minimum/ && rm $(ORFS_OUT)/no-spef/minimum/pnr/*.spef && { tests/expect-fail.sh '^ORFS-DAMAGED sta \[minimum\] FAIL' -- $(ORFS_PY) damaged minimum sta --out $(ORFS_OUT)/no-spef; [ $$? -eq 1 ]; },^ERROR: exit status 2 )
	@for kr in $(ORFS_BOUNDS); do k=$${kr%%:*}; r=$${kr#*:}; n=$${k//_/-}; \
	  $(call record,fault-orfs-$$n-past-caught,tests/expect-fail.sh "$$r" -- $(ORFS_PY) bound minimum $$k past --out $(ORFS_OUT),^CAUGHT); \
	  $(call record,orfs-$$n-inside-passes,$(ORFS_PY) bound minimum $$k inside --out $(ORFS_OUT),^BLOCK-BOUND $$k inside \[minimum\] PASS); done
	@# DRC in ORFS's GDS: met1 squares 5 nm below met1.space (both tools, not explained: fail) / exactly at it
	@$(call record,fault-orfs-drc-space-past-caught,tests/expect-fail.sh '^BLOCK-BOUND met1-space past \[minimum\] FAIL: met1 squares 135 nm apart \(met1.space 140 nm\): magic [1-9][0-9]* error.*met1\.2.*; klayout [1-9][0-9]* error.*m1\.2' -- $(ORFS_PY) bound minimum met1-space past --out $(ORFS_OUT),^CAUGHT)
	@$(call record,orfs-drc-space-inside-passes,$(ORFS_PY) bound minimum met1-space inside --out $(ORFS_OUT),^BLOCK-BOUND met1-space inside \[minimum\] PASS)
	@# reports/orfs.md equals the one written from this run (run times go to $(ORFS_OUT)/orfs-times.md)
	@$(call record,orfs-report-equal,$(ORFS_PY) report --out $(ORFS_OUT) --to $(REPORTS)/orfs.md && tests/same.sh reports/orfs.md $(REPORTS)/orfs.md,^SAME-COMPLETE)
	@# a stale figure (the kit run's wirelength with a 9 put before it) in a copy: caught by that comparison on its line
	@$(call record,fault-orfs-report-edited-caught,$(call stale_figure,reports/orfs.md,$(REPORTS)/orfs-damaged.md,s/^| kit | 40 | \([^|]*\)| \([^|]*\)| \([^|]*\)| \([^|]*\)| \([^|]*\)| \([0-9]\)/| kit | 40 | \1| \2| \3| \4| \5| 9\6/,\| kit \| 40 \| [^|]*\| [^|]*\| [^|]*\| [^|]*\| [^|]*\| 9[0-9]+ \|,$(REPORTS)/orfs.md),^CAUGHT)

# rewrites reports/orfs.md from the stored runs
orfs-report:
	$(ORFS_PY) report --out $(ORFS_OUT)

# the utilisation sweep (not in make test: ~3 CPU minutes per step and run); its result is entered in
# flows/orfs/report.py HIGHEST by hand, with the failing step's reason
orfs-utilization: library
	$(ORFS_PY) sweep --out $(ORFS_OUT)/sweep
