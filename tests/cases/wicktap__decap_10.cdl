* wicktap__decap_10: decoupling capacitor, 10 sites -- hand-written LVS reference (not generated), minimum profile (the relaxed profile has its own reference: wicktap__decap_10.relaxed.cdl).
* MN: nfet gate on VPWR, source and drain on VGND; MP: pfet (hvt) gate on VGND, source and drain on VPWR.
* One finger each. ndiff 0.235..0.890 um -> w=0.655; pdiff up to 2.485 um; L = cell width - 0.27 - 2 end columns.
.SUBCKT wicktap__decap_10 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.655 l=3.81
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=3.81
.ENDS wicktap__decap_10
