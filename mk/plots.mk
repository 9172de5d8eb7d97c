# Datasheet plots

.PHONY: plots

# plot the last sign-off of the channel, with the comparator and drivers energy from their block benches
plots: pictures
	signoff sim benches/blocks.toml comp_energy --corner tt >$(BUILD)/comp_energy.log
	signoff sim benches/blocks.toml drivers_energy --corner tt >$(BUILD)/drivers_energy.log
	tclsh doc/plots.tcl
