# flows/ — sign-off of the generated library

`make -j$(nproc) signoff` (from the top Makefile, which includes `flows/signoff.mk`)
checks every profile in `PROFILES` (default `relaxed minimum`) under `BUILD` (default `build`)
and writes `build/reports/signoff.md`, ending with `N passed, M failed`. Any failed or
missing check gives a non-zero exit. Without the top Makefile:
`make -f flows/signoff.mk -j2 signoff PYTHON_EXE=$PYTHON_EXE`.

Every script runs with `$PYTHON_EXE`, turns typed arguments into a tool script, runs the
tool, parses the tool's report, and prints `<STAGE> <tool> <target> errors=N PASS|FAIL`, then
`CHECK-COMPLETE ...`. It also writes a JSON record to `build/reports/<profile>/checks/`.
If a record is missing, the summary counts that check as failed. If a tool's own end
marker or report is missing, the check fails.

Each tool runs once per profile over everything it checks (issue 22), and every check still
gets its own record: one Magic and one KLayout run over the batch layout `layouts.gds` (every
DRC layout an instance, 50 µm apart, each with its own copies of the cells it places); one
Magic session and one netgen process for the LVS of every cell; one Magic run (and one netgen
process) for the `.mag` view; one Magic run for the PEX of the tie cells; the fault harness runs
each damage class once over all its damaged cells. A DRC marker is attributed to the layout
whose instance box holds it (Magic: each instance flattened and counted on its own in the one
session, exactly the single run's recipe, and each of its rule boxes must lie in its box;
KLayout: each report item taken through its cell's placement into the top, and it must lie in
the layout that owns the cell); a marker inside no box makes every record of the run an
error, never a pass. Both first check that the box table is what the GDS places (each layout
once, at its shift, with its box; nothing drawn in the top), so a layout missing from the GDS
cannot pass unseen. `make test` checks this (`flows/drc/checks.mk`: `drc-batch-attribution`, a
violation planted in one row is counted against that row only and as a run on that row alone
counts it; `fault-drc-batch-stray-marker-caught`). One check alone, one tool launch:
`make so-drc-magic-minimum-abut`, `make so-lvs-relaxed-wicktap__tiehi_1`.

