# ssadc8 build, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ssadc8.toml
CORNER ?= typical
KLAYOUT ?= KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

RTL := rtl/ssadc8_ctrl.sv rtl/ssadc8_ctrl_cosim.sv

.PHONY: all rtl netlists layout picture test conversion bench logic crossings rules flow plots signoff signoff-ota check clean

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

# drawn OTA, from its script; never committed
layout: build/ramp_ota.gds

build/ramp_ota.gds: layout/ramp_ota.py
	@mkdir -p build
	$(KLAYOUT) -r $< -rd out=$@

# layout picture for the datasheet
picture: build/ramp_ota.gds
	$(KLAYOUT) -r layout/ramp_ota_png.py -rd gds=$< -rd png=doc/ramp_ota_layout.png

# datasheet curves, from the folder of a whole signoff run (make check)
RUN ?= build/signoff/ssadc8
plots:
	$(PYTHON) plots/wakeup.py $(RUN) doc/wakeup.png
	$(PYTHON) plots/loop.py $(RUN) doc/loop.png
	$(PYTHON) plots/trim_offsets.py $(RUN) doc/trim_offsets.png
	$(PYTHON) plots/transfer.py $(RUN) doc/transfer.png

test:
	$(PYTHON) -m pytest -q tests

# one conversion at one corner, printing its code
conversion: rtl
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER)

bench: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# logic bench in Icarus, outside signoff
logic:
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py

# each block's shortest bench at the crossings of the supply, temperature and process ranges;
# outside CI, and the figures go into doc/design_notes.md
CROSSINGS := ss_cold_high,ff_hot_low,ss_fast_passives,ff_slow_passives
crossings: rtl layout
	$(SIGNOFF) sim benches/crossings.toml wakeup startup restart loop lag pdcurrent conversion \
		--corner $(CROSSINGS) --samples 0 --out build/crossings

# LU.b and wide-metal spacing measured by our own script
rules: build/ramp_ota.gds
	$(PYTHON) layout/rule_check.py build/ramp_ota.gds ramp_ota

# ssadc8_ctrl through the stock OpenROAD flow, by hand; signoff runs it as the flow bench
flow:
	$(PYTHON) flow/run_flow.py build/flow

signoff: rtl netlists layout
	$(SIGNOFF) run $(CONFIG)
	@echo "open items (signoff/pending):"
	@test -f signoff/pending
	@grep -v -e '^\s*#' -e '^\s*$$' signoff/pending || echo none

signoff-ota: layout
	$(SIGNOFF) run signoff/ramp_ota.toml

check: test rules signoff signoff-ota

clean:
	rm -rf build
