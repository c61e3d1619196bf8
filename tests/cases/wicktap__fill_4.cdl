* wicktap__fill_4: filler, no devices (dummy poly floating) -- hand-written LVS reference (not generated). Valid for every layout profile.
* Devices as the kit spice: X-instances of the sky130_fd_pr subcircuits, pins d g s b,
* w/l in um (the models set .option scale=1u; Magic extracts w=.. l=.. in um).
* Four separate nets: the bias pins VNB/VPB are NOT tied to the rails inside the cell.
.SUBCKT wicktap__fill_4 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS wicktap__fill_4
