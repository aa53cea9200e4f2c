# ---------------------------------------------------------------------------
# schematic_image.mk  picture of the amplifier schematic
# ---------------------------------------------------------------------------

IMAGE_DIR := $(BUILD)/schematic_image

.PHONY: schematic-image

# The picture in doc/ is committed with this rule
schematic-image: doc/ota_schematic.png

# Needs xschem, xvfb-run (Debian's xvfb), because xschem draws a PNG only on
# a display, and Pillow, which trims the margin and cuts the picture to 32
# colours to keep it small. xschem is stopped after two minutes, since a
# dialog would wait for ever.
doc/ota_schematic.png: xschem/ota.sch xschem/ota.sym tools/schematic_image.tcl $(BUILD)/xschemrc
	mkdir -p $(IMAGE_DIR) $(HOME)/.xschem
	rm -f $(IMAGE_DIR)/ota.png
	IMAGE=$(CURDIR)/$(IMAGE_DIR)/ota.png IMAGE_WIDTH=3200 IMAGE_HEIGHT=1060 \
	    timeout 120 xvfb-run -a xschem --rcfile $(BUILD)/xschemrc \
	    --tcl 'set dark_colorscheme 0' --script tools/schematic_image.tcl \
	    $(CURDIR)/$< < /dev/null > $(IMAGE_DIR)/xschem.log 2>&1
	test -s $(IMAGE_DIR)/ota.png
	python3 -c 'import sys; from PIL import Image, ImageOps; \
	    image = Image.open(sys.argv[1]).convert("RGB"); \
	    left, top, right, bottom = ImageOps.invert(image).getbbox(); \
	    image = image.crop((left - 20, top - 20, right + 20, bottom + 20)); \
	    image.quantize(32).save(sys.argv[2], optimize=True)' \
	    $(IMAGE_DIR)/ota.png $@
