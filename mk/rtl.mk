# Controller RTL

CONTROLLER_SOURCES := rtl/nerca_clock_gate.sv rtl/nerca_seq.sv rtl/nerca_col.sv rtl/nerca_ctrl.sv
RTL_SOURCES := $(CONTROLLER_SOURCES) rtl/nerca_ctrl_cosim.sv
RTL_BUILD := $(BUILD)/rtl

.PHONY: test-rtl test-cosim

rtl: $(RTL_BUILD)/nerca_ctrl_cosim.so

test: test-rtl test-cosim

# build the d_cosim library with Verilator
# vlnggen names its library after a .v source and exits 0 on a failed build,
# so it runs in a fresh folder and whatever library it leaves there is taken
$(RTL_BUILD)/nerca_ctrl_cosim.so: $(RTL_SOURCES)
	@rm -rf $(RTL_BUILD)/vlnggen $@
	@mkdir -p $(RTL_BUILD)/vlnggen
	cd $(RTL_BUILD)/vlnggen && ngspice vlnggen -- --top-module nerca_ctrl_cosim -Wall \
	  $(abspath $(RTL_SOURCES)) >../vlnggen.log 2>&1
	@library=$$(ls -A $(RTL_BUILD)/vlnggen | grep '\.so$$'); \
	if [ -z "$$library" ]; then \
	  tail -n 20 $(RTL_BUILD)/vlnggen.log; \
	  echo "vlnggen made no library, see $(RTL_BUILD)/vlnggen.log"; exit 1; \
	fi; \
	mv "$(RTL_BUILD)/vlnggen/$$library" $@

# run the self-checking testbench in Icarus
test-rtl:
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s nerca_ctrl_tb -o $(RTL_BUILD)/nerca_ctrl_tb.vvp \
	  tests/rtl/nerca_ctrl_tb.sv $(CONTROLLER_SOURCES)
	vvp -N $(RTL_BUILD)/nerca_ctrl_tb.vvp | tee $(RTL_BUILD)/nerca_ctrl_tb.log; \
	  status=$${PIPESTATUS[0]}; \
	  tail -n 1 $(RTL_BUILD)/nerca_ctrl_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$' && exit $$status; \
	  echo "controller testbench failed"; exit 1

# run the controller in d_cosim
test-cosim: $(RTL_BUILD)/nerca_ctrl_cosim.so
	ngspice -b tests/cases/ctrl_cosim.sp >$(RTL_BUILD)/ctrl_cosim.log 2>&1; \
	  status=$$?; \
	  grep -E '^(Checking|ok|FAIL)|passed, ' $(RTL_BUILD)/ctrl_cosim.log; \
	  grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_BUILD)/ctrl_cosim.log && exit $$status; \
	  echo "d_cosim smoke test failed, see $(RTL_BUILD)/ctrl_cosim.log"; exit 1
