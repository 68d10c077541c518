# Calibration logic place and route

FLOW_WORK := build/flow
FLOW_SOURCES := rtl/cal_sar.sv flow/config.mk flow/cal_sar.sdc flow/run.sh \
	flow/make_tracks.tcl flow/fastroute.tcl flow/final_layout.tcl flow/final_timing.tcl
FLOW_GDS := $(FLOW_WORK)/results/ihp-sg13g2/cal_sar/base/6_final.gds

.PHONY: flow
flow: $(FLOW_GDS)

# Run the stock flow from synthesis to GDS
# The work folder is emptied first, because ORFS does not rerun a stage when
# only the config or the SDC has changed.
$(FLOW_GDS): $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK)
	bash flow/run.sh $(FLOW_WORK) finish
