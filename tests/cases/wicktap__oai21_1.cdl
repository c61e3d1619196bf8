* wicktap__oai21_1: Y = !((A1|A2)&B1) -- hand-written LVS reference (from the circuit intent, not generated). Both profiles.
* X-instances of the sky130_fd_pr subcircuits: d g s b, w/l in um.
.SUBCKT wicktap__oai21_1 A1 A2 B1 Y VGND VNB VPB VPWR
XMNA1 m A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNA2 m A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB1 Y B1 m VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPA1 p A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPA2 Y A2 p VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPB1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ENDS
