# wicktap overlay for OpenROAD-flow-scripts, platform sky130hd (issue 16).
# Include it from any sky130hd design config.mk, after the design's own settings:
#
#   export WICKTAP_PROFILE = relaxed            # or minimum
#   include /abs/path/to/wicktap/flows/orfs/wicktap.mk
#
# It adds our LEF, Liberty (tt) and GDS, and makes our tap and endcap, ties, fillers + decaps and antenna diode
# the ones the flow places; with WICKTAP_REPLACE_KIT_LOGIC = 1 (default) the kit's cells that our
# spare gates replace are DONT_USE. The GDS is not committed: `make` in the wicktap checkout builds
# it into build/<profile>/wicktap.gds (WICKTAP_GDS names another copy).
#
# Why `override`: ORFS includes the design config BEFORE the platform's config.mk, and the sky130hd
# platform sets TAP_CELL_NAME, TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT with `=`, which would
# overwrite a design config's plain assignment. An `override` assignment is kept (GNU make ignores
# later ordinary assignments of an overridden variable); the platform file is not touched.

WICKTAP_ORFS := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
WICKTAP_HOME ?= $(abspath $(WICKTAP_ORFS)/../..)
export WICKTAP_PROFILE ?= relaxed
ifeq ($(filter $(WICKTAP_PROFILE),relaxed minimum),)
  $(error wicktap: WICKTAP_PROFILE '$(WICKTAP_PROFILE)' is neither relaxed nor minimum)
endif
WICKTAP_LIB_DIR ?= $(WICKTAP_HOME)/lib/$(WICKTAP_PROFILE)
WICKTAP_GDS ?= $(WICKTAP_HOME)/build/$(WICKTAP_PROFILE)/wicktap.gds
ifeq ($(wildcard $(WICKTAP_GDS)),)
  $(error wicktap: no GDS $(WICKTAP_GDS): run `make` in $(WICKTAP_HOME) first (it builds build/<profile>/wicktap.gds), or set WICKTAP_GDS)
endif

# -- views (ORFS reads ADDITIONAL_LEFS after the platform's tech + cell LEF; LIB_FILES and
#    GDS_FILES of the platform append ADDITIONAL_LIBS / ADDITIONAL_GDS)
export ADDITIONAL_LEFS += $(WICKTAP_LIB_DIR)/wicktap.lef
export ADDITIONAL_LIBS += $(WICKTAP_LIB_DIR)/wicktap__tt_025C_1v80.lib
export ADDITIONAL_GDS += $(WICKTAP_GDS)

# -- taps: our tap_1 every WICKTAP_TAP_PITCH um (14 um, the pitch our cells are signed off at,
#    README "Block tap pitch"; the kit's LU.2/LU.3 limit is 15 um from any diffusion)
override export TAP_CELL_NAME = wicktap__tap_1
export WICKTAP_TAP_PITCH ?= 14
override export TAPCELL_TCL = $(WICKTAP_ORFS)/tapcell.tcl
# -- endcaps: every row begins and ends with our narrowest decap (the kit's own flow ends its rows
#    with its 3-site decap; the sky130hd platform places none)
export WICKTAP_ENDCAP ?= wicktap__decap_3

# -- ties (Yosys hilomap and OpenROAD repair_tie_fanout read these)
override export TIEHI_CELL_AND_PORT = wicktap__tiehi_1 HI
override export TIELO_CELL_AND_PORT = wicktap__tielo_1 LO

# -- fill: our decaps widest first, then our fillers (filler_placement takes the first that fits)
WICKTAP_DECAPS ?= wicktap__decap_12 wicktap__decap_11 wicktap__decap_10 wicktap__decap_9 \
                  wicktap__decap_8 wicktap__decap_7 wicktap__decap_6 wicktap__decap_5 \
                  wicktap__decap_4 wicktap__decap_3
WICKTAP_FILLS ?= wicktap__fill_8 wicktap__fill_4 wicktap__fill_2 wicktap__fill_1
override export FILL_CELLS = $(WICKTAP_DECAPS) $(WICKTAP_FILLS)

# -- antenna diode: ORFS calls `repair_antennas` with no master (it takes a CORE ANTENNACELL of
#    its own choosing, the kit's diode_2 among them). diode.tcl, sourced before global and
#    detailed route, wraps the command so that it inserts WICKTAP_DIODE. A design that has its own
#    PRE_GLOBAL_ROUTE_TCL / PRE_DETAIL_ROUTE_TCL sources $(WICKTAP_ORFS)/diode.tcl from it.
export WICKTAP_DIODE ?= wicktap__diode_1
export PRE_GLOBAL_ROUTE_TCL ?= $(WICKTAP_ORFS)/diode.tcl
export PRE_DETAIL_ROUTE_TCL ?= $(WICKTAP_ORFS)/diode.tcl

# -- the kit's equivalents of our logic cells (and of our tap, ties, fillers, decaps and diode)
#    out of synthesis, resizing and CTS; clkinv_* too (Yosys otherwise picks the kit's clkinv_1
#    over our inverter)
WICKTAP_REPLACE_KIT_LOGIC ?= 1
WICKTAP_KIT_EQUIVALENTS = sky130_fd_sc_hd__inv_* sky130_fd_sc_hd__clkinv_* sky130_fd_sc_hd__clkinvlp_* \
  sky130_fd_sc_hd__nand2_* sky130_fd_sc_hd__nor2_* sky130_fd_sc_hd__a21oi_* sky130_fd_sc_hd__o21ai_* \
  sky130_fd_sc_hd__conb_1
ifeq ($(WICKTAP_REPLACE_KIT_LOGIC),1)
  export DONT_USE_CELLS += $(WICKTAP_KIT_EQUIVALENTS)
endif
