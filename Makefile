CORNER ?= tt
CONFIG := signoff/notis.toml
CORE := signoff/notis_core.toml
BENCHES := trip supply supply_step startup loop idd top bgr_block opamp_block comp_block

.PHONY: all check test signoff layout gmid cases mismatch-seed7 trim-codes $(BENCHES)

all: check

# BENCHES AT ONE CORNER
$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# LAYOUT OF THE DRAWN CORE
layout:
	mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/notis_core.tcl > build/layout.log 2>&1 || (tail -n 20 build/layout.log; exit 1)

# TESTS AND SIGN-OFF
test:
	python3 -m pytest -q tests

signoff: layout
	signoff run $(CORE)
	signoff run $(CONFIG)

check: test signoff

# RECORDED RUNS OUTSIDE CI
# Another draw of the 30 mismatch samples, and the shutdown trip at the trim codes
# -8, 0 and +7 at the typical corner.
mismatch-seed7: layout
	signoff sim $(CONFIG) trip --samples 30 --seed 7 --out build/seed7

trim-codes: layout
	signoff sim $(CONFIG) trip --corner tt --samples 0 --at code3=1 --out build/trim/minus8
	signoff sim $(CONFIG) trip --corner tt --samples 0 --out build/trim/zero
	signoff sim $(CONFIG) trip --corner tt --samples 0 --at code0=1 --at code1=1 --at code2=1 --out build/trim/plus7

# GENERATED FILES
gmid:
	python3 -m notis.gmid --out build/gmid

cases:
	python3 tests/cases/generate.py
