# Drawn core

LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
LAYOUT_SCRIPTS := $(wildcard layout/*.py)
LAYOUT_SPICE := spice/tia.sp spice/comparator.sp spice/core.sp
LAYOUT_GDS := $(BUILD)/layout/core.gds

.PHONY: layout layout-picture
all: layout

layout: $(LAYOUT_GDS)

# The script writes the LVS schematic beside the GDS
$(LAYOUT_GDS): $(LAYOUT_SCRIPTS) $(LAYOUT_SPICE)
	@echo "layout: drawing the core"
	@$(LAYOUT_PYTHON) layout/core_layout.py --root $(ROOT) --out build/layout

# Redraw the committed picture of the layout
layout-picture: $(LAYOUT_GDS)
	@$(LAYOUT_PYTHON) layout/snapshot.py $(LAYOUT_GDS) doc/core_layout.png \
		--layers $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
