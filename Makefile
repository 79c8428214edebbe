# Slarix build, tests and runs

PYTHON ?= python3
BUILD  := build
JOBS   ?= $(shell nproc)
CORNER ?= tt
VDD_tt := 1.8
VDD_ss_hot := 1.71
VDD_ff_cold := 1.89

.PHONY: all build measure lint tables test unit signoff pending loop whole-loop plot-deps clean

include tb/logic.mk

all: build

# Build from source
build: measure cosim lint

measure:
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/model -j $(JOBS)

lint: logic-lint

tables:
	$(PYTHON) sizing/make_tables.py --out sizing/tables

# Unit tests
unit: measure ctrl-test reset-test
	ctest --test-dir $(BUILD)/model --output-on-failure

# Main job: the loop bench's split run at one corner, with the settling run's lock transient.
# signoff sim exits non-zero while a row of the bench is still unmeasured (model_agreement), so
# the target goes on to the bench's own log, which says FAILED when a run failed.
LOOP_RUN = $(BUILD)/signoff/slarix.sim.loop/spec/loop/$(CORNER)

loop: build plot-deps
	-signoff sim signoff/slarix.toml loop --corner $(CORNER)
	test -f $(LOOP_RUN)/command.log && ! grep -q "slarix_bench: FAILED" $(LOOP_RUN)/command.log
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN)/settle.dat doc/plots/settling_run_$(CORNER).png \
	  --ref "v(refclk)" --div "v(xtop.divclk_b)" --vdd $(VDD_$(CORNER)) \
	  --title "Settling run at $(CORNER): fitted ring and divider, other blocks on transistors (lock flag dashed)"

# The whole transistor deck at one corner, about 35 minutes at tt
whole-loop: build plot-deps
	-signoff sim signoff/slarix.toml loop --corner $(CORNER) -D whole_deck=$(CORNER)
	test -f $(LOOP_RUN)/command.log && ! grep -q "slarix_bench: FAILED" $(LOOP_RUN)/command.log
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN)/loop.dat doc/plots/transistor_lock_$(CORNER).png \
	  --ref "v(refclk)" --div "v(xtop.divclk_b)" --vdd $(VDD_$(CORNER)) \
	  --title "Transistor loop at $(CORNER), N = 16, from the preset band (lock flag dashed)"

plot-deps:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib

# Sign-off and the open items
signoff:
	signoff run signoff/slarix.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Sign off whole, then print the open items whatever the verdict
test: build unit
	signoff run signoff/slarix.toml; status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
