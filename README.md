# wicktap

Physical-infrastructure cells for SKY130 shuttle blocks — well taps, tie-hi/tie-lo,
fillers with dummy poly, decaps, antenna diodes, spare gates and a spare cluster — generated
from Rust and abutting `sky130_fd_sc_hd` exactly. Every cell comes in two libraries from
one source: `relaxed` (default: our margins, two cuts wherever they fit) and `minimum`
(the kit's minimum rules, one cut per connection).

## Set-up on a fresh machine

    make
    make test

`make` fetches the crates, builds the generator with the pinned Rust toolchain
(`rust-toolchain.toml`, found whatever `HOME` is: `tools/rust.mk`) and writes both libraries
into `build/`, each with its LibreLane fragment (`build/<profile>/librelane.yaml`). `make test` first names any missing tool or kit file in one line each
(`tools/check-tools.sh`), then runs every check. Every check records its own verdict and is
held against an expected set (`tests/expected-checks.txt`, `tests/expected-unit-tests.txt`,
the sign-off's per-cell set in `flows/summary.py`): a check that did not run, or ran and
printed no completion marker, is a failure. It ends with the figures not yet met
(`reports/unmet.md`, read from this run's own measurement of the cells as drawn) and one line `total: N passed, M failed`. A step that runs for more than
10 minutes is named in the output (`tests/watch.py`); no time limit decides a verdict.
`make test` runs its checks as jobs of one make with `-j$(CORES)` (`CORES ?= $(nproc)`), the
long ones first; a flow that runs simulations side by side takes each further core from make's
jobserver (`flowlib.pool_map`), so no more than CORES tools run at once. Each check's wall and CPU
time go to `build/reports/ci-time.md` (`make ci-time` copies it to `reports/ci-time.md`:
informational, never compared).
(A developer who changes a cell runs `make lib` to refresh the committed LEF/Verilog in `lib/`
and `reports/redundancy.md`; CI checks those equal the regenerated ones. Every generated report and
datasheet is rebuilt by `make test` from its own run into `build/` and compared with the committed
file: `reports/char.md` and `lib/datasheets/` (`make char-docs`), `reports/diode.md` (`make
diode-report`), `reports/kit-xor.md` (`make kit-xor-report`), `reports/faults.md` and `reports/release1-taps-ties-fillers.md` (`make signoff`, then
`make release1-report`), `reports/orfs.md` (`make orfs`); what differs run to run, the seconds, stays in `build/reports/`.) CI runs
`HOME=$(mktemp -d) CI=true bash .ci/run` in a clean clone: it installs the Debian and Python
packages below, then runs these two commands.

### Requirements

Environment: `PDK_ROOT` (the folder holding `sky130A`), `FLOW_HOME` (OpenROAD-flow-scripts'
`flow/`), `PYTHON_EXE` (a Python with the packages below), `LIBRELANE_VENV` (the venv LibreLane is
installed in; default `/opt/venvs/librelane-3.0.12`, where `.ci/run` installs it). Every ngspice bench writes its own
`.spiceinit` (the kit's settings and one thread); KLayout runs with `-nc -rx`; nothing is read
from or written to `HOME`. `make test` checks that this table equals `tools/requirements.tsv`.

| kind | requirement | version | read by / what it is | provided by |
|---|---|---|---|---|
| apt | `make` | 4.4 | make --version | Debian |
| apt | `gcc` | 12 | gcc -dumpversion | Debian (the Rust linker) |
| apt | `gawk` | 5 | gawk --version | Debian |
| apt | `diffutils` | 3 | cmp --version | Debian |
| apt | `patch` | 2.7 | patch --version | Debian (planted test bugs, applied to a copy) |
| apt | `rustc cargo` | 1.85 | /usr/bin/rustc --version | Debian (only where rustup lacks the pinned toolchain) |
| rust | `rustup toolchain` | 1.95.0 | rustc --version | rust-toolchain.toml |
| python | `klayout` | 0.30.12 | import klayout | PyPI, into $PYTHON_EXE |
| python | `numpy` | 2.4.6 | import numpy | PyPI, into $PYTHON_EXE |
| venv | `librelane` | 3.0.12 | $LIBRELANE_VENV/bin/librelane --version | PyPI, into a venv of its own ($LIBRELANE_VENV; .ci/run installs it; README "Using wicktap in LibreLane") |
| tool | `magic` | 8.3.629 | magic --version | on PATH |
| tool | `netgen` | 1.5.321 | netgen -batch quit | on PATH |
| tool | `klayout` | 0.30.8 | klayout -v | on PATH |
| tool | `ngspice` | 45 | ngspice -v | on PATH |
| tool | `openroad` | 26Q2 | openroad -version | on PATH |
| tool | `sta` | 3.1.0 | sta -version | on PATH (OpenSTA) |
| tool | `yosys` | 0.69 | yosys -V | on PATH |
| tool | `iverilog` | 13.0 | iverilog -V | on PATH (Icarus Verilog, with vvp) |
| tool | `vvp` | 13.0 | vvp -V | on PATH (Icarus Verilog) |
| file | `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc` | sky130A | Magic set-up | the kit |
| file | `$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl` | sky130A | netgen set-up | the kit |
| file | `$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc` | sky130A | KLayout DRC deck | the kit |
| file | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` | sky130A | ngspice models | the kit |
| file | `$PDK_ROOT/sky130A/libs.tech/combined/spinit` | sky130A | ngspice settings | the kit |
| file | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds` | sky130A | kit cells (GDS) | the kit |
| file | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef` | sky130A | kit cells (LEF) | the kit |
| file | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef` | sky130A | technology LEF | the kit |
| file | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` | sky130A | kit Liberty tt | the kit |
| file | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` | sky130A | kit Liberty ss | the kit |
| file | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib` | sky130A | kit Liberty ff (block STA) | the kit |
| file | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice` | sky130A | kit cells (SPICE) | the kit |
| file | `$FLOW_HOME/platforms/sky130hd/setRC.tcl` | ORFS | layer RC for the block flow | OpenROAD-flow-scripts |
| file | `$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.magic` | sky130A | OpenRCX rules, RC corner min (block flow) | the kit |
| file | `$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.magic` | sky130A | OpenRCX rules, RC corner nom (block flow) | the kit |
| file | `$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.magic` | sky130A | OpenRCX rules, RC corner max (block flow) | the kit |
| file | `$FLOW_HOME/platforms/sky130hd/sky130hd.lyt` | ORFS | KLayout technology for the GDS merge | OpenROAD-flow-scripts |
| file | `$FLOW_HOME/platforms/sky130hd/make_tracks.tcl` | ORFS | routing tracks for pin access | OpenROAD-flow-scripts |
| file | `$FLOW_HOME/util/def2stream.py` | ORFS | DEF to GDS merge | OpenROAD-flow-scripts |
| file | `$FLOW_HOME/Makefile` | ORFS | OpenROAD-flow-scripts itself (flows/orfs: mac16 through ORFS with the overlay) | OpenROAD-flow-scripts |
| file | `$FLOW_HOME/platforms/sky130hd/config.mk` | ORFS | the sky130hd platform the overlay adds to | OpenROAD-flow-scripts |

## Layout of the repository

| folder | what |
|---|---|
| `crates/geom` | integer-nm rectangles, 8 orientations, instances, cells with an abutment box, flattening, merge/spacing helpers (no sky130 knowledge) |
| `crates/tech` | sky130 layer map and the rule table `rules.tsv` (kit minimum, relaxed value, kit rule id, reason); minimums are cross-checked against the kit's Magic tech file and KLayout deck |
| `crates/place` | generalized Euler-path search: every gate order and device orientation of a pull-down/pull-up pair, scored on diffusion breaks, output jogs, pin access, row straps and pad stretch; mirrored replication for X2/X4. `wicktap placements` writes `reports/placement.md` (best and runner-up per gate, the one drawn; CI checks it equals the regenerated one) |
| `crates/cells` | the hd template (`template.rs`), the cell router (`route.rs`: li1 + met1 maze router on a 20 nm search grid, redrawn on the 5 nm grid) and one recipe per family: `tap.rs`, `tie.rs`, `fill.rs`, `decap.rs`, `diode.rs`, `gate.rs`, `spare.rs` |
| `crates/views` | writers: GDS (gds21), Magic `.mag`, LEF (lef21), CDL, Verilog, Liberty |
| `crates/wicktap` | the command line |
| `flows/` | sign-off (`signoff.mk`, `drc/`, `lvs/`, `spice/`, `faults/`): DRC (Magic `drc(full)` + kit KLayout deck) in rows with kit cells and in an abutment array, LVS (Magic extraction + netgen against hand-written CDL, finger by finger; the port order of the extraction and of the CDL, LEF and Verilog against the reference's `.SUBCKT` line: `flows/lvs/README.md`), PEX + ngspice levels of every constant output (ties, spare cluster), fault harness; `decap/`, `diode/` (charge, leakage, DC benches), `logic/` (functional + delay bench vs Icarus, `reports/spare-vs-kit.md`), `char/` (Liberty, specify delays, datasheets), `bench/` (an independent bench for every Liberty entry type), `access/` (OpenROAD pin access), `antenna/` (LEF antenna data against the CDL and the extraction; OpenROAD antenna check and repair with our diode, `reports/antenna.md`), `block/` (Yosys + OpenROAD block, merged-GDS DRC/LVS/STA, `reports/block.md`), `xor/` (near-copy guard: no cell close to a kit cell by XOR/union, `reports/kit-xor.md`), `orfs/` (the OpenROAD-flow-scripts overlay `wicktap.mk` and `tests/cases/mac16.v` through ORFS, `reports/orfs.md`), `librelane/` (`tests/cases/mac16.v` through LibreLane with each profile's fragment, `reports/librelane.md`) |
| `tests/cases` | hand-written LVS references and test benches |
| `lib/` | committed LEF, Verilog and Liberty (tt/ss/ff) per profile and `lib/datasheets/` (CI checks they equal the regenerated ones) |
| `docs/relaxed-profile.md` | the relaxed margins with a reason per rule, generated from the table |

## Command line

    wicktap build [--profile relaxed|minimum|all] [--out DIR] [--cells PATTERN]
    wicktap check [--profile relaxed|minimum|all] [--out DIR] [--lef FILE]
    wicktap rules [--markdown]
    wicktap redundancy [--profile relaxed|minimum|all] [--out DIR] [--against REPORT]
    wicktap placements
    wicktap decap-candidates [--profile relaxed|minimum|all] [--out DIR] [--cells chosen]
    wicktap resize-candidates [--profile relaxed|minimum|all] [--out DIR] [--cells PATTERN[__wnN],...]
    wicktap choices [--profile relaxed|minimum|all] [--cells PATTERN]
    wicktap liberty [--profile relaxed|minimum|all] [--out DIR]
    wicktap librelane [--profile relaxed|minimum|all] [--out DIR] [--liberty DIR]

`build` writes, per profile, `DIR/<profile>/<cell>.{gds,mag,lef,cdl,v}` plus merged
`wicktap.{gds,lef,cdl,v}` and `cells.txt`. A library is written into a scratch folder and
moved into place only when complete; bad input (unknown cell, profile or option, missing
`PDK_ROOT`, a `PDK` other than `sky130A`, unwritable folder) gives a one-line error and a non-zero exit. `build` first
checks that the kit's cells still show our template's edges and refuses to run otherwise.
`check` re-reads the written GDS and LEF: template edges (rails, nwell, implants,
`areaid.standardc`, rail mcons); the LEF pins against the GDS pins both ways -- every LEF pin
RECT must be a GDS pin shape with its label (VPB: the drawn nwell), and every GDS pin (a text on
a pin layer's label purpose over a shape of its pin purpose: li1 and met1, VPB and VNB as the
template draws them) must have its LEF PIN of the same name with at least one RECT on that shape;
a pin in one view and not the other, or a PIN written twice in a MACRO, is a finding naming the
pin (`CHECK-FAIL [minimum] wicktap__inv_1: GDS pin A has no LEF PIN (...)`); the LEF SIZE
against the `areaid.standardc` box; an L1M1 access spot on every li1-only signal pin.
`--lef FILE` (one profile) reads that merged LEF instead of each cell's own, as `make test` reads the
committed `lib/<profile>/wicktap.lef`.
`redundancy` prints the cut table (`reports/redundancy.md`); with `--against REPORT` it judges
each cell against that report's row and fails a cell with more single-cut connections, naming
them. Exit status: 0 pass, 1 a check's finding (`check`, `redundancy --against`: it ran to its
end and says no), 2 an error (bad input, a missing or unreadable file: no verdict).

## Cells

| cell | sites | what |
|---|---|---|
| `wicktap__tap_1`, `_2` | 1, 2 | n-tap in the nwell strapped to VPWR, p-tap strapped to VGND (CLASS CORE WELLTAP); its LEF puts the nwell in VPWR and the p-tap's substrate strip (pwell) in VGND, as the kit's tap does |
| `wicktap__tiehi_1`, `_2` | 3, 4 | pfet (0.87/0.15) to VPWR with its gate held low by a diode-connected nfet (0.64/0.15); X2 = two fingers |
| `wicktap__tielo_1`, `_2` | 3, 4 | nfet to VGND with its gate held high by a diode-connected pfet |
| `wicktap__fill_1/2/4/8` | 1–8 | rails, wells, one centred dummy poly stripe per site (CLASS CORE SPACER) |
| `wicktap__decap_3` … `_12` | 3–12 | MOS decaps, chosen from an exhaustive enumeration of four styles (interleaved pads, gate bars, end pads, a pfet plate) × fingers × L × cuts (`reports/decap-sizing.md`; `make decap-sizing`, ~7 min on 8 cores; `make test` re-measures its chosen rows and the kit's decaps on the same bench: `decap-sizing-chosen-equal`); relaxed decap_3 is the pfet plate, the only 3-site layout with every connection doubled |
| `wicktap__diode_1/2/4/8` | 2–7 | antenna diodes (`sky130_fd_pr__diode_pw2nd_05v5`), CLASS CORE ANTENNACELL with ANTENNADIFFAREA |
| `wicktap__inv_1/2/4`, `nand2_1/2/4`, `nor2_1/2/4`, `aoi21_1/2/4`, `oai21_1/2/4` | see LEF | spare gates, nfet 0.64 / pfet 0.965 um per finger (aoi21_2/_4, oai21_2/_4: one grouped placement with planned met1 tracks instead of the cell router, `gate::X4Plan`; NAND2/NOR2 X2/X4 also try grouped A…A B…B orders; a row's end gate pads may reach out toward the cell edges) |
| `wicktap__spare_1` | 14–16 | tie-lo + INV + NAND2 + NOR2 (X1), inputs tied low on a met1 bus, outputs `INV_Y`, `NAND2_Y`, `NOR2_Y` on li1 |

The template: 2.72 µm rows, 0.46 µm `unithd` sites, met1 rails 0.48 µm, li1 rails 0.17 µm,
one rail mcon per site at x = 0.145 + 0.46k, nwell −0.19…W+0.19 × 1.305…2.910, nsdm
−0.19…1.015, psdm 1.355…2.910, hvtp 1.25…2.72 (tap cells: the kit's tap implants),
`areaid.standardc` and `prBoundary` exactly on the cell box.

## Using the library in a flow

Every view lists a cell's ports in one order, its CDL `.SUBCKT` line's: the signals (inputs,
then outputs), then the supplies it has, `VGND VNB VPB VPWR` (a tap has `VGND VPWR` only). The
LEF's PINs, the Verilog module header (supplies under `USE_POWER_PINS`), the `.mag` port numbers
and the GDS texts follow it, so a netlist that instantiates a cell by position is wired the same
from any view; the cell LVS holds them to it (`flows/lvs/README.md`).

Per profile, `lib/<profile>/` holds the LEF (`wicktap.lef`, with the kit's tech LEF), the
Verilog (`wicktap.v`), the Liberty at tt/ss/ff (`wicktap__<corner>.lib`, units ns/pF like the
kit's) and the decap capacitances for OpenROAD's `insert_decap`:
`lib/<profile>/wicktap__decap_caps_pF_tt_025C_1v80.txt`. That file is one Tcl list of
`cell capacitance` pairs, one pair a line, widest cell first, and nothing else (no comment line,
so that it can be passed as it is):

    set fh [open lib/relaxed/wicktap__decap_caps_pF_tt_025C_1v80.txt]
    insert_decap -target_cap 5.0 -net VPWR -cells [read $fh]     ;# 5.0 pF
    close $fh

* **Unit: pF.** `insert_decap` converts `-target_cap` and every `-cells` value with
  `sta::capacitance_ui_sta`, i.e. in the capacitance unit of the first Liberty read (ours and the
  kit's: 1 pF; `report_units` shows it). Give the target in pF too. Only a flow that changes the
  command unit (`set_cmd_units -capacitance fF`) must scale the list (x 1000). Checked in
  OpenROAD 26Q2 on our block after placement (relaxed list): target 0.2 placed 7 decaps,
  count x listed C = 0.19662 pF; target 3 placed 93 decaps, 2.99997 pF, and OpenROAD's own total
  (DPL-0056, printed in F/m = F / 1e-6 m) read 0.000003, i.e. 3 pF; the same list typed in fF
  (57.67 for decap_12) with target 0.2 placed none; after `set_cmd_units -capacitance fF`, the fF
  list and target 200 placed the same 7 cells as the pF list and target 0.2. (A kit decap_12
  measures 51.7 fF = 0.0517 pF; 531.7 fF, typed by one project, is ten times that.)
* **What the number is:** C of a 100 mV step of VPWR around VDD (1.75 -> 1.85 V), tt 25 C 1.8 V,
  on the Magic-extracted cell with its coupling C, measured by the decap check (`make decap`,
  `flows/decap/decap.py`). The datasheets (`lib/datasheets/wicktap__decap_<n>.md`) quote it in fF
  and as the `insert_decap` pair.
* **Generated, never typed:** `make decap-caps` measures every decap again and rewrites both files
  and the datasheets' capacitance lines (`flows/decap/caps.py`, `flows/char/docs.py --decap-caps`);
  after a change of the decap cells or of the extraction recipe, run it and commit `lib/`. In
  `make test` the check `decap-caps-equal-lib-<profile>` compares each committed file with the list
  written from that run's own measurement; the list holds exactly the profile's decap cells
  (`build/<profile>/cells.txt`), and a decap cell without a measurement is a one-line error.
* Our block flow (`flows/block/pnr.tcl`) uses the file this way after routing, with the target
  10 x the block's switched capacitance per cycle; `reports/block.md` shows what went in.

## Using wicktap in OpenROAD-flow-scripts

`flows/orfs/wicktap.mk` is an overlay for any ORFS design on the `sky130hd` platform. No hook to write:

1. In the wicktap checkout, run `make` (it builds `build/<profile>/wicktap.gds`; the GDS is not committed).
2. At the end of your design's `config.mk` add:

       export WICKTAP_PROFILE = relaxed          # or minimum
       include /abs/path/to/wicktap/flows/orfs/wicktap.mk

3. Run ORFS as usual, e.g. `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=/abs/path/config.mk WORK_HOME=/abs/run`.

What the overlay sets (ORFS variable names; `override` where the platform assigns with `=`, since ORFS
reads the design config first and the platform's `config.mk` after it):

| what | variable | value |
|---|---|---|
| views | `ADDITIONAL_LEFS`, `ADDITIONAL_LIBS`, `ADDITIONAL_GDS` | `lib/<profile>/wicktap.lef`, `lib/<profile>/wicktap__tt_025C_1v80.lib`, `build/<profile>/wicktap.gds` (`WICKTAP_GDS` names another copy) |
| tap | `override TAP_CELL_NAME`, `override TAPCELL_TCL` | `wicktap__tap_1` every `WICKTAP_TAP_PITCH` = 14 um (`flows/orfs/tapcell.tcl`) |
| endcap | `WICKTAP_ENDCAP` (read by `flows/orfs/tapcell.tcl`) | `wicktap__decap_3` at both ends of every row (the platform places no endcap; the kit's own flow configuration ends its rows with its `decap_3`) |
| ties | `override TIEHI_CELL_AND_PORT`, `override TIELO_CELL_AND_PORT` | `wicktap__tiehi_1 HI`, `wicktap__tielo_1 LO` |
| fill | `override FILL_CELLS` | our decaps widest first (`decap_12` … `decap_3`), then `fill_8` … `fill_1` |
| diode | `PRE_GLOBAL_ROUTE_TCL`, `PRE_DETAIL_ROUTE_TCL` | `flows/orfs/diode.tcl`: ORFS calls `repair_antennas` with no master and has no setting for one; the hook wraps the command so that it inserts `WICKTAP_DIODE` (`wicktap__diode_1`). A design with its own hook of that name sources `flows/orfs/diode.tcl` from it |
| kit equivalents | `DONT_USE_CELLS +=` | the kit's `inv_*`, `clkinv_*`, `clkinvlp_*`, `nand2_*`, `nor2_*`, `a21oi_*`, `o21ai_*`, `conb_1` (`WICKTAP_REPLACE_KIT_LOGIC = 0` keeps them) |

The kit's other cells (flops, adders, buffers, clock buffers) stay in use. The DONT_USE list costs timing repair
its smallest kit gates: on ORFS's own `designs/sky130hd/gcd` (1.1 ns clock, CORE_UTILIZATION 40, already 94 % after
timing repair on kit cells only) with the minimum overlay, `repair_timing` upsized 94 cells and inserted 35 buffers
(kit only: 33 and 23) and the detailed placement after it failed (DPL-0036, 13 cells, in `5_1_grt`); the same
overlay with `WICKTAP_REPLACE_KIT_LOGIC = 0` and the kit-only run both reached the final GDS (ORFS 26Q2, measured
once, not in `make test`). For a design that tight, keep the kit's logic (`WICKTAP_REPLACE_KIT_LOGIC = 0`)
or lower its utilisation. `make test` checks the overlay
on a design of its own, `tests/cases/mac16.v` (`flows/orfs/`, `flows/orfs/checks.mk`): the variables as ORFS
resolves them, and a full ORFS run on the kit's cells only and with each profile to the final GDS, then Magic
`drc(full)` and the kit KLayout deck on that GDS, Magic + netgen LVS against OpenROAD's flat netlist (our hand
CDLs, the kit's SPICE), `check_antennas`, OpenSTA at tt/ss/ff, each role filled by our cells (every row begun and
ended by our endcap), our cells in the GDS exactly as built. The figures against the kit-only run are in `reports/orfs.md`.

## Using wicktap in LibreLane

LibreLane (the successor of OpenLane 2) is signed off here at version 3.0.12: `make test` runs its
Classic flow on `tests/cases/mac16.v` with each profile and on the kit's cells alone, with the commands
of this section as written (`flows/librelane/`; figures in `reports/librelane.md`). Nothing is skipped:
every Classic step runs except the three that LibreLane's own defaults gate off
(`Odb.HeuristicDiodeInsertion`, `OpenROAD.ResizerTimingPostGRT`, `Yosys.EQY`), and the check fails on
any other step that did not run.
LibreLane does not check the versions of the tools it calls, and its newest release, 3.0.17, does not
run with this machine's OpenROAD (26Q2): its first STA step stops at `corner.tcl, 55 invalid command
name "set_scene_cmd"`, a command that OpenROAD does not have.

Install it into a venv of its own (`.ci/run` runs these lines, with `LIBRELANE_VENV` naming the folder):

    python3 -m venv "$LIBRELANE_VENV"
    "$LIBRELANE_VENV/bin/pip" install librelane==3.0.12

`make` in the wicktap checkout writes one configuration fragment per profile,
`build/relaxed/librelane.yaml` and `build/minimum/librelane.yaml` (`wicktap librelane`; every file
by absolute path, the kit's through `pdk_dir::`). Put the fragment before the design's own
configuration file on the command line: LibreLane merges the files in order (a key of a later file
wins) and takes the design folder from the last one. From the design's folder, with `WICKTAP_HOME`
the wicktap checkout and `WICKTAP_PROFILE` `relaxed` or `minimum`:

    export PATH="$LIBRELANE_VENV/bin:$PATH"
    librelane --manual-pdk --pdk-root "$PDK_ROOT" --pdk sky130A --scl sky130_fd_sc_hd \
        "$WICKTAP_HOME/build/$WICKTAP_PROFILE/librelane.yaml" config.yaml

A design that sets one of the fragment's keys itself keeps its own value; the fragment's keys can
also be copied into the design's file. What the fragment sets (LibreLane's variable names):

| what | variable | value |
|---|---|---|
| views | `EXTRA_LEFS`, `EXTRA_GDS`, `EXTRA_CDLS`, `EXTRA_SPICE_MODELS` | `build/<profile>/wicktap.lef`, `.gds`, `.cdl` (netgen's LVS reads cell netlists from `EXTRA_SPICE_MODELS`) |
| Liberty | `LIB` | per corner (`*_tt_025C_1v80`, `*_ss_100C_1v60`, `*_ff_n40C_1v95`) the kit's file and `lib/<profile>/wicktap__<corner>.lib` |
| tap | `WELLTAP_CELL`, `FP_TAPCELL_DIST` | `wicktap__tap_1` every 14 um, the pitch our cells are signed off at |
| endcap | `ENDCAP_CELL` | `wicktap__decap_3`, our narrowest decap, at both ends of every row (the kit's flow uses its `decap_3`) |
| ties | `SYNTH_TIEHI_CELL`, `SYNTH_TIELO_CELL` | `wicktap__tiehi_1/HI`, `wicktap__tielo_1/LO` |
| fill | `DECAP_CELLS`, `FILL_CELLS` | our decaps widest first (`decap_12` … `decap_3`), our fillers (`fill_8` … `fill_1`) |
| diode | `DIODE_CELL` | `wicktap__diode_1/DIODE` |
| kit equivalents | `EXTRA_EXCLUDED_CELLS` | the kit's `conb_*`, `inv_*`, `clkinv_*`, `clkinvlp_*`, `nand2_*`, `nor2_*`, `a21oi_*`, `o21ai_*` |
| padding | `CELL_PAD_EXCLUDE` | the kit's tap, decap and filler families and our tap, decap and filler cells |

The test design's own configuration (`flows/librelane/librelane.py` DESIGN, the same for the kit-only
run) carries four flow settings that a block signed off at ss on the max-RC extraction needs, with our
cells or the kit's: the layer RC that ORFS estimates with (`LAYERS_RC`, `VIAS_R` from the sky130hd
platform's `setRC.tcl`; LibreLane's default, the tech LEF's, has half its met1 capacitance), a
placement-and-routing SDC with tighter tt limits (0.5 ns, 0.035 pF), the resizer's repair after global
routing (`RUN_POST_GRT_DESIGN_REPAIR`), and loads kept at half their limit
(`DESIGN_REPAIR_MAX_CAP_PCT`, `GRT_DESIGN_REPAIR_MAX_CAP_PCT` 50: the max-RC SPEF's total capacitance is
twice the nominal one). Without them the minimum and relaxed runs left ss slew and load violations
against our Liberty's limits, and the kit-only run 159 ss slew violations against the kit's
(`flows/librelane/librelane.py run` at commit dac2371, before these settings).

The roles are read from the cells themselves (LEF class, devices, function), so a cell added to a
family joins its role; `wicktap librelane` stops with a one-line error where a named cell is missing
from the LEF, the CDL or a corner's Liberty. LibreLane extracts its LVS from the LEF outlines by default
(`MAGIC_EXT_USE_GDS` false): each row's wells reach its rails only through the tap's LEF, whose VPWR pin
carries the nwell and whose VGND pin carries a pwell shape, as the kit's tap does. `make test`
(`flows/librelane/checks.mk`) checks, on each run: LibreLane completes with every Classic step run, its own
Magic and KLayout DRC, LVS and antenna counts are 0, then the project's sign-off on its final GDS (Magic
`drc(full)` and the kit KLayout deck with each marker attributed to the cell it lies in, Magic + netgen LVS
against OpenROAD's netlist with our CDLs, `check_antennas`, OpenSTA at tt/ss/ff), every role filled by our
cells with every row begun and ended by our endcap, and our cells in the GDS exactly as built. Damaged
copies: the tap's LEF without its well shapes fails LibreLane's own LVS, and a fragment naming a tap that
does not exist stops LibreLane with its error naming the cell.

## Notes

* Gate search answers are recorded in `gate::CHOICES` so a build does not search again; an entry that no
  longer draws falls back to the search. Regenerate with `wicktap choices --profile all` (~11 min on 8 cores;
  `--cells nand2_2` searches one cell), which prints the table's lines to paste over it.
* Re-sizing (`make resize`, ~500 CPU s, not in `make test`, which re-measures each cell's chosen width: `resize-chosen-equal`): every spare gate redrawn at each nfet width of
  `gate::RESIZE_WN` with its cached placement, RC-extracted, rise/fall ratio at FO4 -> `reports/resize.md`. With one
  pfet (<= 0.965 um, hvt) per nfet finger only NAND2 balances within 1.25; the others need more pull-up fingers than
  pull-down fingers, which the placement model (one device per row per gate column) does not yet express.
* Antenna data: every signal pin of the LEF carries the kit's attributes, traced from the drawn geometry
  (`cells::antenna`): `ANTENNAGATEAREA` (µm², poly over diffusion on the pin's net) on inputs and
  `ANTENNADIFFAREA` (diffusion on the net) on outputs and on the diodes' `DIODE` pin, so OpenROAD's
  `check_antennas` / `repair_antennas` see our cells as they see the kit's. The tracer reproduces the kit LEF's
  figures from the kit GDS for every kit pin (a Rust test); `make test` holds our figures against the hand CDL
  (gates, exact) and Magic's extraction (diffusion) in `flows/antenna/pins.py`. Unlike the kit's `diode_2`, our
  diodes state no `ANTENNAGATEAREA`: a diode has no gate oxide to protect.
* Block tap pitch: 14 um (`flows/block`), as hd's platform.
* Block routing vias, relaxed profile: OpenROAD's detailed router draws one cut; after routing, every single-cut
  routing via that a second cut fits is doubled (`flows/block/vias.py`: the cut repeated at cut width + spacing with
  the via's pads grown over both, clear of every other shape of the merged GDS by the tech LEF's spacing, no notch,
  no hole), and the merged GDS, DRC, LVS and figures read the doubled DEF (`reports/block.md`). The SPEFs are
  extracted before it. `make test` measures what is left (`flows/mission`, target `mission.vias.relaxed`).
* Block STA (`flows/block`): setup and hold slack and every max_slew, max_capacitance (Liberty) and max_fanout
  (`block.sdc`, 10 as the kit's hd flow setting) violation fail the block's `sta` check at tt, ss and ff, each corner
  with the SPEF of its RC corner from the kit's OpenRCX rules (`block.py` STA_CORNERS: ss with max, tt and ff with nom;
  the installed kit's min rules extract more than nom, so they are reported, not used). We have no buffer cell, so
  `flows/block/fanout.py` sizes the synthesized netlist for those limits before placement: drivers upsized within
  their family, nets (the clock among them) split into `wicktap__inv_4` pairs.
* Pin access: every signal pin must take a router's stacked L1M1 + M1M2 via pad (met1 0.32 × 0.26 µm) on a
  track spot at met1 spacing from the cell's own met1, with one met1 exit, the pads of all pins apart from
  each other (`cells::access`, checked by `wicktap check`; OpenROAD's own pin access in `flows/access`).
  A net's own met1 in a gate is part of its pin; the cell's mcons are LEF obstructions.
* Verilog `specify` delays come from our tt Liberty at slew 0.0531 ns / load 9.52 fF (`make specify`);
  the logic bench re-measures them within 10 % in `make test`.
* Liberty sources: every characterized netlist comes from the one PEX recipe (`flows/lib/flowlib.py`
  `pex_cells`), whose RC netlist has each net's total capacitance equal to the lumped extraction's (Magic's own
  counts a net's couplings twice; the recipe refuses a netlist where a net's total differs). Leakage per state is
  the devices alone: two `op`s at gmin 1e-15 and 1e-14 S and the line through them at gmin 0 (ngspice's default
  gmin swamped a small cell's leakage), including the current into inputs held high (a diode's reverse current).
  `reports/char.md` ("Figures fixed at their source") holds the hand measurements (`flows/char/hand.py`).
* Independent Liberty bench (`flows/bench`, issue 14): `make test` re-measures every entry type of every committed Liberty (both profiles at tt and ss, a sample of cells at ff) with a bench that shares no measurement code with the characterization (its own Liberty reader, stimulus, `meas`/`op` measurements and side inputs; the one PEX recipe): delays, transitions and internal energy at a mid grid point, an off-grid point and the largest corner against the slowest sensitizing side-input state, input and DIODE capacitance, function and timing_sense from a DC table, leakage per `when` state, max_capacitance against max_transition, within `flows/bench/tolerances.tsv`; damaged copies of the Liberty must be caught. reports/char.md ("Independent bench") shows the worst comparison per entry type and corner (`make char-docs` runs `make bench-compare` first).
* Liberty limits, per corner from that corner's own measurements: `max_transition` 1.5 ns (the tables'
  largest slew) on every pin; a logic output's `max_capacitance` is the largest load at which its transition
  tables stay within it (capped at their last load, rounded down); a tie's (and the spare cluster's outputs')
  comes from its measured return through 20–80 % after being held at the other rail (`flows/char/char.py`,
  `views::liberty`); `make test` checks both against the tables and an independent simulation
  (`flows/char/limits.py`, reports/char.md "Limits"). Footprints: a family's drive strengths share one; each
  decap and diode has its own; none is a kit footprint.
* After a change to the cells: `make`, `make char-lib specify`, `make`, `make lib decap-caps char-docs logic-report
  block block-report diode-report kit-xor-report`, `make signoff`, `make release1-report`, `make resize` for a spare gate
  (`make decap-sizing` for a decap), then `make test` and `$PYTHON_EXE flows/unmet/unmet.py write reports/unmet.md --build build`
  (the figures not yet met, from `docs/targets.tsv` and that run's own measurement in `build/`), then commit `lib/`, `reports/` and
  `crates/views/src/gate_delays.tsv`.
* A new check: record it with `$(call record,NAME,COMMAND,MARKER)` and add NAME to `tests/expected-checks.txt`;
  a new Rust test: `make expected-unit-tests`. A check that is in neither list, or listed and silent, fails.

* **lef21 workaround.** lef21 3.0.0-pre.2 writes `MACRO name ;`, which OpenROAD (and lef21
  itself) rejects; `views::lef::fix_macro_line` rewrites it to `MACRO name`.
* Pins are on li1 with both the 67/16 pin shape and the 67/5 label, so Magic makes ports.
