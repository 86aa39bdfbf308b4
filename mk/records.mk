RECORDS_DIR := build/records
RECORDS_SAMPLES ?= 24
RECORDS_JOBS ?= 4

.PHONY: records

# LONG RECORDS
# The model at the three corners and at tt over temperature, and the trim bench's own mismatch
# samples at the trim condition, written to doc/records.md with the plots of noise, PSR and trim.
# A run that fails stops the target with its log named.
records: netlist layout
	rm -rf $(RECORDS_DIR)
	@mkdir -p $(RECORDS_DIR)
	@# one run a line: its folder, then its signoff sim arguments
	@printf '%s\n' "model_tt|model --corner tt" "model_slow_cold|model --corner slow_cold" \
	  "model_fast_hot|model --corner fast_hot" "model_codes_cold|model --corner tt --at temp=-20" \
	  "model_codes_hot|model --corner tt --at temp=110" \
	  | PATH=$(CURDIR)/$(VENV)/bin:$$PATH xargs -d '\n' -n 1 -P $(RECORDS_JOBS) sh -c \
	  'folder=$${0%%|*}; arguments=$${0#*|}; \
	   $(SIGNOFF) sim signoff/picorail.toml $$arguments -j 1 --out $(RECORDS_DIR)/$$folder \
	     > $(RECORDS_DIR)/$$folder.log 2>&1 \
	   || { echo "records: signoff sim $$arguments failed, see $(RECORDS_DIR)/$$folder.log" >&2; exit 1; }'
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim signoff/picorail.toml trim --corner tt \
	  --at temp=27 --at vdd=1.55 --samples $(RECORDS_SAMPLES) -j $(RECORDS_JOBS) \
	  --out $(RECORDS_DIR)/trim_samples > $(RECORDS_DIR)/trim_samples.log 2>&1 \
	  || { echo "records: the trim samples failed, see $(RECORDS_DIR)/trim_samples.log" >&2; exit 1; }
	$(PYTHON) -m picorail.records $(RECORDS_DIR) doc \
	  --command "make records (RECORDS_SAMPLES=$(RECORDS_SAMPLES))" \
	  --command "signoff sim signoff/picorail.toml model --corner tt|slow_cold|fast_hot -j 1" \
	  --command "signoff sim signoff/picorail.toml model --corner tt --at temp=-20|110 -j 1" \
	  --command "signoff sim signoff/picorail.toml trim --corner tt --at temp=27 --at vdd=1.55 --samples $(RECORDS_SAMPLES)"
