* wicktap__nor2_2: Y = !(A|B): the relaxed layout shares the p node of its two pull-up stacks (one diffusion between the two B gates) -- hand-written LVS reference (from the circuit intent, not generated). Relaxed profile.
* X-instances of the sky130_fd_pr subcircuits: d g s b, w/l in um.
.SUBCKT wicktap__nor2_2 A B Y VGND VNB VPB VPWR
XMNA0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPA0 Y A p VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPB0 p B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMNA1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPA1 Y A p VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPB1 p B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ENDS
