# ---------------------------------------------------------------------------
# layout.mk  OTA core layout and its picture
# ---------------------------------------------------------------------------

LAYOUT_DIR := $(BUILD)/layout
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-image

all: layout

layout: $(LAYOUT_DIR)/ota_core.gds

# Magic leaves the poly resistors without EXTBlock and nSD; the second step
# adds them. Magic reports a script error only in its log.
$(LAYOUT_DIR)/ota_core.gds: layout/ota_core.tcl layout/resistor_layers.py
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/ota_core_magic.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_core.tcl \
	    < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1
	! grep -E '^Error|^warning' $(LAYOUT_DIR)/magic.log
	$(PYTHON_EXE) layout/resistor_layers.py $(LAYOUT_DIR)/ota_core_magic.gds $@

# The picture in doc/ is committed with this rule
layout-image: doc/ota_core_layout.png

doc/ota_core_layout.png: $(LAYOUT_DIR)/ota_core.gds layout/render.py
	LAYOUT=$< IMAGE=$@ klayout -zz -r layout/render.py
