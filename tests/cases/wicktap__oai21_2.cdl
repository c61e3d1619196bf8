* wicktap__oai21_2: Y = !((A1|A2)&B1), two fingers: pull-down node m shared, two private A1-A2 pull-up stacks (p0, p1) (the grouped A1 A2 A2 A1 B1 B1 layout) -- hand-written LVS reference (from the circuit intent, not generated). Both profiles.
* X-instances of the sky130_fd_pr subcircuits: d g s b, w/l in um.
.SUBCKT wicktap__oai21_2 A1 A2 B1 Y VGND VNB VPB VPWR
XMNA10 m A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNA20 m A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB10 Y B1 m VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPA10 p0 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPA20 Y A2 p0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPB10 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMNA11 m A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNA21 m A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB11 Y B1 m VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPA11 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPA21 Y A2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPB11 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ENDS
