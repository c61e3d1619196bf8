# wicktap overlay (flows/orfs/wicktap.mk sets TAPCELL_TCL to this file): our tap cell inside the
# rows every WICKTAP_TAP_PITCH um. The sky130hd platform's own tapcell.tcl has the distance (14)
# written in; this one reads it, and names the master from TAP_CELL_NAME as that one does.
tapcell -distance $::env(WICKTAP_TAP_PITCH) -tapcell_master $::env(TAP_CELL_NAME)
