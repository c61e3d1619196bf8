* wicktap__decap_5: decoupling capacitor, 5 sites -- hand-written LVS reference (not generated), relaxed profile.
* MN: nfet gate on VPWR, source and drain on VGND; MP: pfet (hvt) gate on VGND, source and drain on VPWR.
* One finger each. ndiff 0.235..0.890 um -> w=0.655; pdiff up to 2.485 um; L = cell width - 0.27 - 2 end columns.
.SUBCKT wicktap__decap_5 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.655 l=1.38
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.785 l=1.38
.ENDS wicktap__decap_5
