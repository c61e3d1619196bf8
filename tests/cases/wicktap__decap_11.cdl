* wicktap__decap_11: decoupling capacitor, 11 sites -- hand-written LVS reference (not generated), minimum profile (the relaxed profile has its own reference: wicktap__decap_11.relaxed.cdl).
* MN: nfet gate on VPWR, source and drain on VGND; MP: pfet (hvt) gate on VGND, source and drain on VPWR.
* One finger each, end-pad style: each gate runs off one end of its diffusion into a pad in the n/p gap.
* ndiff 0.235..0.890 um -> w=0.655; pdiff 1.485..2.485 um -> w=1; L = cell width - 0.82 um.
.SUBCKT wicktap__decap_11 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.655 l=4.24
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=4.24
.ENDS wicktap__decap_11
