* wicktap__tiehi_1: tie-hi, 1 finger(s) per device -- hand-written LVS reference (not generated). Valid for every layout profile.
* Devices as the kit spice: X-instances of the sky130_fd_pr subcircuits, pins d g s b,
* w/l in um (the models set .option scale=1u; Magic extracts w=.. l=.. in um).
* MN diode-connected pulls x low; MP (gate x) pulls HI to VPWR.
.SUBCKT wicktap__tiehi_1 HI VGND VNB VPB VPWR
*.PININFO HI:O VGND:B VNB:B VPB:B VPWR:B
XMN1 x x VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 HI x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ENDS wicktap__tiehi_1
