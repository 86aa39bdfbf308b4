LOGIC_DIR := build/logic
LOGIC_NETLIST_DIR := build/trim_reg
LOGIC_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIB := $(LOGIC_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_CELL_MODELS := $(LOGIC_KIT)/verilog/sg13g2_stdcell.v $(LOGIC_KIT)/verilog/sg13g2_udp.v
LOGIC_PYTHON ?= python3

# SYNTHESIS
# Cells the flow's platform keeps out are kept out here too, so the gate-level
# copy in the Icarus benches uses the routed register's library subset.
LOGIC_DONT_USE := $(addprefix -dont_use ,sg13g2_dfrbp_2 sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold)
LOGIC_SYNTH := read_liberty -lib $(LOGIC_LIB); \
  read_slang rtl/trim_reg.sv --top trim_reg; \
  synth -top trim_reg -flatten; \
  dfflibmap -liberty $(LOGIC_LIB) $(LOGIC_DONT_USE); \
  abc -liberty $(LOGIC_LIB) $(LOGIC_DONT_USE); \
  opt_clean -purge; \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
  rename -enumerate; \
  check -assert

.PHONY: netlist logic-bench logic-test logic-spice flow

# ROUTED REGISTER
# The flow runs once. It buffers the ports and adds clock-tree and hold cells, so the register's
# SPICE is written from its final Verilog into a folder of its own, with its GDS beside it: the
# whole regulator, the macro's LVS and the transistor-level run all read that one netlist.
FLOW_RESULTS := build/flow/results/ihp-sg13g2/trim_reg/base
FLOW_SOURCES := rtl/trim_reg.sv $(wildcard flow/*.tcl flow/*.mk flow/*.sdc) flow/run.sh flow/flow_report.py

netlist: $(LOGIC_NETLIST_DIR)/trim_reg.spice $(LOGIC_NETLIST_DIR)/trim_reg.gds

flow: $(LOGIC_NETLIST_DIR)/flow.txt
	@cat $<

$(LOGIC_NETLIST_DIR)/flow.txt: $(FLOW_SOURCES)
	@mkdir -p $(LOGIC_NETLIST_DIR)
	PYTHON=$(LOGIC_PYTHON) flow/run.sh > $@.tmp
	mv $@.tmp $@

$(LOGIC_NETLIST_DIR)/trim_reg.v: $(LOGIC_NETLIST_DIR)/flow.txt
	cp $(FLOW_RESULTS)/6_final.v $@

$(LOGIC_NETLIST_DIR)/trim_reg.gds: $(LOGIC_NETLIST_DIR)/flow.txt
	cp $(FLOW_RESULTS)/6_final.gds $@

$(LOGIC_NETLIST_DIR)/trim_reg.spice: $(LOGIC_NETLIST_DIR)/trim_reg.v flow/spice_netlist.py mk/logic.mk
	yosys -q -l $(LOGIC_NETLIST_DIR)/yosys.log -p "read_liberty -lib $(LOGIC_LIB); \
	  read_verilog $<; hierarchy -check -top trim_reg; \
	  tee -o $(LOGIC_NETLIST_DIR)/cells.txt stat; \
	  write_json $(LOGIC_NETLIST_DIR)/trim_reg.json"
	$(LOGIC_PYTHON) flow/spice_netlist.py $(LOGIC_NETLIST_DIR)/trim_reg.json \
	  $(LOGIC_KIT)/spice/sg13g2_stdcell.spice $@

# ICARUS BENCHES
# The gate-level copy is synthesised afresh on every run and renamed, so the
# RTL and the gates sit side by side in one bench under the same stimulus.
logic-bench:
	@set -e; mkdir -p $(LOGIC_DIR); rm -f $(LOGIC_DIR)/figures.txt; \
	yosys -q -l $(LOGIC_DIR)/yosys.log -p "$(LOGIC_SYNTH); rename trim_reg trim_reg_gates; \
	  write_verilog -noattr $(LOGIC_DIR)/trim_reg_gates.v" > /dev/null \
	  || { echo "logic-bench: synthesis failed, see $(LOGIC_DIR)/yosys.log" >&2; exit 1; }; \
	for run in trim_reg_tb:failures trim_reg_reset_tb:unknown_outputs; do \
	  bench=$${run%%:*}; figure=$${run##*:}; \
	  iverilog -g2012 -DGATES -o $(LOGIC_DIR)/$$bench.vvp benches/$$bench.sv rtl/trim_reg.sv \
	    $(LOGIC_DIR)/trim_reg_gates.v $(LOGIC_CELL_MODELS) > $(LOGIC_DIR)/$$bench.compile.log 2>&1 \
	    || { echo "logic-bench: $$bench does not compile, see $(LOGIC_DIR)/$$bench.compile.log" >&2; exit 1; }; \
	  vvp -n $(LOGIC_DIR)/$$bench.vvp > $(LOGIC_DIR)/$$bench.log 2>&1 \
	    || { echo "logic-bench: $$bench stopped, see $(LOGIC_DIR)/$$bench.log" >&2; exit 1; }; \
	  grep -E "^$$figure = [0-9]+$$" $(LOGIC_DIR)/$$bench.log > $(LOGIC_DIR)/$$bench.figure || true; \
	  [ $$(wc -l < $(LOGIC_DIR)/$$bench.figure) -eq 1 ] \
	    || { echo "logic-bench: $$bench printed no single $$figure line, see $(LOGIC_DIR)/$$bench.log" >&2; exit 1; }; \
	  cat $(LOGIC_DIR)/$$bench.figure >> $(LOGIC_DIR)/figures.txt; \
	done; \
	cat $(LOGIC_DIR)/figures.txt

logic-test: logic-bench
	@printf 'failures = 0\nunknown_outputs = 0\n' | cmp -s - $(LOGIC_DIR)/figures.txt \
	  || { echo "logic-test: FAILED, see $(LOGIC_DIR)/trim_reg_tb.log and trim_reg_reset_tb.log" >&2; exit 1; }
	@echo "logic-test: passed"

# TRANSISTOR-LEVEL CHECK
# The deck's slow-corner circuit is built with circbyline, which lowercases its lines, so the
# MOS corner file is also copied under a lowercase name.
LOGIC_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

logic-spice: $(LOGIC_NETLIST_DIR)/trim_reg.spice
	@set -e; rm -rf $(LOGIC_DIR)/spice; mkdir -p $(LOGIC_DIR)/spice; \
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/trim_reg_spice.sp $< $(LOGIC_DIR)/spice/; \
	cp $(LOGIC_MODELS)/cornerMOSlv.lib $(LOGIC_DIR)/spice/cornermoslv.lib; \
	cd $(LOGIC_DIR)/spice; \
	PDK=ihp-sg13g2 ngspice -b trim_reg_spice.sp > run.log 2>&1 \
	  || { echo "logic-spice: ngspice failed, see $(LOGIC_DIR)/spice/run.log" >&2; exit 1; }; \
	grep -E '^spice_failures = [0-9]+$$' run.log > figure.txt || true; \
	[ $$(wc -l < figure.txt) -eq 1 ] \
	  || { echo "logic-spice: no single spice_failures line, see $(LOGIC_DIR)/spice/run.log" >&2; exit 1; }; \
	cat figure.txt; \
	grep -qx 'spice_failures = 0' figure.txt \
	  || { echo "logic-spice: FAILED, see $(LOGIC_DIR)/spice/run.log" >&2; exit 1; }

