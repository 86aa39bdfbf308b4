DATASHEET_DIR := build/datasheet
# bench and corner pairs, longest first
DATASHEET_RUNS := startup tt loadstep tt loadstep slow_cold loadstep fast_hot loop tt

.PHONY: datasheet-plots

# DATASHEET PLOTS
# Up to three benches run at once, one ngspice each. --samples 0 leaves out the mismatch rows,
# which would otherwise draw 8 to 20 samples at each corner given here. Each run's summary goes
# to DATASHEET_DIR/BENCH_CORNER.log, since --out empties its own folder first.
datasheet-plots: netlist layout
	@mkdir -p $(DATASHEET_DIR)
	printf '%s %s\n' $(DATASHEET_RUNS) | PATH=$(CURDIR)/$(VENV)/bin:$$PATH xargs -n 2 -P 3 sh -c \
	  '$(SIGNOFF) sim signoff/picorail.toml $$0 --corner $$1 -j 1 --samples 0 --out $(DATASHEET_DIR)/$$0_$$1 \
	    > $(DATASHEET_DIR)/$$0_$$1.log 2>&1 \
	    || { echo "datasheet-plots: signoff sim $$0 --corner $$1 failed, see $(DATASHEET_DIR)/$$0_$$1.log" >&2; exit 1; }'
	$(PYTHON) -m picorail.plots doc $(DATASHEET_DIR)
