* wicktap__diode_2: antenna diode, 3 sites -- hand-written LVS reference (not generated). Valid for every layout profile
* (the diffusion is the same in both; only the contacts differ).
* One n+ diffusion in the p-well under areaid.diode: sky130_fd_pr__diode_pw2nd_05v5, anode VNB, cathode DIODE,
* 0.68 um x 0.64 um: area 0.4352 um^2 (>= 2 x 0.21735 um^2, the kit diode_2's area per site), perimeter 2.64 um.
* Units as Magic extracts and the kit spice writes them: area in um^2 x 1e12, perim in um x 1e6.
* VGND/VPWR/VPB carry no device; VNB is the p-well (the diode's anode), not tied to VGND inside the cell.
.SUBCKT wicktap__diode_2 DIODE VGND VNB VPB VPWR
*.PININFO DIODE:I VGND:B VNB:B VPB:B VPWR:B
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e6 area=4.352e11
.ENDS wicktap__diode_2
