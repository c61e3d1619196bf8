# Every bench loads the kit's models as the lines of its `.lib` section (flowlib.model_section),
# not with `.lib` itself (ngspice reads every section's files first: 6.6 s a launch). Both ways
# give the same currents and voltages to 12 digits at every corner the flows use; a copy of the
# kit's file whose tt section includes the ff parameters is caught.
MODELS_SAME_OUT := $(BUILD)/models-same
MODELS_SAME := $(PYTHON_EXE) flows/lib/models_same.py
TEST_TARGETS += models-same

.PHONY: models-same
models-same:
	@$(call record,models-section-same-as-lib,$(MODELS_SAME) check $(MODELS_SAME_OUT)/kit tt ss ff,^MODELS-SAME-COMPLETE$$)
	@$(call record,fault-models-section-wrong-corner-caught,$(MODELS_SAME) damage $(MODELS_SAME_OUT)/damaged/sky130.lib.spice tt parameters_fet_tt.spice parameters_fet_ff.spice && tests/expect-fail.sh '^MODELS-SAME FAIL tt: i\(vdd\): \.lib ' -- $(MODELS_SAME) check $(MODELS_SAME_OUT)/damaged tt --lib $(MODELS_SAME_OUT)/damaged/sky130.lib.spice,^CAUGHT)
