* wicktap__aoi21_4: Y = !((A1&A2)|B1), four fingers: four private A1-A2 pull-down stacks (m0..m3), four B1 pull-downs, one pull-up node p shared by all four fingers -- hand-written LVS reference (from the circuit intent, not generated). Both profiles.
* X-instances of the sky130_fd_pr subcircuits: d g s b, w/l in um.
.SUBCKT wicktap__aoi21_4 A1 A2 B1 Y VGND VNB VPB VPWR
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
XMNA12 Y A1 m2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNA22 m2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB12 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPA12 p A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPA22 p A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPB12 Y B1 p VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMNA13 Y A1 m3 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNA23 m3 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB13 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPA13 p A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPA23 p A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPB13 Y B1 p VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ENDS
