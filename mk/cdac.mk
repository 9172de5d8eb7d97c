# Capacitor array

# regenerate the array schematic from its generator
xschem/nerca_cdac.sch: xschem/gen_cdac.tcl
	tclsh $< $@
