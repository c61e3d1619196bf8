# wicktap overlay (flows/orfs/wicktap.mk sets TAPCELL_TCL to this file): our tap cell inside the
# rows every WICKTAP_TAP_PITCH um, and every row begun and ended by WICKTAP_ENDCAP (our narrowest
# decap, as the kit's own flow ends its rows with its 3-site decap). The sky130hd platform's own
# tapcell.tcl has the distance (14) written in and places no endcap; this one reads both, and names
# the tap from TAP_CELL_NAME as that one does.
tapcell -distance $::env(WICKTAP_TAP_PITCH) -tapcell_master $::env(TAP_CELL_NAME) -endcap_master $::env(WICKTAP_ENDCAP)
