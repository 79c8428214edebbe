# Slarix build, tests and runs

PYTHON ?= python3
BUILD  := build
JOBS   ?= $(shell nproc)
CORNER ?= tt
VDD_tt := 1.8
VDD_ss_hot := 1.71
VDD_ff_cold := 1.89

.PHONY: all build measure lint tables test unit signoff pending loop plot-deps clean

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

# Main job: transistor loop at one corner, with its plot
loop: build plot-deps
	signoff sim signoff/slarix.toml loop --corner $(CORNER) -D whole_deck=$(CORNER)
	$(PYTHON) benches/plot_lock.py $(BUILD)/signoff/slarix.sim.loop/spec/loop/$(CORNER)/loop.dat \
	  doc/plots/transistor_lock_$(CORNER).png --ref "v(refclk)" --div "v(xtop.divclk_b)" --vdd $(VDD_$(CORNER)) \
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