| stage | script | what |
|---|---|---|
| layouts | `drc/build_layouts.py` | test GDS: `row__<cell>` (kit tap, inv_1, CELL, conb_1, CELL(MY), fill_1, decap_4, kit tap; 2nd row MX, sharing VPWR), `abut` (every (cell, R0/MY) next to every other, including itself: an Euler circuit, cut into ≤20 µm chunks between kit taps, rows stacked alternately MX), `owntap` (tapped only by our taps, mixed with kit cells), `alone__<cell>` (every cell in one row with no copy of itself and no second row on its rails: kit tapvpwrvgnd_1, CELL, kit tapvpwrvgnd_1; a tap of ours by itself, where it must tap its own wells); in the batch of the profiles of `SO_EDGE_PROFILES` (minimum) also `edge__<layer>_below` / `edge__<layer>_at` (`drc/edges.py`: a row of a cell copy with one li1/met1/poly/diff space 5 nm below / exactly at the kit rule, taken by name from `crates/tech/src/rules.tsv`, `edge__abut_<layer>_*` with the li1/poly space across an abutted cell boundary and `edge__width_<layer>_*` with an li1/met1 neck at / 5 nm under the width rule; not sign-off records: judged after the sign-off by `drc/checks.mk`, below must fail for that rule and at must pass, in both tools). Kit cells are placed from the kit GDS. A rail cut of the cell is judged only in `alone__<cell>`: every cell, ours and the kit's, puts one rail mcon per site at the same x (0.145 + 0.46k µm), so in `row__<cell>` the MX twin's full-size cut on the shared VPWR rail covers a trimmed one and both tools see the union (a VPWR rail mcon of relaxed inv_2 trimmed to 170 x 165 nm passes both in the row); `abut` and `owntap` share both rails between MX rows the same way. |
| drc | `drc/magic_drc.py` | Magic `drc(full)` on the flattened top; `drc list count total`; rules listed with µm boxes. `--batch`: one session, every instance of the batch top flattened and counted in turn, its rule boxes inside its instance box |
| drc | `drc/klayout_drc.py` | `sky130A_mr.drc` with feol, beol and offgrid; the .lyrdb is parsed and the log must show all 3 sections. `--batch`: one run, items attributed to their layout |
| lvs | `lvs/lvs.py`, `lvs/ports.py` | Magic extract (absolute `extract path`, port order from the cell's CDL view by `readspice`), `ext2spice lvs`, netgen against `tests/cases/<cell>.cdl` (or `tests/cases/<cell>.<profile>.cdl` when that profile has its own) with the kit's setup and its tolerances, parallel and series merging off: every finger judged on its own. Passes only on "match uniquely" **without** "Property errors". Device-less cells: a connectivity check on the `.ext` (see below). Every cell: the extracted `.subckt` port order equals the reference's, and the CDL, LEF and Verilog beside the GDS list the same ports in that order with one direction and use. A cell without a hand CDL is a FAIL "no hand-written reference", never a skip. Method, blind spots and planted cases: `lvs/README.md`. Rail cuts (the mcons joining each li1 rail to its met1 rail) are not LVS's: they are the template check's (`wicktap check`, every rail mcon at its template place) and, for their size, DRC's on `alone__<cell>`. Where no device terminal hangs on a rail -- a diode, whose one device joins DIODE to the p-well (VNB) -- a rail with every cut removed still matches: the met1 rail keeps the port, the li1 rail under it carries no device and is not in the extracted netlist (`make test`: `lvs-diode-rail-mcons-passes-template-owns`, flows/faults/checks.mk, shows LVS passing such a diode copy and `wicktap check` failing it). |
| mag | `lvs/mag_view.py` | the generator's `.mag` view, one Magic process per profile (`addpath build/<profile>`, `drc off`, cwd an empty work dir): per cell (a) extract + netgen/port check against the same hand CDL as the GDS LVS, (b) Magic `drc(full)` count (flattened) of a two-row test cell built in Magic from the .mag (kit tap, CELL, CELL(MY), kit tap; 2nd row MX) must be 0, (c) Magic `gds write` of the .mag-loaded cell XOR our GDS on nwell/diff/tap/poly/licon/li1/mcon/met1 must be empty (the .mag carries no implants/hvtp/areaid, Magic derives them). One record per cell. |
| spice | `spice/pex.py`, `spice/bench.py` | Magic C and extresist RC (`lib/flowlib.py` `pex_cells`, the one recipe every flow uses; netlists rewritten in a canonical form — sorted, extresist nodes renamed by their connections, R/C to 3 digits — because Magic's output order, node numbers and 5th digits vary between runs); one ngspice run per corner (tt 25 °C 1.8 V, ss 100 °C 1.6 V) over all tie cells × {hand CDL, C, RC}; 10 µA load; pass if HI ≥ 0.95·VDD and LO ≤ 0.05·VDD on C and RC; after the sign-off, `tie-edges`: a copy of the bench's output with one RC level 1 mV past / inside (`spice/level_edge.py`), judged by `bench.py --from-log`, tie-hi and tie-lo at tt and ss |
| faults | `faults/faults.py` | one make target per (profile, damage class) plus the clean copies, each running its checks once over every damaged cell of the class (`--run`: a profile folder holding all of them; DRC in one batch layout), then one record per damaged cell (`--records`, `faults/harness/<cell>`): every cell family (name without `_<n>`, so new families are covered automatically) by its first member on `minimum` and its last member on `relaxed` (both ends of every family, at half the CI time of damaging both ends in both profiles). Damage classes (issue-3 numbers): (1) li1/poly/diff space cut below the rule → Magic + KLayout row DRC, caught only by the kit rule of that space (li.3, poly.2, difftap.3: rules.tsv); `rail_mcon`: one VPWR rail mcon trimmed one 5 nm step under the kit's mcon size (`mcon.size` in rules.tsv: 170 x 165 nm) → Magic + KLayout DRC on `alone__<cell>` (the row cannot see it, see layouts), caught only by the size rule as each tool names it (Magic `mcon.1`, the deck `ct.1_a`); its just-inside case is the clean copy, every rail cut exactly at the size on the same layout, which must pass both; `rail_mcons`: every mcon of the VGND rail removed → `wicktap check`, caught by its template-edge CHECK-FAIL line for an mcon of that rail (required on every cell: LVS misses it on the diodes); (2) minimum: the only cut of a node / (3) relaxed: all cuts of a doubled node — signal pin (output first), gate, n-tap, p-tap → LVS; (4) relaxed: one cut of a pair → `wicktap redundancy --against` the undamaged library's report (more single-cut connections: its FAIL); (7) LEF pin RECT moved → `wicktap check` (it holds the LEF pins to the GDS pins both ways: every LEF RECT on a GDS pin shape with its label, every GDS pin -- a label over a pin shape, VPB/VNB as the template draws them -- with its LEF PIN and a RECT on its shape, no PIN twice in a MACRO; a copy of the committed minimum LEF with inv_1's PIN A deleted, with a PIN B added and with PIN A written twice must each fail naming that pin: `lef-pin-set`, flows/faults/checks.mk); (9) LEF hand edit (SIZE) → `wicktap check`, the LEF read against the GDS; signal label removed → LVS; the port lists (`ref_ports_swapped`: the hand reference's first two `.SUBCKT` ports exchanged in a copy the LVS reads; `verilog_ports_swapped`, `lef_pins_swapped`: two ports of the Verilog header / two LEF PIN blocks exchanged; `lef_pin_kind`: a LEF DIRECTION turned around, or a USE GROUND made POWER) → LVS, caught by its port findings naming the ports (`lvs/README.md`); `mag_ports_swapped`: the `.mag` view's port numbers 1 and 2 exchanged → mag check, by its LVS's port order; one contact / one locali rect line removed from the `.mag` → mag check. The clean copy must pass and the damaged copy must fail the same scripts, for the reason the class names (the rule of the damaged layer, the LVS mismatch of that cell, the XOR of the damaged layer, the CHECK-FAIL line of that cell, its REDUNDANCY-FAIL line). `FAULT ... result=CAUGHT/MISSED/WRONG-REASON/ERROR/NO-BASELINE/NOT-APPLIED` (three outcomes per check: pass, fail -- ran to its end, verdict no, with its reasons -- and error; ERROR: a check with no verdict for the cell -- crash, end marker, report, result or input missing -- never a catch; a fail for another reason is WRONG-REASON; each fails the record; `make test` holds the harness to it: `faults-crash-is-error`, `faults-missing-input-is-error`, `faults-wrong-reason-not-caught`, flows/faults/checks.mk). Each row carries the verdict that caught it (`verdict=Magic drc(full): 1 x li.3`), and so does the catch table. (A class that must apply to a cell by its name pattern but finds nothing to damage is NOT-APPLIED = failure; elsewhere `n/a`). (5, 6, 8 are caught by other targets: the table names them as ELSEWHERE.) |
| summary | `summary.py` | table per profile/stage/tool, a `TIMING <stage>` line per stage (wall span and summed tool time), tie-level tables, failure details; writes the fault catch table `build/reports/faults.md` and its short form `build/reports/faults-short.md` (committed as `reports/faults.md`) |

Device-less connectivity check (taps, fillers): the `.subckt` port list equals the CDL port
list (in order, as for every cell), every CDL port has its own node (no two ports on one net), no non-port node carries
well or diffusion area (an n-tap without licons leaves an orphan nwell node), and the
substrate node is a port net (a p-tap without licons leaves an orphan substrate node).
Floating poly or metal (the fillers' dummy poly) is allowed.

Self-test fixtures: `tests/fixtures/mk_kit_mock.py OUT` makes a fake profile from kit
cells (plumbing only). `tests/fixtures/sky130_fd_sc_hd__inv_2.cdl` is a positive LVS
control against the kit GDS. `tests/fixtures/neg/…inv_2.cdl` (wrong pfet w) must fail.

Outside the sign-off, each area's `checks.mk` adds its own `make test` targets (every one with a
damaged copy that must be caught). Each is recorded with `$(call record,NAME,COMMAND,MARKER)`:
it passes only if COMMAND exits 0 and prints a line matching MARKER, and its verdict goes to
`build/reports/checks/NAME.result`, a file of its own. `tests/summary.py` holds those results
against `tests/expected-checks.txt`, so a new check is added there too, and a check that did
not run is a failure. Every check has three outcomes, told apart by its exit status: 0 pass,
1 fail (it ran to its end and its verdict says no, with the reason printed), 2 error (a crash, a
missing input, a tool that left no end marker: no verdict). A damaged copy runs under
`tests/expect-fail.sh PATTERN -- COMMAND`: caught only by a fail (exit 1) that prints a line
matching PATTERN, the reason of the damage planted; an error (exit 2 or more, a Python traceback)
or a fail for another reason is a failure of the record, never a catch. A committed file is
compared with its rebuild by `tests/same.sh` (1 on a difference, 2 if a file is missing); a stale
figure is planted in a copy of it by `tests/plant.sh` (an error if the edit no longer lands) and
must be caught by that same comparison on the edited line.

| folder | checks |
|---|---|
| `access/` | OpenROAD `pin_access` on every signal-pin cell in R0 and MX rows (DRT-0073 parsed); a LEF with met1 over a pin (every li1 RECT of minimum nand2_1's first signal pin, A, grown by 0.2 um) must fail on that pin; at met1 spacing's edge (`--edge`): a met1 OBS leaving one corridor through the preferred access point, the via pad 5 nm inside the rule from it (unreachable) and exactly at it (reachable) |
| `antenna/` | `route.py`: OpenROAD `check_antennas` (kit tech LEF rules) on a spare gate input driven through a long met1 wire from a block pin: a violation without a diode, none after `repair_antennas wicktap__diode_1` (diode read back from the routed DB), wires 1 % either side of the limit without and with one diode; route DRC 0; LEF copies with the gate area removed / 2 % low / 2 % high and the diode area removed / halved / doubled must fail, and so must a route stopped after the router's first pass (DRC 1) (`reports/antenna.md`); `pins.py`: every signal pin's LEF antenna data as OpenROAD reads it (odb) — ANTENNAGATEAREA equal to the hand CDL's W x L on the pin (exact, nm^2), ANTENNADIFFAREA equal to the `ad`/`as` (diode `area`) sum of Magic's extraction of the shipped GDS within Magic's print precision (%.5g); four damaged LEF copies (a figure halved or dropped) and the boundary cases of both gates |
| `decap/`, `diode/` | charge (C at full swing and at a droop around VDD) and leakage at tt/ss on the extracted decaps; the published `insert_decap` list `lib/<profile>/wicktap__decap_caps_pF_tt_025C_1v80.txt` (`decap/caps.py`, pF) equals the one written from that run's measurement (a x10 copy and an unmeasured cell are caught); diode reverse leakage and forward conduction; each limit (decap C, C_full, |leakage|; diode VF, C per junction area, |I_rev|) with a copy of the run's measured table 1 % past / inside it, judged by the check's own verdict (`verdict` mode); the decap C/area target (`docs/targets.tsv`, reported by `unmet.py`, not a gate) 1 % either side |
| `lvs/` | the cell LVS on planted copies (`checks.mk`, `lvs/README.md`): the reference's first two ports exchanged for minimum inv_1 and tap_1 must fail naming them, and so must inv_1 in one batch with nand2_1 and tap_1, which pass; inv_1 without its LEF or with its Verilog cut is no verdict (exit 2); one pfet finger of four (relaxed inv_4) 10 nm wider / narrower (W 1.04 %) and 5 nm longer / shorter (L 3.33 %) must fail on that finger, 5 nm in W (0.52 %) and 0 nm in L must pass; a copy of flows/ patched with a deliberate test bug (parallel merging left on) must give no verdict on the 10 nm finger |
| `resize/` | `make resize` (not in `make test`): every spare gate redrawn at each nfet width of `gate::RESIZE_WN` (`wicktap resize-candidates`, cached placement only), RC-extracted, rise/fall ratio at FO4 with the logic bench -> `reports/resize.md` |
| `logic/` | every input combination on the RC-extracted gates at tt/ss vs the Verilog model in Icarus; delays at the specify point vs `crates/views/src/gate_delays.tsv` (10 %); copies of the run's waveforms / re-measured delays with one figure just past / inside the swing (1 mV) and the 10 % (10.5 / 9.5 %), judged again (`func-verdict`, `compare`) |
| `char/` | Liberty for 3 corners × 2 profiles (batched ngspice), committed = rebuilt, OpenSTA reads each cleanly, one off-grid point per arc within 10 %, specify table = Liberty, a datasheet per cell; `limits.py`: every output's max_capacitance within its own tables at max_transition (no load past the grid), every tie's measured one present, max_transition on every pin, no kit footprint and no decap/diode sharing one; an independent simulation of every arc at (1.5 ns, max_capacitance) and every tie's return (Liberty within 10 %); copies 1 % past / inside each limit; the off-grid 10 % at 10.5 / 9.5 % either way (`offgrid_edge.py` on a copy of the run's table) |
| `bench/` | the independent Liberty bench (issue 14, `bench.py`, shares no measurement code with `char/`: own Liberty reader `libread.py`, own stimulus, `meas`/`op` measurements and side inputs): one ngspice launch per committed Liberty (both profiles at tt and ss, a sample at ff) on the cells as shipped; every arc in every sensitizing side-input state at the mid grid point, an off-grid point and the largest corner (delay and energy against the slowest state), input and DIODE capacitance, function and timing_sense from a DC table, leakage per `when` (lumped netlist, gmin's junction power removed), max_capacitance against max_transition; tolerances in `tolerances.tsv`; every entry type x 2 / x 0.5, swapped edges and sense, swapped `when`s, an ss table in the tt file and a changed function caught, a value 1 % past / inside every tolerance (`damage.py`); `make bench-compare` writes the comparisons reports/char.md shows |
| `block/` | `tests/cases/block_top.v` through Yosys and OpenROAD per profile: route DRC 0, no antenna violation left after repair with our diode (`antenna`), `analyze_power_grid` + `insert_decap` with our published list after routing: > 0 cells, count x published C within the target and equal to OpenROAD's own total (`decap`; the list with one value x10 is caught), merged GDS Magic `drc(full)` and KLayout 0, netgen LVS match, OpenSTA tt/ss, every wicktap cell placed (`reports/block.md`); damaged copies of the stored minimum run (`block.py damaged`, no new place and route: a met1 bar shorting the die, a nand2 input on another net, the clock at 0.5 ns, a decap's published C x10, every gate area /1000) each caught by its check's FAIL line naming the damage (netgen's no match, the setup slacks, OpenROAD's total, check_antennas' count); a check with no verdict (a dead tool, no extraction, a missing input) is its ERROR, exit 2 |
| `xor/` | the near-copy guard (`kit_xor.py`): every cell of both profiles against every kit cell (`sky130_fd_sc_hd__*`, `sky130_ef_sc_hd__*`) of its size, as drawn and mirrored (MY), also moved so their shapes' boxes meet, by XOR area / union area over diff+tap, poly and li1 (the template's li1 rails cut out); a closest ratio below the limit (`kit_xor.py` LIMIT, with its reason) fails naming the kit cell; `reports/kit-xor.md` (closest kit cell per cell) rebuilt and compared; kit cells renamed, moved 5 nm, mirrored, with one li1 shape moved and with one extra shape (`kit_copy.py`) must fail; the limit 1 % past / inside on a copy of the run's table; a missing GDS and an unreadable kit file are errors (exit 2) |
| `orfs/` | `orfs.py`: `tests/cases/mac16.v` (8 x 8 multiply into a 16-bit accumulator) through OpenROAD-flow-scripts (`$FLOW_HOME/Makefile`, WORK_HOME in the run folder, NUM_CORES 2) on the kit's cells only and with `wicktap.mk` in each profile, to ORFS's final GDS; on that GDS Magic `drc(full)` and the kit KLayout deck with every marker attributed by the DEF's placements (none may lie in a wicktap cell; any other must be in `orfs.py` EXPLAINED, by rule and cell: today one m3.6 of a pin stub in the kit run's top), Magic + netgen LVS against OpenROAD's flat netlist (our hand CDLs, the kit's SPICE), `check_antennas` 0, OpenSTA tt/ss/ff (block.Flow's code), each role (tap, endcap at both ends of every row, fill, decap, tie, diode through `diode.tcl`) ours and no kit equivalent placed, our cells in the merged GDS exactly as `make` built them; the overlay's variables as ORFS resolves them (a copy without `override` leaves the platform's tap and ties: caught); damaged copies (a met3.6 marker in our cell, a moved gate input, gate areas /1000, the clock at 0.5 ns, a kit tap in the DEF, a row's first endcap made the kit's decap_3, an li1 square in our cell's GDS) and block.py's boundary cases on the minimum run; `reports/orfs.md` rebuilt and compared (`make orfs-utilization` sweeps the highest utilisation, not in `make test`, which re-runs one step past each highest -- it must fail with ORFS's DPL-0036 -- and the kit-only design at that step, `orfs.py kit-at-past`: the points a profile gives up against the kit go to the unmet list, `orfs.util_below_kit`) |
| `librelane/` | `librelane.py`: `tests/cases/mac16.v` through LibreLane 3.0.12's Classic flow (from `$LIBRELANE_VENV`, one core, HOME in the run folder) on the kit's cells only and with each profile's fragment (`build/<profile>/librelane.yaml`, written by `wicktap librelane` in `make`), by the README's own command read from its section "Using wicktap in LibreLane" at every run; every Classic step run or gated off by LibreLane's own default; LibreLane's own Magic and KLayout DRC, LVS (from the LEF outlines) and antenna counts 0 (its final metrics); then `orfs.py`'s sign-off on its final GDS (DRC with markers attributed, LVS against our CDLs, `check_antennas`, OpenSTA tt/ss/ff, the roles as LibreLane resolved them with every row begun and ended by our endcap, our cells in the GDS as built); damaged copies: the tap's LEF without its wells through LibreLane's own LVS steps re-run on the stored run (and the same re-run with the LEF as built, which passes), a fragment naming a tap that does not exist (LibreLane stops naming it), a row's first endcap made the kit's, LibreLane's metrics without its LVS count (no verdict); `reports/librelane.md` rebuilt and compared (`librelane_report.py`) |
