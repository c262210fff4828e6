# Delay array layout and its picture
LAYOUT_GDS := $(BUILD)/layout/dlyarray.gds
KLAYOUT ?= klayout

.PHONY: layout layout-picture

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/dlyarray.py netlist/dlyarray.spice
	@mkdir -p $(dir $@)
	$(PYTHON) layout/dlyarray.py --netlist netlist/dlyarray.spice --gds $@

layout-picture: $(LAYOUT_GDS)
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$(LAYOUT_GDS) -rd png=doc/dlyarray_layout.png
