# Drawn cells

LAYOUT_CELLS := nerca_pixel nerca_switches nerca_comp nerca_drivers nerca_cdac nerca_hold
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: $(addprefix $(BUILD)/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))

# draw each cell in a folder of its own, since Magic writes its device cells beside it
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@rm -rf $(BUILD)/layout/$* && mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
	  </dev/null >../$*.log 2>&1
	@test -s $(BUILD)/layout/$*/$*.gds || { tail -n 20 $(BUILD)/layout/$*.log; echo "magic wrote no $*.gds"; exit 1; }
	mv $(BUILD)/layout/$*/$*.gds $@

# both arrays draw their grid from one file
$(BUILD)/layout/nerca_cdac.gds $(BUILD)/layout/nerca_hold.gds: layout/nerca_array.tcl

# Layout pictures

.PHONY: pictures

pictures: $(addprefix doc/,$(addsuffix .png,$(LAYOUT_CELLS)))

# the pixel is a narrow column cell, the drivers a long row and the arrays tall
PICTURE_WIDTH_nerca_pixel := 160
PICTURE_WIDTH_nerca_drivers := 1200
PICTURE_WIDTH_nerca_cdac := 400
PICTURE_WIDTH_nerca_hold := 400

# plot through an X display, because Magic's null display has no layer colours
doc/%.png: $(BUILD)/layout/%.gds layout/picture.tcl
	@mkdir -p $(BUILD)/pictures
	cd $(BUILD)/pictures && PICTURE_CELL=$* PICTURE_GDS=$(abspath $<) PICTURE_PNM=$*.pnm PICTURE_WIDTH=$(or $(PICTURE_WIDTH_$*),600) \
	  xvfb-run -a magic -d XR -noconsole -rcfile $(MAGICRC) $(abspath layout/picture.tcl) \
	  </dev/null >$*.log 2>&1
	@test -s $(BUILD)/pictures/$*.pnm || { tail -n 20 $(BUILD)/pictures/$*.log; echo "magic plotted no $*.pnm"; exit 1; }
	printf 'Comment\nLayout of $* drawn by layout/$*.tcl, plotted by make pictures\n' >$(BUILD)/pictures/$*.text
	pnmtopng -compression 9 -text $(BUILD)/pictures/$*.text $(BUILD)/pictures/$*.pnm >$@
