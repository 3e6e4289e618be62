CORNER ?= tt
SAMPLES ?= 0
LAYOUT_CELLS := notis_bgr notis_opamp notis_ladder notis_comp notis_startup notis
CONFIG := signoff/notis.toml
CORE := signoff/notis_core.toml
BENCHES := trip supply supply_step startup powerup_hot powerup_cold dip loop idd top trim model bgr_block opamp_block comp_block
CROSSINGS := ss_125c_1v62 ff_m40c_1v98 ff_125c_1v62 ss_m40c_1v62_rc_low ff_125c_1v98_rc_high
CROSSING_BENCHES := bgr_block opamp_block comp_block ladder_taps startup
# These read device currents by instance name, which the extraction renumbers.
SCHEMATIC_BENCHES := bgr_block opamp_block

.PHONY: all main check test signoff layout crossings plots gmid cases mismatch-seed7 trim-codes model-spread $(BENCHES)

all: views check

# MAIN JOB
# The whole circuit's trips at the typical corner, on the drawn macro's flat extraction.
main: layout
	signoff sim $(CONFIG) trip --corner tt --samples 0

# BENCHES AT ONE CORNER
$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES)

# LAYOUT
layout:
	mkdir -p build/layout
	for cell in $(LAYOUT_CELLS); do \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$cell.tcl > build/layout-$$cell.log 2>&1 \
	    && test -s build/layout/$$cell.gds || { tail -n 20 build/layout-$$cell.log; exit 1; }; \
	done

# BLOCK BENCHES AT THE CROSSINGS
# From a generated configuration under build/, because CI runs every configuration under signoff/.
# A failed run is logged and the others still run.
crossings: layout
	mkdir -p build/crossings
	python3 -m notis.crossings > build/crossings.toml
	failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	  for crossing in $(CROSSINGS); do \
	    run=build/crossings/$$bench-$$crossing; \
	    netlist=$$(case " $(SCHEMATIC_BENCHES) " in *" $$bench "*) echo --schematic;; esac); \
	    signoff sim build/crossings.toml $$bench --corner $$crossing $$netlist -j 4 --out $$run > $$run.log 2>&1 || failed="$$failed $$bench-$$crossing"; \
	    cat $$run.log; \
	  done; \
	done; \
	test -z "$$failed" || (echo "failed:$$failed"; exit 1)

# PLOTS OF THE DATASHEET
# Short runs from a generated configuration under build/, then doc/plots.py, which also
# reads the 30-sample trip rows of a sign-off (VALUES, drawn under the seed in LABEL).
VALUES ?= build/signoff/notis/spec/values.csv
LABEL ?= seed 1
plots: layout
	mkdir -p build/plots
	python3 -m notis.plot_runs > build/plots.toml
	signoff sim build/plots.toml vptat_taps --corner tt -j 1 --out build/plots/vptat_taps
	signoff sim build/plots.toml startup --corner slow -j 1 --out build/plots/startup_slow
	signoff sim build/plots.toml loop --corner tt -j 1 --out build/plots/loop
	signoff sim build/plots.toml dip --corner tt -j 1 --out build/plots/dip
	python3 doc/plots.py $(VALUES) --label "$(LABEL)"

# TESTS AND SIGN-OFF
test:
	python3 -m pytest -q tests

# The two configurations run side by side, because DRC, LVS and extraction leave most
# cores idle. The drawn macro's report is printed once the whole circuit's is done,
# with the time each configuration took, and either verdict's failure fails the target.
signoff: layout
	start=$$(date +%s); \
	{ signoff run $(CORE); status=$$?; echo "notis_core took $$(( $$(date +%s) - start )) s"; exit $$status; } > build/signoff-core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); main=$$?; \
	echo "notis took $$(( $$(date +%s) - start )) s"; \
	wait $$core; core_status=$$?; \
	cat build/signoff-core.log; \
	test $$core_status = 0 -a $$main = 0

check: test signoff

# RECORDED RUNS OUTSIDE CI
# Another draw of the 30 mismatch samples, and the shutdown trip at the trim codes
# -8, 0 and +7 at the typical corner.
mismatch-seed7: layout
	signoff sim $(CONFIG) trip --samples 30 --seed 7 --out build/seed7

# The model's predicted spread of the shutdown trip from 30 mismatch samples of its block
# benches at tt, without the transistor trip, from a generated configuration under build/.
model-spread: layout
	mkdir -p build
	python3 -m notis.model_spread config > build/model_spread.toml
	signoff sim build/model_spread.toml model --corner tt --samples 30 --seed 1 -j 2 --out build/model_spread
	python3 -m notis.model_spread report build/model_spread --samples 30

trim-codes: layout
	signoff sim $(CONFIG) trip --corner tt --samples 0 --at code3=1 --out build/trim/minus8
	signoff sim $(CONFIG) trip --corner tt --samples 0 --out build/trim/zero
	signoff sim $(CONFIG) trip --corner tt --samples 0 --at code0=1 --at code1=1 --at code2=1 --out build/trim/plus7

# GENERATED FILES
gmid:
	python3 -m notis.gmid --out build/gmid

cases:
	python3 tests/cases/generate.py

# VIEWS FOR INTEGRATION
# The black box and the behavioural model, written from the top-level subcircuit and the
# datasheet's tables, and the drawn macro's GDS and LEF abstract from the layout.
VIEWS := build/views/notis.v build/views/notis_model.v

.PHONY: views model-view

views: $(VIEWS) layout
	cp build/layout/notis.gds build/layout/notis.lef build/views/

$(VIEWS) &: notis/views.py circuits/notis.spice doc/datasheet.md
	python3 -m notis.views write build/views

# The behavioural model's bench in Icarus, with its figures against the datasheet
model-view:
	tb/run_model.sh

# LOGIC
.PHONY: logic flow cosim

logic:
	tb/run_logic.sh

flow:
	flow/run.sh

# Icarus build of the logic for ngspice's d_cosim (simulation="ivlng")
cosim: build/cosim/notis_ctrl_cosim.vvp

build/cosim/notis_ctrl_cosim.vvp: tb/notis_ctrl_cosim.sv rtl/notis_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s notis_ctrl_cosim -o $@ tb/notis_ctrl_cosim.sv rtl/notis_ctrl.sv
