# mac16 (tests/cases/mac16.v) on sky130hd, run by flows/orfs/orfs.py. WICKTAP_PROFILE = kit runs the
# design on the kit's cells only (the platform as it is); relaxed / minimum add the wicktap overlay
# exactly as a user's design config does (flows/orfs/wicktap.mk).
MAC16_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export DESIGN_NAME = mac16
export PLATFORM    = sky130hd
export VERILOG_FILES = $(abspath $(MAC16_DIR)/../../../tests/cases/mac16.v)
export SDC_FILE      = $(MAC16_DIR)/constraint.sdc
export CORE_UTILIZATION ?= 40
export PLACE_DENSITY ?= 0.60
export TNS_END_PERCENT = 100
WICKTAP_PROFILE ?= kit
ifneq ($(WICKTAP_PROFILE),kit)
  WICKTAP_OVERLAY ?= $(MAC16_DIR)/../wicktap.mk
  include $(WICKTAP_OVERLAY)
endif
