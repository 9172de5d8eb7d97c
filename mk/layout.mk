# Core layout

LAYOUT_CELLS := nerca_pixel nerca_switches nerca_comp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: $(addprefix $(BUILD)/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))

# draw each cell in a folder of its own, since Magic writes its device cells beside it
$(BUILD)/layout/%.gds: layout/%.tcl
	@rm -rf $(BUILD)/layout/$* && mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
	  </dev/null >../$*.log 2>&1
	@test -s $(BUILD)/layout/$*/$*.gds || { tail -n 20 $(BUILD)/layout/$*.log; echo "magic wrote no $*.gds"; exit 1; }
	mv $(BUILD)/layout/$*/$*.gds $@
