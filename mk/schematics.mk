# Comparator and drivers

# regenerate each schematic from its generator and the writer library
xschem/nerca_comp.sch: xschem/gen_comp.tcl xschem/schematic_writer.tcl
	tclsh $< $@

xschem/nerca_drivers.sch: xschem/gen_drivers.tcl xschem/schematic_writer.tcl
	tclsh $< $@
