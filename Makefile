PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all test pytest generated signoff sim clean

all: netlist

include mk/logic.mk

# GENERATED SOURCES
circuits/divider.spice: circuits/divider.py
	$(PYTHON) circuits/divider.py > $@

# the committed divider must be exactly what its script types out
generated:
	@$(PYTHON) circuits/divider.py | cmp -s - circuits/divider.spice \
	  || { echo "generated: circuits/divider.spice differs from circuits/divider.py" >&2; exit 1; }

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

test: generated pytest logic-test logic-spice

# SIGN-OFF
signoff: netlist
	$(SIGNOFF) run signoff/picorail.toml -j $$(nproc)

# one bench at one corner while designing: make sim BENCH=loadstep CORNER=fast_hot
BENCH ?= dc
CORNER ?= tt
sim: netlist
	$(SIGNOFF) sim signoff/picorail.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
