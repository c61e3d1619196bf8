* wicktap__inv_1: Y = !A -- hand-written LVS reference (from the circuit intent, not generated). Both profiles.
* X-instances of the sky130_fd_pr subcircuits: d g s b, w/l in um.
.SUBCKT wicktap__inv_1 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ENDS
