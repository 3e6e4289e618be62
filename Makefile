CORNER ?= tt
CONFIG := signoff/notis.toml
BENCHES := trip supply startup loop idd top bgr_block opamp_block comp_block

.PHONY: all check test signoff gmid cases $(BENCHES)

all: check

# BENCHES AT ONE CORNER
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# TESTS AND SIGN-OFF
test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff

# GENERATED FILES
gmid:
	python3 -m notis.gmid --out build/gmid

cases:
	python3 tests/cases/generate.py
