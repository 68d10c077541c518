# Real-number model build

MODEL_SOURCES := rtl/model/model_blocks.sv rtl/model/hubward_rx_model.sv rtl/cal_sar.sv
MODEL_LINK := build/model/link_tb.vvp

.PHONY: model
model: $(MODEL_LINK)

# Compile the model on the link timeline
# Run it with vvp $(MODEL_LINK) +model_params=rtl/model/params_tt.txt +out=FILE, and read FILE with
# python3 -m measure.eye.
$(MODEL_LINK): $(MODEL_SOURCES) rtl/model/link_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s link_tb -o $@ $(MODEL_SOURCES) rtl/model/link_tb.sv

# Refresh the tt parameter file that the logic bench and the long model runs read
# The model bench runs once in each mode, and the file takes the fast range's parameters from the second run.
# Set MODEL_VIEW=schematic to characterise the schematic TIA core, for instance while its layout lacks a range.
MODEL_VIEW ?= extracted
MODEL_PARAMS_RUNS := build/model_params/spec/model

.PHONY: model-params
model-params: $(if $(filter schematic,$(MODEL_VIEW)),logic model $(LIGHT),build)
	signoff sim signoff/hubward_rx.toml model --corner tt --at rate=0,1 -j 2 \
		$(if $(filter schematic,$(MODEL_VIEW)),--schematic) --out build/model_params
	$(PYTHON) tools/model_params.py rtl/model/params_tt.txt $(MODEL_PARAMS_RUNS)/tt_rate_0.0/params.txt \
		$(MODEL_PARAMS_RUNS)/tt_rate_1.0/params.txt --view $(MODEL_VIEW)
