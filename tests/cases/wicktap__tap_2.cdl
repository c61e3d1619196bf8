* wicktap__tap_2: well tap, no devices -- hand-written LVS reference (not generated). Valid for every layout profile.
* Devices as the kit spice: X-instances of the sky130_fd_pr subcircuits, pins d g s b,
* w/l in um (the models set .option scale=1u; Magic extracts w=.. l=.. in um).
* n-tap ties the nwell to VPWR, p-tap ties the substrate/pwell to VGND: the wells are
* part of the VPWR / VGND nets, so VPWR and VGND are the only (and distinct) nets.
.SUBCKT wicktap__tap_2 VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS wicktap__tap_2
