VENV := build/venv
PYTHON ?= $(VENV)/bin/python
APT_PACKAGES := python3-venv python3-numpy python3-scipy python3-pytest python3-matplotlib
SIGNOFF ?= signoff

.PHONY: all setup test pytest generated signoff sim clean

all: netlist layout

include mk/logic.mk
include mk/layout.mk
include mk/datasheet.mk
include mk/records.mk

# SETUP
# Python runs from a venv on Debian's own interpreter with Debian's numpy, scipy and pytest,
# so nothing depends on HOME or on a user's Python.
setup:
	DEBIAN_FRONTEND=noninteractive apt-get update -q > /dev/null
	DEBIAN_FRONTEND=noninteractive apt-get install -y -q $(APT_PACKAGES) > /dev/null
	/usr/bin/python3 -m venv --system-site-packages $(VENV)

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

test: netlist generated pytest logic-test logic-spice

# SIGN-OFF
signoff: netlist layout
	$(SIGNOFF) run signoff/picorail.toml -j $$(nproc)

# one bench at one corner while designing: make sim BENCH=loadstep CORNER=fast_hot
BENCH ?= dc
CORNER ?= tt
sim: netlist layout
	$(SIGNOFF) sim signoff/picorail.toml $(BENCH) --corner $(CORNER)

# SPIKE STIMULUS
# the spike block bench replays the sense line of the fast_hot load step; remake it after a change
# that moves the load step
.PHONY: spike-stimulus
spike-stimulus: netlist layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim signoff/picorail.toml loadstep --corner fast_hot -j 1 --out build/stimulus
	PYTHONPATH=$(CURDIR) $(PYTHON) benches/spike_stimulus.py \
	  build/stimulus/spec/loadstep/fast_hot/loadstep.dat \
	  --run "signoff sim signoff/picorail.toml loadstep --corner fast_hot, schematic" > benches/spike_stimulus.inc

clean:
	rm -rf build

# CROSSINGS
# Each block bench and the whole-regulator benches once at the crossings of the specification's
# ranges, outside CI, into doc/crossings.md. Misses and failed runs are recorded there, and only
# a fault of the harness itself stops the target.
CROSSINGS_JOBS ?= 2
.PHONY: crossings
crossings: netlist layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) crossings/crossings.py --jobs $(CROSSINGS_JOBS)
