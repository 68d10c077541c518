# TIA core layout build

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout
LAYOUT_GDS := $(LAYOUT_DIR)/tia_core.gds

EXTRACTED := build/extracted/tia_core.spice
MERGED := build/extracted/tia_core_merged.spice

.PHONY: layout extract layout-plot
layout: $(LAYOUT_GDS)
extract: $(MERGED)

# Draw the core with Magic's device generators
# Magic exits cleanly even when the script fails, so the old GDS goes first
# and the next step fails on its absence.
$(LAYOUT_GDS): layout/tia_core.tcl layout/add_extblock.py
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/tia_core_magic.gds
	LAYOUT_GDS=$(LAYOUT_DIR)/tia_core_magic.gds magic -dnull -noconsole -rcfile $(MAGIC_RC) \
		layout/tia_core.tcl < /dev/null > $(LAYOUT_DIR)/tia_core_magic.log 2>&1
	$(PYTHON_EXE) layout/add_extblock.py $(LAYOUT_DIR)/tia_core_magic.gds $@ tia_core

# Extract the core and merge its fingers
# Magic gives one device a finger, 173 in each core, which doubles the time of every whole-receiver run.
# The merged netlist keeps Magic's wiring capacitance and writes each group of equal fingers as one finger
# times m with their mean junction area and perimeter.
$(EXTRACTED): $(LAYOUT_GDS) circuits/tia_core.spice
	signoff extract signoff/tia_core.toml tia_core

$(MERGED): $(EXTRACTED) tools/merge_fingers.py
	$(PYTHON_EXE) tools/merge_fingers.py $(EXTRACTED) $@

# Plot the layout for the documents
layout-plot: doc/tia_core_layout.png

doc/tia_core_layout.png: $(LAYOUT_GDS) tools/plot_layout.py
	$(PYTHON_EXE) tools/plot_layout.py $(LAYOUT_GDS) tia_core $@
