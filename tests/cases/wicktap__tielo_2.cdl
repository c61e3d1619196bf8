* wicktap__tielo_2: tie-lo, 2 finger(s) per device -- hand-written LVS reference (not generated). Valid for every layout profile.
* Devices as the kit spice: X-instances of the sky130_fd_pr subcircuits, pins d g s b,
* w/l in um (the models set .option scale=1u; Magic extracts w=.. l=.. in um).
* MP diode-connected pulls x high; MN (gate x) pulls LO to VGND.
.SUBCKT wicktap__tielo_2 LO VGND VNB VPB VPWR
*.PININFO LO:O VGND:B VNB:B VPB:B VPWR:B
XMP1 x x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMP2 x x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMN1 LO x VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN2 LO x VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
.ENDS wicktap__tielo_2
