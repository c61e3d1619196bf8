* wicktap__decap_3: decoupling capacitor, 3 sites -- hand-written LVS reference (not generated), relaxed profile.
* MP: pfet (hvt) gate on VGND, source and drain on VPWR; no nfet (pfet-plate style `p`: with two cuts
* per gate pad, two pads do not fit 3 sites, so the cell is one pfet with the one pad; VNB has no device).
* Plate: channel along y. pdiff 0.235..1.145 um across the cell (poly 0.105 from the edges + 0.13 end caps)
* -> w=0.91; gate from the pdiff bottom (1.485, nwell edge + difftap.8) up to licon.11 (0.075) below the
* S/D cut row at 2.355 -> l=0.795.
.SUBCKT wicktap__decap_3 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.91 l=0.795
.ENDS wicktap__decap_3
