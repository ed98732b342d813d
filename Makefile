# ssadc8 build, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ssadc8.toml
CORNER ?= typical
KLAYOUT ?= KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

RTL := rtl/ssadc8_ctrl.sv rtl/ssadc8_ctrl_cosim.sv

.PHONY: all rtl netlists gates layout picture test conversion bench logic crossings rules flow plots signoff signoff-blocks check clean

# cells drawn by layout/CELL.py, each with its own configuration signoff/CELL.toml
DRAWN := ramp_ota cmp_preamp trim_idac cmp_latch
GDS := $(DRAWN:%=build/%.gds)

all: rtl netlists gates

rtl: build/ssadc8_ctrl.vvp build/trim_search.vvp build/offset_search.vvp build/test_mode.vvp

# typed-out netlists, compared with the committed ones by signoff's rebuilt check
netlists: build/trim_idac.spice build/slope_idac.spice

build/%_idac.spice: spice/%_idac.py
	@mkdir -p build
	$(PYTHON) $< $@

# Icarus image that ngspice's d_cosim loads
build/ssadc8_ctrl.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL)

# the tester's TRIM search and the offset search, for the trim bench
build/trim_search.vvp: benches/lower_bound.sv benches/trim_search.sv benches/trim_search_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

build/offset_search.vvp: benches/lower_bound.sv benches/offset_search_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

# the logic with the tester's TRIM search, for the test_mode bench
build/test_mode.vvp: rtl/ssadc8_ctrl.sv benches/lower_bound.sv benches/trim_search.sv benches/test_mode_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

# ssadc8_ctrl as the OpenROAD flow routes it, on the kit's standard cells, which the power-down
# bench runs on transistors. The typical 1.2 V Liberty only gives the cells' pin directions: the
# bench simulates their SPICE at its own corner.
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
GATE_LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
GATE_KIT := $(STDCELL)/spice/sg13g2_stdcell.spice
FLOW_SOURCES := rtl/ssadc8_ctrl.sv flow/run_flow.py flow/config.mk flow/constraint.sdc flow/make_tracks.tcl \
	flow/fastroute.tcl flow/fill_before_route.tcl
FLOW_FINAL := build/flow/results/ihp-sg13g2/ssadc8_ctrl/base/6_final.v
GATES := build/ssadc8_ctrl_routed

gates: $(GATES).spice

# A failed run leaves no earlier netlist behind for a bench to pick up: the flow empties its own
# folders first.
$(FLOW_FINAL): $(FLOW_SOURCES)
	rm -f $(GATES).*
	$(PYTHON) flow/run_flow.py build/flow

$(GATES).json: $(FLOW_FINAL) flow/routed_json.tcl $(GATE_LIBERTY)
	rm -f $(GATES).*
	GATE_LIBERTY=$(GATE_LIBERTY) ROUTED_V=$< GATE_OUT=$(GATES) yosys -q -l $(GATES).log -c flow/routed_json.tcl

$(GATES).spice: $(GATES).json flow/gate_spice.py $(GATE_KIT)
	rm -f $@
	$(PYTHON) flow/gate_spice.py $< $(GATE_KIT) $@

# drawn cells, from their scripts; never committed
layout: $(GDS)

build/%.gds: layout/%.py layout/draw.py
	@mkdir -p build
	$(KLAYOUT) -r $< -rd out=$@

# layout pictures for the datasheet
picture: $(GDS)
	for cell in $(DRAWN); do \
		$(KLAYOUT) -r layout/ramp_ota_png.py -rd gds=build/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

# datasheet curves, from the folder of a whole signoff run (make check)
RUN ?= build/signoff/ssadc8
plots:
	$(PYTHON) plots/wakeup.py $(RUN) doc/wakeup.png
	$(PYTHON) plots/loop.py $(RUN) doc/loop.png
	$(PYTHON) plots/trim_offsets.py $(RUN) doc/trim_offsets.png
	$(PYTHON) plots/transfer.py $(RUN) doc/transfer.png
	$(PYTHON) plots/slope_codes.py $(RUN) doc/slope_codes.png

test:
	$(PYTHON) -m pytest -q tests

# one conversion at one corner, printing its code
conversion: rtl layout gates
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER)

bench: rtl layout gates
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# logic bench in Icarus, outside signoff
logic:
	SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py

# each block's shortest bench at the crossings of the supply, temperature and process ranges;
# outside CI, and the figures go into doc/design_notes.md
CROSSINGS := ss_cold_high,ff_hot_low,ss_fast_passives,ff_slow_passives
crossings: rtl layout gates
	$(SIGNOFF) sim benches/crossings.toml wakeup startup restart loop lag pdcurrent conversion \
		--corner $(CROSSINGS) --samples 0 --out build/crossings

# LU.b and wide-metal spacing measured by our own script
rules: $(GDS)
	for cell in $(DRAWN); do $(PYTHON) layout/rule_check.py build/$$cell.gds $$cell || exit 1; done

# ssadc8_ctrl through the stock OpenROAD flow, by hand; signoff runs it as the flow bench
flow:
	$(PYTHON) flow/run_flow.py build/flow

signoff: rtl netlists layout gates
	$(SIGNOFF) run $(CONFIG)

# the drawn cells' own configurations, two cores between them
signoff-blocks: layout
	status=0; for cell in $(DRAWN); do $(SIGNOFF) run signoff/$$cell.toml -j 2 || status=1; done; exit $$status

# The small configurations run beside the large one; each one's output is printed when it ends.
check: test rules
	$(MAKE) -j 2 --output-sync=target signoff signoff-blocks
	@echo "open items (signoff/pending):"
	@test -f signoff/pending
	@grep -v -e '^\s*#' -e '^\s*$$' signoff/pending || echo none

clean:
	rm -rf build
