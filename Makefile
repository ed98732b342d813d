# ssadc8 build, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ssadc8.toml
CORNER ?= typical

RTL := rtl/ssadc8_ctrl.sv rtl/ssadc8_ctrl_cosim.sv

.PHONY: all rtl netlists test conversion bench rules signoff check clean

all: rtl netlists

rtl: build/ssadc8_ctrl.vvp

# typed-out netlists, compared with the committed ones by signoff's rebuilt check
netlists: build/trim_idac.spice

build/trim_idac.spice: spice/trim_idac.py
	@mkdir -p build
	$(PYTHON) $< $@

# Icarus image that ngspice's d_cosim loads
build/ssadc8_ctrl.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

test:
	$(PYTHON) -m pytest -q tests

# one conversion at one corner, printing its code
conversion: rtl
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER)

bench: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# LU.b and wide-metal spacing measured by our own script
rules: build/ramp_ota.gds
	$(PYTHON) layout/rule_check.py build/ramp_ota.gds ramp_ota

signoff: rtl netlists
	$(SIGNOFF) run $(CONFIG)
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

check: test signoff

clean:
	rm -rf build
