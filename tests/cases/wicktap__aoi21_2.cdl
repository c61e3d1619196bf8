* wicktap__aoi21_2: Y = !((A1&A2)|B1), two fingers (the grouped A2 A1 A1 A2 B1 B1 layout): each A1-A2 pull-down stack with its own node m_i, one pull-up node p shared by all four A pfets and both B1 pfets -- hand-written LVS reference (from the circuit intent, not generated). Both profiles.
* X-instances of the sky130_fd_pr subcircuits: d g s b, w/l in um.
.SUBCKT wicktap__aoi21_2 A1 A2 B1 Y VGND VNB VPB VPWR
XMNA10 Y A1 m0 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNA20 m0 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB10 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPA10 p A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPA20 p A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPB10 Y B1 p VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMNA11 Y A1 m1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNA21 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB11 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPA11 p A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPA21 p A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPB11 Y B1 p VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ENDS
