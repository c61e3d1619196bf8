# wicktap timing spec: block SDC, derates, limits, characterization, corner-RC pairs

One statement of the numbers the flows use. `flows/spec/spec.py` reads every table below (by
its first column's header, then its columns by header name) and compares it with what the flows
really use: `flows/block/block.sdc` read by OpenSTA (`read_sdc` on this run's block netlist,
then `write_sdc`: the constraints as the timer holds them), the STA scripts the block flow
rendered in this run (`build/block/<profile>/sta_<corner>.tcl`), the committed Liberty files
(`lib/<profile>/wicktap__<corner>.lib`, read with `flows/char/char.py parse_liberty`) and the
settings of `flows/char/char.py` (imported from the path given to the check). `make test` runs
it after the block runs (`spec-matches-flows`) and catches an edited copy of each source.
A change of any figure below is made in its source and here, in one commit.

Values are written as the source writes them. A list is comma-separated; `none` means the
source must not set the item at all. Numbers are compared exactly, except Liberty figures,
which the Liberty writer rounds to 4 significant digits: a Liberty figure equals the spec when
both agree at 4 significant digits.

## Block SDC

`flows/block/block.sdc` constrains the test block (`tests/cases/block_top.v`) for every corner.
100 MHz leaves the block several ns of setup slack at ss (reports/block.md): the block proves
that our cells time, route and sign off in a kit flow, not a frequency. The 2 ns external delay
on every data port is the share of the cycle left to the block's neighbours on each side. There
is no `set_input_transition`: each data input is driven by the kit's flop output
(`sky130_fd_sc_hd__dfxtp_1/Q`), so its transition follows from that cell's tables and the
input's load; the flop's own clock input is taken as ideal (transition 0, OpenSTA's default for
`set_driving_cell`). The 5 fF output load is a light neighbour (a few hd gate inputs and a short
wire). No clock uncertainty, transition or latency is set: the STA scripts time the routed clock
as propagated (`set_propagated_clock [all_clocks]`). The design-rule limits (max transition,
max capacitance) come from the Liberty files (below), not from the SDC. max_fanout is 10, the kit's own
hd flow setting (`libs.tech/openlane/sky130_fd_sc_hd/config.tcl`, MAX_FANOUT_CONSTRAINT).

"every input but clk" and "every output" are the ports OpenSTA lists (`all_inputs`,
`all_outputs`) on the routed netlist; that netlist has the supply ports `VPWR`/`VGND` as well, so
they carry the same delays, load and driving cell (they connect no timing arc).

| sdc_item | value | unit | applies_to |
|---|---|---|---|
| clock_port | clk | | the one clock |
| clock_period | 10.0 | ns | clk |
| input_delay | 2.0 | ns | every input but clk |
| output_delay | 2.0 | ns | every output |
| output_load | 0.005 | pF | every output (pin load) |
| driving_cell | sky130_fd_sc_hd__dfxtp_1/Q | | every input but clk |
| driving_cell_input_transition | 0 | ns | every input but clk (rise and fall) |
| input_transition | none | ns | set_input_transition |
| max_fanout | 10 | | set_max_fanout (current_design) |
| max_transition | none | ns | set_max_transition (the Liberty's) |
| max_capacitance | none | pF | set_max_capacitance (the Liberty's) |
| clock_uncertainty | none | ns | set_clock_uncertainty |
| clock_transition | none | ns | set_clock_transition |
| clock_latency | none | ns | set_clock_latency |
| propagated_clock | none | | set_propagated_clock (in the STA scripts instead) |

## Derates

None. Our Liberty comes from ngspice on the Magic-extracted cell at each corner's own process,
temperature and VDD, and the block is timed at each corner with that corner's Liberty: an
on-chip-variation derate would be a margin we cannot justify from a measurement, so none is
applied. The Liberty's `slew_derate_from_library` is 1.0 (the tables' slews are 20-80 %
as measured, the same thresholds as the kit's hd Liberty).

| derate_in | value |
|---|---|
| sdc | none |
| sta_scripts | none |
| liberty_slew_derate_from_library | 1.0 |

## Limits

`max_transition` is 1.5 ns, the largest input slew of the characterization tables (SLEWS
below): a transition beyond it would be read off an extrapolated table. It is the library's
`default_max_transition` and every pin's own `max_transition` at every corner.

`max_capacitance` is stated on every output, per corner, from that corner's own measurements
(`flows/char/char.py`, `views::liberty`, checked against the tables and an independent simulation
by `flows/char/limits.py`):
* a logic output's is the largest load at which its transition tables stay within
  max_transition, capped at the last table load (LOADS_X1[-1] x drive) and rounded down. The spec
  promises that every logic output drives at least the fourth table load (LOADS_X1[3] x drive)
  at every corner. Today at ff and (but for minimum nor2_4, 0.0495 pF per unit drive) tt every
  logic output reaches the cap; at ss the NOR2, AOI21 and OAI21 outputs stop between the two
  (0.036-0.044 pF per unit drive), INV and NAND2 reach the cap;
* a constant output's (tiehi/tielo, the spare cluster's outputs) is the load from which it returns
  through 20-80 % within max_transition after being held at the other rail, capped at the last
  tie load (TIE_LOADS[-1]). The spec promises at least the second tie load (TIE_LOADS[1]).

The range is per corner and kind of output; `per` says whether the bounds scale with the cell's
drive strength (the `_<n>` of its name). No other pin states a max_capacitance.

max_fanout: none in the Liberty (no `max_fanout`, no `default_max_fanout`); the kit's hd Liberty
states none either. The block's limit is the SDC's (10, above).

| limit | corner | value | unit |
|---|---|---|---|
| default_max_transition | tt_025C_1v80 | 1.5 | ns |
| default_max_transition | ss_100C_1v60 | 1.5 | ns |
| default_max_transition | ff_n40C_1v95 | 1.5 | ns |
| pin_max_transition | tt_025C_1v80 | 1.5 | ns |
| pin_max_transition | ss_100C_1v60 | 1.5 | ns |
| pin_max_transition | ff_n40C_1v95 | 1.5 | ns |
| max_fanout | all | none | |

| max_capacitance_corner | outputs | min | max | unit | per |
|---|---|---|---|---|---|
| tt_025C_1v80 | logic | 0.018 | 0.05 | pF | drive |
| tt_025C_1v80 | constant | 0.015 | 0.5 | pF | pin |
| ss_100C_1v60 | logic | 0.018 | 0.05 | pF | drive |
| ss_100C_1v60 | constant | 0.015 | 0.5 | pF | pin |
| ff_n40C_1v95 | logic | 0.018 | 0.05 | pF | drive |
| ff_n40C_1v95 | constant | 0.015 | 0.5 | pF | pin |

## Characterization

`flows/char/char.py`. The grids: input slews (20-80 %) from 10 ps to 1.5 ns, with 20 ps added
because the output transition bends most at the smallest slews; loads per unit drive from 0.5 fF
to 50 fF, multiplied by the cell's drive strength, so that every drive sees the same range of
electrical effort (a Liberty table of an X<n> cell has index_2 = LOADS_X1 x n; the check reads
the committed tables' indices too). Constant outputs have their own loads (TIE_LOADS) for their
recovery tables. The operating point (OP_SLEW, OP_LOAD) is the kit's: hd Liberty index_1[2] and
inv_1's load [3]; specify delays, datasheets and the kit comparison are read there. The off-grid
point (CHECK_SLEW, CHECK_LOAD_X1) lies between grid points [2] and [3] of both axes and is
re-simulated to judge the interpolation. Input capacitance is measured at CAP_POINT (slew index,
load index). The corners are the kit's model corners at the hd Liberty's temperatures and
voltages; each Liberty's operating conditions and nom_voltage / nom_temperature are held
against them too.

| char_setting | value | unit |
|---|---|---|
| SLEWS | 0.01, 0.02, 0.04, 0.15, 0.5, 1.5 | ns |
| LOADS_X1 | 0.0005, 0.002, 0.006, 0.018, 0.05 | pF per unit drive |
| TIE_LOADS | 0.005, 0.015, 0.05, 0.15, 0.5 | pF |
| OP_SLEW | 0.0531329 | ns |
| OP_LOAD | 0.0095206 | pF |
| CHECK_SLEW | 0.08 | ns |
| CHECK_LOAD_X1 | 0.01 | pF per unit drive |
| CAP_POINT | 2, 2 | (slew index, load index) |

| char_corner | process | temperature | vdd |
|---|---|---|---|
| tt_025C_1v80 | tt | 25.0 | 1.80 |
| ss_100C_1v60 | ss | 100.0 | 1.60 |
| ff_n40C_1v95 | ff | -40.0 | 1.95 |

## Corner-RC pairs

Characterization: every cell is extracted once per profile by Magic with the kit's rules
(`sky130A.magicrc`; the one recipe `flowlib.pex_cells`, C with coupling + extresist R), in the tech
file's default extract style `ngspice()`, the nominal one: the recipe selects no style, so the
kit's hrhc/lrhc/hrlc/lrlc variants are not used. That one RC netlist serves every Liberty corner:
a Liberty corner here is a device corner (model corner, temperature, VDD) on the same nominal
wires. How far the kit's RC variants would move the tables is not measured; pairing them with the
device corners would be a change of this table and of the characterization together. The check
reads the style from the recipe (an `extract style` it selects, else the tech file's first).

Block STA: each STA script reads our Liberty and the kit's Liberty (for the flop) of one corner and
the SPEF of one RC corner. The block flow extracts one SPEF per RC corner with OpenROAD's OpenRCX
and the kit's rules (`libs.tech/openlane/rules.openrcx.sky130A.<rc>.magic`, `pnr/block_top.<rc>.spef`)
and times tt with nom, ss with max and ff with nom (`STA_CORNERS` in flows/block/block.py). ff is
not paired with the kit's `min` file: on the minimum block it gave more capacitance than `nom`
(3.44 against 1.82 pF in all: its coupling entries are about twice nom's at every spacing), so it
is not a minimum; the sta check fails if the RC corners in use are out of order. The check reads the RC corner from the script's `# rc_corner <rc>` line and the SPEF's
name (`pnr/block_top.<rc>.spef`; `pnr/block_top.spef` is `single`); both must agree with the row.
Each script reads `flows/block/block.sdc`, propagates the clock and sets no constraint of its own
ahead of its verdict lines (`STA-SETUP`, `STA-HOLD`, `STA-VIOLATIONS`, which block.py judges): the
SDC above is all the block is timed against. A limit set after the last of them (to make OpenSTA
print the worst values) feeds no verdict; the check lists it without judging it.

| rc_flow | liberty_corner | sta_corner | rc_corner | parasitics |
|---|---|---|---|---|
| characterization | tt_025C_1v80 | - | ngspice() | Magic extraction (flowlib.pex_cells) |
| characterization | ss_100C_1v60 | - | ngspice() | Magic extraction (flowlib.pex_cells) |
| characterization | ff_n40C_1v95 | - | ngspice() | Magic extraction (flowlib.pex_cells) |
| block_sta | tt_025C_1v80 | tt | nom | pnr/block_top.nom.spef |
| block_sta | ss_100C_1v60 | ss | max | pnr/block_top.max.spef |
| block_sta | ff_n40C_1v95 | ff | nom | pnr/block_top.nom.spef |
