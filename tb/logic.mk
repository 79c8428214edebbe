# Control logic targets

BUILD ?= build
# Packages first, because Icarus needs a package ahead of its imports
RTL_PACKAGES := rtl/slarix_regs.sv
RTL_SOURCES := $(RTL_PACKAGES) $(filter-out $(RTL_PACKAGES),$(sort $(wildcard rtl/*.sv)))

.PHONY: logic-lint ctrl-test reset-test reset-figures cosim cosim-example behav

logic-lint:
	verilator --lint-only -Wall --top-module slarix_ctrl $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module ctrl_cosim $(RTL_SOURCES) tb/ctrl_cosim.sv

# Fail on a missing summary line as well as on a failed case
ctrl-test: $(RTL_SOURCES) tb/ctrl_tb.sv
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/logic/ctrl_tb.vvp $(RTL_SOURCES) tb/ctrl_tb.sv
	cd $(BUILD)/logic && vvp -n ctrl_tb.vvp | tee ctrl_tb.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/logic/ctrl_tb.log

reset-test: $(BUILD)/logic/reset_test.vvp
	cd $(BUILD)/logic && vvp -n reset_test.vvp

# Print the figures for sign-off, which judges them, and fail only when the test does not finish
reset-figures: $(BUILD)/logic/reset_test.vvp
	cd $(BUILD)/logic && vvp -n reset_test.vvp +figures_only

$(BUILD)/logic/reset_test.vvp: $(RTL_SOURCES) tb/reset_test.sv
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(RTL_SOURCES) tb/reset_test.sv

cosim: $(BUILD)/cosim/ctrl_cosim.so

$(BUILD)/cosim/ctrl_cosim.so: $(RTL_SOURCES) tb/ctrl_cosim.sv tb/build_cosim.sh
	tb/build_cosim.sh $(abspath $(BUILD)/cosim)

cosim-example: cosim
	mkdir -p $(BUILD)/run
	cd $(BUILD)/run && LD_LIBRARY_PATH=$(abspath $(BUILD)/cosim) ngspice -b $(CURDIR)/benches/ctrl_cosim_example.sp

behav: cosim
	mkdir -p $(BUILD)/run doc/plots
	cd $(BUILD)/run && LD_LIBRARY_PATH=$(abspath $(BUILD)/cosim) ngspice -b $(CURDIR)/benches/behav_loop.sp | tee behav_loop.log
	python3 benches/plot_lock.py $(BUILD)/run/behav_loop.csv doc/plots/behavioural_lock.png --band band_word \
	  --title "Behavioural loop from reset around the logic (lock flag dashed)"
