* wicktap__spare_1: spare cluster -- hand-written LVS reference (from the circuit intent, not generated). Both profiles.
* A tie-lo (diode-connected pfet holds x high, nfet pulls t low) drives every input low;
* INV, NAND2 and NOR2 outputs therefore sit at 1 until a metal ECO re-wires an input.
.SUBCKT wicktap__spare_1 INV_Y NAND2_Y NOR2_Y VGND VNB VPB VPWR
* tie-lo: x held high by the diode pfet, t is the tie net
XTP x x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XTN t x VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* inverter
XIN INV_Y t VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XIP INV_Y t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
* nand2: series pull-down through m
XNA NAND2_Y t m VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XNB m t VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPA NAND2_Y t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XPB NAND2_Y t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
* nor2: series pull-up through p
XOA NOR2_Y t VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XOB NOR2_Y t VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XQA NOR2_Y t p VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XQB p t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ENDS
