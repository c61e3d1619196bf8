# flows/lvs — the cell LVS

`lvs.py` (one cell, or `--batch` every cell of a profile in one Magic session and one netgen
process) compares each cell as drawn with its hand-written reference, `tests/cases/<cell>.cdl`
(or `<cell>.<profile>.cdl`), written from the circuit intent and never from the generator.
`mag_view.py` runs the same verdict on the `.mag` view. One record per cell; exit 0 pass,
1 fail (a finding, named), 2 no verdict (a tool that did not finish, a file missing).

## What it judges, and how

1. **Devices, finger by finger.** Magic extracts the GDS (`ext2spice lvs`); netgen compares it
   with the reference using the kit's setup (`sky130A_setup.tcl`, its tolerances unchanged: W
   and L within 1 %) rendered into the run folder with one change: for every `sky130_fd_pr__*`
   device of the two netlists, parallel and series merging are off (`FINGER_SETUP` in
   `lvs.py`). The kit's setup merges parallel fingers and judges their summed W, so one finger
   of four drawn 25 nm wide (+2.6 %) moves the sum by +0.65 % and passes. With merging off,
   netgen pairs each extracted finger with one line of the reference, which lists every finger
   (`Resolving symmetries by property value`), and the tolerance applies to that finger. A
   report that still says it merged devices is no verdict. Pass only on `Final result: Circuits
   match uniquely` without property errors.
2. **Device-less cells** (taps, fillers: netgen has nothing to compare) get a connectivity
   check on Magic's `.ext` instead: every port its own node, no well or diffusion on a node that
   is not a port, the substrate on a port net (`check_ports`).
3. **Port order, every cell.** netgen matches pins by name, so it never sees an order. A GDS
   carries none either: Magic numbers a GDS cell's ports in the order of the texts in the file,
   and a GDS writer may change that order (KLayout writes a cell's texts layer by layer). As the
   kit's flows do, the extraction takes its port order from the cell's netlist view (`readspice`
   of the `<cell>.cdl` beside the GDS); a layout port that the view lacks comes last. The
   extracted `.subckt` line must equal the reference's `.SUBCKT` line, port for port.
4. **The views' ports, every cell** (`ports.py`). The CDL (`.SUBCKT` line, `*.PININFO`
   directions), the LEF (read by OpenROAD's own reader, odb: PINs in the LEF's order, DIRECTION,
   USE) and the Verilog (read by Yosys: the module header with `USE_POWER_PINS`, each port's
   direction; without the define, each supply's constant: `supply1` POWER, `supply0` GROUND)
   beside the GDS must list the reference's ports in its order, and each port must have one
   direction and one use across them. A netlist that instantiates a cell by position is then
   wired the same whichever view it was written from. Any difference fails, naming the ports.
   The generator writes every view from one list, the circuit's ports (`Template::finish`).

## What it does not see, and which check owns it

- **Rail cuts.** The rails' mcons (li1 to met1) carry no device terminal in a cell whose devices
  do not hang on the li1 rail: a diode cell with every mcon of one rail removed still matches.
  Rail cuts are owned by the template check, `wicktap check` (every rail mcon of the template
  at its place and size), and by DRC of the cell alone (`alone__<cell>`, flows/drc: a trimmed
  rail mcon breaks the mcon size rule there, where no mirrored twin covers it). The fault
  harness plants both (flows/faults).
- **LEF shapes.** The LEF's pin geometry against the GDS, both ways, is `wicktap check`'s.

## Planted cases in `make test` (`checks.mk`, and flows/faults)

| case | must |
|---|---|
| minimum inv_1 (devices) and tap_1 (device-less): the reference's first two ports exchanged | fail, `port order: the extraction (A Y …) differs from the reference .SUBCKT (Y A …): A, Y out of place` |
| one batch of minimum inv_1, nand2_1 and tap_1, inv_1's reference with its first two ports exchanged | inv_1 fails for that port order; nand2_1 and tap_1 pass in the same run |
| minimum inv_1 without its LEF; with its Verilog cut in half | no verdict (exit 2) |
| minimum inv_1's pfet W 10 nm wider / narrower (1.04 %) | fail on its `w` property (flows/faults/checks.mk `lvs-edge`) |
| … 5 nm (0.52 %) | pass |
| relaxed inv_4, the second of four pfet fingers: W +/−10 nm (1.04 %) | fail on that finger's `w` |
| … W +/−5 nm (0.52 %) | pass |
| … L +/−5 nm (3.33 %: on the 5 nm grid on which the GDS is drawn and Magic extracts, the smallest step past 1 % of 0.15 µm) | fail on that finger's `l` |
| … L +0 nm (no step of the 5 nm grid lies inside 1.5 nm; a 1 or 2 nm step is snapped to the grid when Magic reads the GDS) | pass |
| a copy of flows/ with a deliberate test bug (`tests/cases/planted/lvs-finger-merging-on.patch`: parallel merging left on), relaxed inv_4's second finger 10 nm wide | no verdict (exit 2): the report names merged devices |
| fault harness, every family's first (minimum) and last (relaxed) member: reference ports exchanged, Verilog header ports exchanged, LEF PIN blocks exchanged, a LEF DIRECTION turned (or a USE GROUND made POWER), the `.mag` view's port numbers 1 and 2 exchanged | fail, naming the ports (`reports/faults.md`) |
