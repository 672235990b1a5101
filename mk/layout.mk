# Drawn core

LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
LAYOUT_SCRIPTS := $(wildcard layout/*.py)
LAYOUT_SPICE := spice/tia.sp spice/comparator.sp spice/core.sp
LAYOUT_GDS := $(BUILD)/layout/core.gds
LAYOUT_EXTRACTED := $(BUILD)/layout/core_extracted.spice
LAYOUT_BUDGET := $(BUILD)/layout/core_budget.spice

.PHONY: layout extracted layout-picture core-schematic
all: layout extracted

layout: $(LAYOUT_GDS)

# Write the LVS schematic and the schematic with wire budgets alone, for schematic runs while the
# circuit changes; the layout rule writes them too
core-schematic:
	@$(LAYOUT_PYTHON) layout/core_layout.py --root $(ROOT) --out build/layout --schematics-only

extracted: $(LAYOUT_EXTRACTED)

# The script writes the LVS schematic beside the GDS
$(LAYOUT_GDS): $(LAYOUT_SCRIPTS) $(LAYOUT_SPICE)
	@echo "layout: drawing the core"
	@$(LAYOUT_PYTHON) layout/core_layout.py --root $(ROOT) --out build/layout

# Extract the core with signoff's extraction, which stops on an LVS mismatch, then merge its
# parallel fingers, which the row benches would otherwise evaluate one by one at about twice the
# run time
$(LAYOUT_EXTRACTED): $(LAYOUT_GDS) tools/merge_fingers.py signoff/core.toml
	@echo "layout: extracting the core"
	@signoff extract signoff/core.toml core > $(BUILD)/layout/extract.log 2>&1 || { cat $(BUILD)/layout/extract.log; exit 1; }
	@python3 tools/merge_fingers.py $(BUILD)/extracted/core.spice $@

# Redraw the committed picture of the layout
layout-picture: $(LAYOUT_GDS)
	@$(LAYOUT_PYTHON) layout/snapshot.py $(LAYOUT_GDS) doc/core_layout.png \
		--layers $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
