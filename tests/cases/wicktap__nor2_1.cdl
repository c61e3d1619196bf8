* wicktap__nor2_1: Y = !(A|B): 2x1 parallel nfets, 1 series stacks Y-A-p_i-B-VPWR (private p_i) -- hand-written LVS reference (from the circuit intent, not generated). Minimum profile (and relaxed where no .relaxed.cdl exists).
* X-instances of the sky130_fd_pr subcircuits: d g s b, w/l in um.
.SUBCKT wicktap__nor2_1 A B Y VGND VNB VPB VPWR
XMNA0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMNB0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMPA0 Y A p0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMPB0 p0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ENDS
