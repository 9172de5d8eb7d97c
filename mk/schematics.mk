# Drivers

# regenerate the schematic from its generator and the writer library
xschem/nerca_drivers.sch: xschem/gen_drivers.tcl xschem/schematic_writer.tcl
	tclsh $< $@
