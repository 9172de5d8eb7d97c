# NERCA build

SHELL := /bin/bash
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := nerca_pixel nerca_colline nerca_switches nerca_cdac nerca_hold nerca_comp nerca_drivers
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists rtl test unit ramp motion blocks crossed clean

all: netlists rtl layout

# netlist each leaf as a subcircuit
# xschem needs a ~/.xschem folder and an undo store in memory to run many at once
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem) $< >$(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; exit 1; }

# unit tests, then the whole sign-off
test: all unit
	signoff run signoff/nerca_core.toml
	signoff run signoff/nerca.toml

unit:
	cd tests && tclsh all.tcl

# the 16-step ramp at the typical corner
ramp: all
	tclsh benches/ramp.tcl

# the motion sequence at the typical corner
motion: all
	tclsh benches/motion_sequence.tcl

# block design runs at every corner, outside the sign-off
BLOCK_BENCHES := cdac_step switches_reset cdac_overdrive comp_decision comp_start comp_noise comp_energy comp_offset drivers_timing drivers_energy
blocks: netlists
	@for bench in $(BLOCK_BENCHES); do signoff sim benches/blocks.toml $$bench || exit 1; done

# each block's shortest bench once at the crossed corners, outside the sign-off
CROSSED_CORNERS := ss_cold_low_rc ss_cold_high_vdd ff_hot_low_vdd ff_hot_low_vdd_high_rc sf_cold_low_vdd fs_cold_low_vdd ss_hot_low_vdd
CROSSED_BENCHES := cdac_step switches_reset cdac_overdrive comp_decision comp_start drivers_timing follower
crossed: netlists rtl
	@mkdir -p $(BUILD)/crossed
	@for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	  echo "crossed: $$bench at $$corner"; \
	  signoff sim benches/crossed.toml $$bench --corner $$corner >$(BUILD)/crossed/$$bench.$$corner.log 2>&1; \
	  grep -E "^(row|$$bench )" $(BUILD)/crossed/$$bench.$$corner.log || { echo "crossed: $$bench at $$corner printed no figure"; exit 1; }; \
	done; done

clean:
	rm -rf $(BUILD)

# block rules
include $(wildcard mk/*.mk)
