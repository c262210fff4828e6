# Delay array layout, its extraction for simulation and its picture
LAYOUT_GDS := $(BUILD)/layout/dlyarray.gds
LAYOUT_FINGERS := $(BUILD)/layout/dlyarray_fingers.spice
LAYOUT_EXTRACTED := $(BUILD)/layout/dlyarray_extracted.spice
KLAYOUT ?= klayout
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-picture

layout: $(LAYOUT_GDS) $(LAYOUT_EXTRACTED)

$(LAYOUT_GDS): layout/dlyarray.py netlist/dlyarray.spice
	@mkdir -p $(dir $@)
	$(PYTHON) layout/dlyarray.py --netlist netlist/dlyarray.spice --gds $@

# Magic writes its .ext files into the folder it runs in.
$(LAYOUT_FINGERS): $(LAYOUT_GDS) layout/extract.tcl
	@rm -f $@
	cd $(dir $@) && LAYOUT_GDS=$(abspath $(LAYOUT_GDS)) LAYOUT_FINGERS=$(abspath $@) \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/extract.tcl) > magic_extract.log 2>&1
	@test -s $@ || { tail -20 $(dir $@)magic_extract.log; exit 1; }

$(LAYOUT_EXTRACTED): $(LAYOUT_FINGERS) layout/merge_fingers.py netlist/dlyarray.spice
	$(PYTHON) layout/merge_fingers.py $< --schematic netlist/dlyarray.spice --output $@

layout-picture: $(LAYOUT_GDS)
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=$(LAYOUT_GDS) -rd png=doc/dlyarray_layout.png
